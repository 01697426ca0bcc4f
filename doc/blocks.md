# munsdm block figures

The figures that the cells' and benches' sources recorded, one table per block and bench, each
with the run that made it as the source named it and whether it comes from the schematic, the
model or an extracted layout. Figures that the datasheet already gives are not repeated here;
the rows say where they stand. The cells' ports are in the block interfaces, section Cell ports.
Corners are tt / slow / fast unless a row says otherwise.

## ota

Schematic of the OTA before its two estimated wire loads (10 fF on the tail and on the CMFB
control node) left it for the drawn cell; bench ota (signoff sim, corners tt / slow / fast;
bias from the bias cell, kit switches in the phase networks), run not recorded in the source.
The drawn cell's extraction is judged by its own sign-off (signoff/ota.toml); the modulator's
sign-off in the README's results table simulates the schematic (signoff/pending, ota_in_loop).
The table's CM and loop rows predate the CMFB's Cc of 0.5 pF (1 pF then).

Drawn cell extracted, CMFB Cc 1 pF (the cell before) and 0.5 pF (now): bench ota, `signoff sim
signoff/munsdm.toml ota --corner tt --samples 0 -j 1`, tt only (design note "Wake: output
common mode at the valid flag"). Gain (81.40 dB), slew currents and supply current are the
same with both.

| figure, tt | Cc 1 pF | Cc 0.5 pF |
|---|---|---|
| pm, deg (ugf, MHz) | 86.18 (5.13) | 85.92 (5.50) |
| pm_hold, deg (ugf_hold, MHz) | 84.54 (5.56) | 84.48 (5.70) |
| pm_cm_int, deg (ugf_cm_int, MHz) | 75.40 (12.23) | 78.45 (9.57) |
| pm_cm, deg: the hold phase's (ugf_cm_hold, MHz) | 69.40 (21.61) | 73.26 (20.13) |

| figure | tt / slow / fast |
|---|---|
| gain, dB | 81.35 / 83.83 / 77.51 |
| gm, mS | 0.831 / 1.013 / 0.713 |
| swing (gain down to 60 dB), V per side | 0.416 / 0.372 / 0.457 |
| pm, deg (ugf, MHz) | 89.2 / 103.0 / 86.2 (5.40 / 6.44 / 5.04) |
| pm_hold, deg | 88.4 / 106.8 / 85.0 |
| pm_cm, deg (the hold phase's, where the sampling capacitors reach vcmi) | 66.1 / 70.4 / 68.5 |
| slew current per side, legs on / off, uA | 40.4 / 38.8 / 41.1 and 4.65 / 4.36 / 4.81 |
| supply current (vdd pin and ion), legs off, uA | 86.4 / 81.9 / 89.1 |
| the same, legs on, uA | 178.3 / 169.8 / 183.1 |
| the same, average at the legs' duty (160 ns of 390.6 ns), uA | 124.0 / 117.9 / 127.6 |

Hold-phase transient (a scratch deck described in the design note on the output legs' floating
nodes: the OTA in its hold network with kit switches on clock phases, r = +-0.3 V per side,
10 clocks, plain ngspice, reltol 1e-3, gear; schematic): runs through at every corner;
ion / iop move at most 1.2 / 3.1 mV (tt), 1.3 / 2.8 mV (slow), 1.2 / 2.6 mV (fast) within 30 ns
of each leg edge (the first cut: 17.5 / 15.4 mV at tt); 117.6 uA average supply current at tt
(the first cut 115.9 uA in the same run).

## bias

The delivered currents ion_ota, iop_ota and ion_q, vcmi, the cell's own current and its off
current (en low) from the startup bench at the three corners are in the datasheet, section
Results (bench figures without a row).

| figure | value | run | from |
|---|---|---|---|
| settle_us, the worst of five start-ups: from the end of a supply ramp from 0 of 1 us, 10 us, 100 us or 1 ms with en high throughout, and from en's rise with the supply up | 0.48 / 0.75 / 0.69 | startup bench (signoff sim, corners tt / slow / fast, one a run) | schematic |
| of it, from the end of the 1 us ramp; the 10 us ramp; the 100 us and 1 ms ramps | 0.44 / 0.49 / 0.26; 0.045 / 0.035 / 0.059; 0 | as above | schematic |
| settle_us at the -40 C crossings ss 1.32 V, ss with bcs passives 1.08 V, fs 1.08 V (the same five start-ups) | 0.70 / 0.55 / 0.72 | startup bench (signoff sim on a scratch copy of signoff/crossings.toml, its corners unchanged and the fs corner added) | schematic |
| vcmi_err_mv: 38 pF of plates from 0.35 V onto vcmi each ph1, 50 ns after | 5.1 / 2.4 / 4.0 | startup bench (signoff sim, corners tt / slow / fast, one a run) | schematic |
| the same with the plain follower alone (before the FVF output), mV | 44 / 46 / 44 | startup bench (signoff sim, corners tt / slow / fast) | schematic |
| delivered currents over the consumers' node ranges (0.35..0.75 V) | vary < 1 % | a DC sweep in a plain ngspice run, not a bench, made before the FVF output; not rerun since | schematic |

## clkgen

From the clk bench (signoff sim, corners tt / slow / fast), its loads as the cell's drivers are
sized for; schematic. The last column is the 103-transistor cell that clkgen replaced, on the
same bench.

| figure | clkgen | replaced cell |
|---|---|---|
| gap_ns | 5.10 / 6.46 / 4.46 | 4.46 / 5.90 / 3.76 |
| delay_ns (ph1 -> ph1d, ph2 -> ph2d) | 3.27 / 4.89 / 2.51 | 3.18 / 4.63 / 2.34 |
| settle_ns (ph2 width) | 184.4 / 179.1 / 187.0 | 185.4 / 180.4 / 188.0 |
| leg1_ns (from ph1) | 120.4 / 136.9 / 101.4 | 120.1 / 137.0 / 100.9 |
| leg2_ns (from ph2) | 40.2 / 47.1 / 33.6 | 40.3 / 47.7 / 33.4 |
| p_clk_uw | 27.5 / 23.2 / 33.3 | 27.0 / 22.5 / 34.3 |
| glitch | no glitch | not recorded in the source |
| i_off_na | 3.2 / 0.35 / 130.6 | 3.2 / 0.4 / 129.3 |
| outputs out of their off state while the supply ramps with en low (log) | none | not recorded in the source |
| first gated phases after en rises (log) | ph1y, ph2x | not recorded in the source |

Scratch runs (plain ngspice, clkgen and the clk bench's loads); schematic:

| run | result |
|---|---|
| the series-stack nodes of the plain gates, while both of their devices are off | within 25 mV of the rails |
| 8 clocks, every node saved, tt / slow / fast | every internal node within 50 mV of the rails (the replaced cell: its select nets kicked to -54 mV and 47 mV above vdd, its NOR stacks held only by a 0.3 um device, g2 to -69 mV) |
| off current from an operating point at fast, en low | 130.6 nA with clk low, 134.3 nA with clk high (the replaced cell 129.3 / 133.0 nA) |
| 40 clocks, reltol 1e-3, gear, .tran 10n, tt / slow | runs through; 11621 / 11769 time points, 75184 / 74896 Newton iterations, 47.9 / 46.2 s (the replaced cell, run beside it: 10839 / 11100 points, 58449 / 59681 iterations, 28.0 / 27.6 s: the added devices and the sharper edges cost time) |
| the same with truncation control off (trtol 1e6, so steps of up to 10 ns span the edges) | runs through with 0 / 0 Newton step cuts (the replaced cell 10 / 0) |

## quantizer

From the quant bench (summer and quantizer, the bench's clock phases; signoff sim, corners tt /
slow / fast); schematic. The last column is the kit-cell logic that the hand-placed logic
replaced, on the same bench.

| figure | quantizer | replaced logic |
|---|---|---|
| decide_ns, strobe to dp/dn at \|v\| = 0.95 mV (ph2d itself rises 6 ns after the strobe) | 6.36 / 6.56 / 6.25 | 6.33 / 6.51 / 6.24 |
| i_q_ua, own vdd pin, 0.2 pF on each DAC select | 6.05 / 4.13 / 8.52 | 5.98 / 4.07 / 8.43 |
| offset_mv (below the ramp's 0.18 mV step) | 0.05 / 0.05 / 0.05 | the same |
| sum_err_pct | the summer's figure (section summer) | the same |

The offset here is from a ramp with a 0.18 mV step, as the cell recorded it; the datasheet's
Results give the sign-off run's, from the bench's 2 mV steps.

Scratch runs (copies of the quant deck); schematic:

| run | result |
|---|---|
| the latch's own decision (strobe to yp), 0.95 mV, slow | 1.74 ns (1.57 ns before the tail precharge: lt now starts from vdd) |
| gain of both preamp stages, slow | about 22 |
| node excursions, tt | every node of the latch and the logic within 75 mV of the rails, except q and qb, which undershoot by 0.16 V for ~50 ps while the RS latch flips (Miller coupling of a driven node; the kit latch it replaces: 0.13 V, and its stack nodes isolated and kicked to 1.376 V and -0.21 V, the decision NORs' drifting over ~1 us) |
| ion_q = 0, every phase low, the RS latch set, fast | 130 nA with sp = sn = 0 and 136 nA at vcm (the kit-cell logic: 139 and 145 nA) |

## summer

From the quant bench (summer and quantizer, 12 cycles of known x and r; signoff sim, as the
quantizer's figures name it for the same sum error); schematic.

| figure | value | run |
|---|---|---|
| sum_err_pct | 0.96 / 0.93 / 0.87 | quant bench |
| attenuation, mV per FS unit, tt | 56.3 against 59.26 nominal (the preamp's input and the switches' junctions) | quant bench |
| fitted ratios x : c : d and error with a linear 15 fF load instead of the quantizer, tt (Cc then 19.66 um) | 1 : 1.996 : -1.000, 0.4 % | scratch copy of the quant deck |

## resswitch, munsdm

resswitch: its largest gate-oxide voltage is stated in its source's comment (oxide bench, row
switch_oxide). munsdm: no figures recorded in its source.

## noise bench

Run not recorded in the source; schematic, .noise estimate.

| figure | value |
|---|---|
| network K's lone switch behind a noiseless 100 Ohm, fast | 0.90 kT/C (the switch about 760 Ohm: 760 / 860 = 0.88) |
| output A taken as CI's charge alone, against network C, 10-30 kHz | the OTA's 1/f 5-10 % high |
| output A as the delivered charge, against network C times 9.31^2, tt | within 1 % at 1 kHz and 10 kHz |

## quant bench

| figure | value | run | from |
|---|---|---|---|
| sum_err_pct with Cx's input switches held off (a dead feedforward path), tt | 48.0 (the working summer 0.96, section summer) | scratch copy of the deck | schematic |

## ramp bench

| figure | value | run | from |
|---|---|---|---|
| run time of 20 us at tt, one thread, KLU against the sparse solver | 486 s against 520 s (7 % less) | run not recorded in the source | schematic |

## wake and power-down benches

Where their decks stopped before the fixes now in them is in the design notes "Transients
stopped at edges that ngspice does not see coming" and "Power-down deck stopped while the loop
woke up".
