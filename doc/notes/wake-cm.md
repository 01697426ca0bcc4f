# Wake: output common mode at the valid flag

Seen: the row wake_cm (at the valid flag, the OTA output common mode within 20 mV of its
settled value) read 20.3 mV (tt), 34.4 mV (fast) and 4.7 mV (slow) on the schematic, in an
earlier state of the modulator, before block 1 was simulated as its extraction.

Cause: the OTA's switched-capacitor CMFB (cells/ota.spice, XCCP/XCCN = Cc, XCRP/XCRN = Cr)
starts from the power-up state (all capacitors empty, the output common mode some 0.55 V below
its settled value) and removes only part of the error per clock: about Cc/(Cc + Cr) is left,
less with the sinks' gate capacitance on vctl. The sequencer gives it the clocks from en to
valid (10 to 11 at 2.56 MHz), and the first wake starts from the largest error.

Measured per clock (a scratch copy of the wake deck as `signoff sim` wrote it, run to 7 us with
plain ngspice and the bench's options, saving the outputs, vctl and ion_ota; fast, drawn OTA
extracted; mean of the output common mode over each clock less the settled value of the full
run):

| clock from | Cc 1 pF | ratio | Cc 0.5 pF | ratio |
|---|---|---|---|---|
| 1.57 us | -312.6 mV | 0.56 | -259.4 mV | 0.46 |
| 2.35 us | -185.0 mV | 0.76 | -91.8 mV | 0.63 |
| 3.14 us | -103.9 mV | 0.75 | -30.7 mV | 0.58 |
| 3.92 us | -56.5 mV | 0.74 | -9.4 mV | 0.54 |
| 4.70 us | -30.0 mV | 0.73 | -1.8 mV | 0.40 |
| 5.48 us (valid) | -15.6 mV | 0.72 | +0.5 mV | |

Cc/(Cc + Cr) is 0.80 and 0.67; the measured ratios are lower because the sinks' gates
(0.66 pF for XMN1 + XMN2 at 35 uA, vds 0.15 V, tt, a plain ngspice AC run of the two devices)
sit on vctl. The clock at valid agrees with the bench (15.6 and 0.5 mV on the first wake).

## Attempts

All with `signoff sim signoff/munsdm.toml BENCH --corner C --samples 0 -j 1 --out DIR`,
block 1 extracted as the configuration lists it, the layouts built with `make layout`; "1 pF"
is the committed cell (a separate worktree of the same commit), "0.5 pF" the change.

1. The committed cell, Cc 1 pF: wake cm_err_mv 9.59 (tt), 6.47 (slow), 15.62 (fast). The row
   is met on the extraction; the schematic figures above were from before it. The worse wake
   is the first one at every corner (tt cm_1 -9.6 mV, cm_2 +4.8 mV).
2. Cc 0.5 pF (18.26 um square; layout/ota.tcl, model/fit.py CMFB_CC_UM), Cr unchanged: wake
   cm_err_mv 2.78 (tt), 4.72 (slow), 2.06 (fast); the worse wake is now the second one at
   every corner (the first: +1.2, -4.0 and +0.5 mV).

| figure (bench, corner) | Cc 1 pF | Cc 0.5 pF |
|---|---|---|
| wake cm_err_mv (tt / slow / fast) | 9.59 / 6.47 / 15.62 | 2.78 / 4.72 / 2.06 |
| wake valid_us (tt / slow / fast) | 4.2003 / 4.2004 / 3.9815 | 4.2003 / 4.2004 / 3.9815 |
| wake bias_err_pct (tt / slow / fast) | 0.626 / 0.888 / 0.599 | 0.634 / 0.794 / 0.671 |
| wake r_rst_fs (tt / slow / fast) | 3.06e-5 / 8.39e-3 / 1.97e-4 | 3.12e-5 / 6.44e-3 / 3.39e-6 |
| ota ugf_mhz / pm_deg (tt) | 5.133 / 86.18 | 5.497 / 85.92 |
| ota ugf_hold_mhz / pm_hold_deg (tt) | 5.559 / 84.54 | 5.696 / 84.48 |
| ota ugf_cm_int_mhz / pm_cm_int_deg (tt) | 12.23 / 75.40 | 9.57 / 78.45 |
| ota ugf_cm_hold_mhz / pm_cm_hold_deg (tt) | 21.61 / 69.40 | 20.13 / 73.26 |
| ota gain_db, islew_ua, i_ota_ua, vocm_err_int_mv (tt) | 81.40, 40.43, 124.05, 5.56 | unchanged |
| step kick_err_pct / track_err / dac_err_pct (tt) | 0.221 / 1.696e-3 / 0.0196 | 0.204 / 1.808e-3 / 0.0089 |
| the same (fast) | 0.154 / 2.005e-3 / 0.0038 | 0.070 / 2.098e-3 / 0.0019 |
| hold recharge_err (tt / slow / fast) | 0.1384 / 0.1517 / 0.1084 | 0.1395 / 0.1540 / 0.1092 |
| hold vocm_err_mv (tt / slow / fast) | 29.87 / 31.42 / 27.84 | 39.24 / 41.30 / 35.88 |
| ota.toml: DRC, LVS, ota_gain_drawn (fast) | pass, pass, 77.76 dB | pass, pass, 77.76 dB |
| ota area, um^2 (signoff ota.toml) | 56107 | 54523 |

