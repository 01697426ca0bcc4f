# Crossings: the blocks' shortest benches at corners the specification's three do not cross

Two runs, outside CI, both on 2026-12-24. The first: `signoff sim signoff/crossings.toml ota
startup quant --out build/crossings -j 2` (the `make crossings` target runs these and the step
and hold benches), on the schematic, on the circuits of commit ab7f1a4; its figures are the first
table. The second: `signoff sim signoff/crossings.toml step hold --out build/crossings -j 2`, on
the circuits of commit 3553f2e, with block 1 (ota, rescap) as its drawn layout's C-only
extraction (the configuration's [[cell]] keys) and every other block on its schematic; its
figures are in the section "Step and hold". The whole loop (the ramp) has no crossing result.

Corners (signoff/crossings.toml):

| corner | MOS | res, cap | vdd | temp |
|---|---|---|---|---|
| ss_cold_hv | ss | wcs | 1.32 V | -40 C |
| ff_hot_lv | ff | bcs | 1.08 V | 85 C |
| ss_passives_bcs | ss | bcs | 1.08 V | -40 C |
| ff_passives_wcs | ff | wcs | 1.32 V | 85 C |

| figure (row) | ss_cold_hv | ff_hot_lv | ss_passives_bcs | ff_passives_wcs | bound |
|---|---|---|---|---|---|
| ota.gain_db (ota_gain) | 86.14 | 74.95 | 83.23 | 77.44 | >= 60 |
| ota.pm_deg (ota_pm) | 90.93 | 86.80 | 104.53 | 86.99 | >= 55 |
| ota.pm_hold_deg (ota_pm_hold) | 90.55 | 85.61 | 108.32 | 85.98 | >= 55 |
| ota.pm_cm_deg (ota_pm_cm) | 66.41 | 68.48 | 67.58 | 71.17 | >= 55 |
| startup.settle_us (startup) | 0.698 | 0.642 | 0.550 | 0.741 | <= 5 |
| startup: ion_ota delivered, uA (design 5) | 5.17 | 4.76 | 6.16 | 3.99 | - |
| startup.i_off_na (bias with en low) | 0.31 | 37.9 | 0.23 | 45.6 | - |
| quant.sum_err_pct (sum_err) | 1.02 | 0.87 | 1.24 | 0.63 | <= 2 |
| quant.decide_ns (quant_decide) | 6.36 | 6.34 | 6.52 | 6.27 | <= 8 |
| quant.i_q_ua (quant_current) | 5.44 | 6.92 | 3.91 | 8.79 | <= 10 |

Every row that these benches carry is met at every crossed corner. One figure moves more than
the plan allows for: the bias currents follow the resistor corner. ion_ota is 6.16 uA (+23 %)
with slow devices and fast passives and 3.99 uA (-20 %) with fast devices and slow passives,
against 4.96-5.00 uA at the specification's three corners, where devices and passives move
together and cancel. The reference's current is set through an rppd resistor, so its corner
comes straight through; the OTA's slew and the legs' current (hold_recharge) scale with it.
Listed in signoff/pending (bias_passives).

The startup bench as it stands (supply ramps of 1 us to 1 ms with en high, and en's rise with
the supply up) on the bias cell as it stands, run once more at the cold crossings (`signoff sim CONFIG startup --corner C`, schematic, one
corner a run, where CONFIG is a scratch copy of signoff/crossings.toml, not committed, with its
corners unchanged and a corner fs, 1.08 V, -40 C, res and cap wcs added): settle_us 0.698 at
ss_cold_hv, 0.551 at ss_passives_bcs and 0.722 at fs, every case live; ion_ota 5.17, 6.16 and
4.31 uA.

## Step and hold

Second run (above). For comparison, the same step bench at tt on the same circuits (`signoff sim
signoff/munsdm.toml step --corner tt --samples 0`): kick_err_pct 0.221, track_err 1.696e-3 FS,
dac_err_pct 0.0196.

| figure (row) | ss_cold_hv | ff_hot_lv | ss_passives_bcs | ff_passives_wcs | bound |
|---|---|---|---|---|---|
| step.kick_err_pct (step_kick) | 0.638 | 0.255 | 2.582 | 2.076 | <= 1 |
| step.track_err, FS (step_track) | 1.555e-3 | 1.857e-3 | 1.616e-3 | 1.663e-3 | <= 1e-4 |
| step.dac_err_pct (step_dac) | 0.0224 | 0.0052 | 0.0388 | 0.0144 | <= 1 |
| hold.recharge_err (hold_recharge) | 0.1407 | 0.1437 | 0.0773 | 0.2053 | <= 1e-3 |
| hold.vocm_err_mv | 33.2 | 28.7 | 37.3 | 22.8 | - |

Three rows fail here. step_track fails at every crossed corner as it does at tt on the extracted
array: the drawn capacitor array couples the OTA's outputs onto Cs's driven plates (about 80 fF
each side in the extraction), and the outputs are still recharging the hold capacitors when the
input switch opens (design note on the sampling capacitor's coupling). hold_recharge fails at
every corner, crossed or not (signoff/pending); with fast devices and slow passives it is at its
worst, 0.205, where the bias currents, and with them the legs' slew current, are 20 % low
(bias_passives). step_kick misses with the passives against the devices in both directions
(2.58 % and 2.08 %), as it misses at the specification's slow corner; its cause is not found
(signoff/pending).

