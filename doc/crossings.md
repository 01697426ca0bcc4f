# Crossings: the blocks' shortest benches at corners the specification's three do not cross

Run once, outside CI: `signoff sim signoff/crossings.toml ota startup quant --out build/crossings
-j 2` (the `make crossings` target runs these and the step and hold benches), 2026-12-24, on the
schematic, on the circuits of commit ab7f1a4. The step and hold benches were not run at these
corners (left out to give the CI run of that commit the machine's cores); the resonator, the
clock generator and the whole loop have no crossing result yet.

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