The hold figure at tt with 1 pF comes from the deck that `signoff sim ... hold --corner tt` wrote,
run again with plain ngspice: the signoff run hit its 10 minute time-out with the machine
oversubscribed (more ngspice runs than its eight cores). Every other hold and step figure ran
inside signoff sim.

Judged: the CM loop keeps its phase margin (it rises, 69.4 to 73.3 deg in the hold network) and
its unity-gain frequency falls by a fifth to 9.6 MHz, a time constant of about 17 ns against
phases of about 185 ns. The outputs carry less load: the differential ugf rises by 7 %, the
step's DAC error halves and its kick error falls. Against it: the hold bench's output common
mode at the last clock (r held at 3.2 FS units, +-0.31 V per side) sits 8-10 mV further from vcm
at every corner (no row), the hold recharge error grows by 0.1 to 0.2 % of r (0.1384 to 0.1395
at tt, 0.1517 to 0.1540 at slow) and the step's track error by 5-7 % (1.70e-3 to 1.81e-3 FS at
tt, 2.01e-3 to 2.10e-3 at fast); both rows are missed by far either way, the track error is the
input switch's, and why it moves with Cc was not isolated. The cause of the larger hold offset
is not isolated by a run; the wake decks' settled common mode hardly moves (fast: 2.6 mV above
vdd/2 with 1 pF, 3.1 mV with 0.5 pF), so it seems to grow with the held r. One reading, not
checked: the charge that the CMFB's switches on vsp and vsn inject at large swing, now onto half
the Cc.

Not run: a larger Cr; a CMFB preset at start-up; mismatch samples; the planted ota_booster_unconnected fault (its model check); the whole
sign-off (`signoff run signoff/munsdm.toml`). Not isolated: why the hold recharge error grows
while the outputs carry less (the higher output common mode leaves the rising side's top leg
less headroom is one reading, not checked).

## In the modulator's configuration as it now stands

The modulator's benches simulate the OTA as its schematic (its extraction is out of the loop
for run time: doc/notes/sim-extracted-ota-speed.md) and the capacitor array as its extraction
(its fourth layout attempt, doc/notes/rescap-cs-coupling.md). There, `signoff sim
signoff/munsdm.toml wake --samples 0 -j 3` read cm_err_mv 20.3 / 4.75 / 34.6 (tt / slow / fast)
with Cc 1 pF, as in the earlier schematic runs, and 1.55 / 1.62 / 3.55 with Cc 0.5 pF. With
0.5 pF the same configuration's step bench (`... step --samples 0 -j 3`) read track_err 6.80e-5
/ 3.69e-5 / 1.044e-4 FS (1 pF: 6.52e-5 / 2.86e-5 / 1.102e-4), kick_err_pct 0.075 / 1.875 / 0.31
(1 pF: 0.028 / 1.60 / 0.38), and the ota bench (`... ota --samples 0 -j 3`) gain 77.5 to 83.8
dB, pm 86.0 to 104.3 deg, pm_hold 84.9 to 107.8 deg, pm_cm 69.5 to 73.9 deg over the three
corners. The kick at slow is the pending slow-corner fault (signoff/pending, step_kick).

## Fix

Cc 1 pF to 0.5 pF (cells/ota.spice XCCP/XCCN 18.26 um squares, layout/ota.tcl row 5 and its
height, model/fit.py CMFB_CC_UM). `signoff run signoff/ota.toml`: SIGNOFF PASS (DRC, LVS,
extraction, ota_gain_drawn 77.76 dB at fast); tests/faults/ota_booster_unconnected.patch still
applies as it is (`git apply --check`). The sequencer (VALID_AT = 8) is unchanged.
