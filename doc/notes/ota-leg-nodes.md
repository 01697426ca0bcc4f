# ota: floating nodes of the output legs

Seen: in the first cut each output leg (tail leg, two top legs, two sink legs) was a current
source with a switch at its source. While a leg was off, its source node (tls, tpsp, tpsn,
nlsp, nlsn) was held only by leakage and junction capacitance: in a hold-phase transient at
tt (below) nlsp drifted between 0.03 and 0.23 V and tls, tpsp between 0.97 and 1.19 V while
off, and each leg edge slammed them to the rail. Instrumented whole-modulator runs had found
failed Newton steps starting at these nodes at the legs' edges (design review C6, C8). The same
edges kicked the bias lines: ion and iop moved by 13-17.5 mV / 10.5-15.4 mV within 30 ns of
each leg edge at tt (up to 19.5 / 16.7 mV at fast), with 2 pF of decoupling.

Cause: a switch at the source of a current source leaves the node between them with no DC
path while the switch is open, and the legs' gate-source capacitance couples the source's
swing straight into ion/iop.

Fix (cells/ota.spice):
- Each leg keeps its source on the rail; its switch moves into its drain (8u/0.13u PMOS on
  leg_b for the tail leg, 8u/0.13u NMOS on leg for the sink legs, 12u/0.3u PMOS on leg_b for
  the top legs). While off, the leg sits in triode at Vds = 0 with its gate biased and holds
  its drain node at the rail through its channel (nlsp 0 to 10 mV, tls and tpsp within 40 mV
  of vdd while off, same run). A drop across a drain switch only eats headroom instead of
  cutting a weak-inversion current, so the switches are a half to a quarter of the old widths.
- The legs' gates sit on their own lines vblp, vbln: copies of iop, ion through 100 kOhm
  rppd with 1 pF to the rail, plus 58 fF from leg onto vblp and 38 fF from leg_b onto vbln that
  return the charge the drains' swing moves on the legs' gates.
The CMFB's Cr plates still float for the few ns of the non-overlap gap between ph1 and ph2:
they hold the CMFB's charge, as the resonator's capacitor plates do, and move only when a
switch of the next phase closes.

Failures on the way (hold-phase transient at tt unless said):
1. Drain switches with the leg gates straight on ion/iop: the drains' swing (up to 0.5 V)
   kicked ion/iop by 8.5-11.7 mV and 15.5-20 mV, in the opposite sense to the first cut's
   kicks. Fix: the RC-filtered leg lines (ion/iop then at most 1.4 / 3.6 mV).
2. Filtered leg lines alone: the lines moved 30-35 mV (vblp) and 15-18 mV (vbln) at each edge,
   towards more current while on; average supply current 134.5 uA against 115.9 uA in the
   first cut. Fix: the compensation capacitors (117.8 uA; lines within a few mV). Those
   capacitors taken straight onto ion/iop without the filter left 6-9 mV spikes.
3. Top-leg switches 8u/0.13u: off, each is the one device between vdd (tpsp) and the output;
   its leakage at fast (85 C) loaded the outputs: gain 76.46 dB against 77.48 dB for the first
   cut (ota bench, fast). Fix: 12u/0.3u: 77.51 dB; slow-corner slew current 38.83 uA against
   38.65 uA with 8u/0.13u.

Figures, before (first cut) and after, same decks:

| figure | run | first cut | now |
|---|---|---|---|
| ion / iop peak move within 30 ns of a leg edge (two coincide with ph1's and ph2's rise), mV | hold transient tt | 17.5 / 15.4 | 1.2 / 3.1 |
| same | hold transient slow | 13.3 / 13.4 | 1.3 / 2.8 |
| same | hold transient fast | 19.5 / 16.7 | 1.2 / 2.6 |
| ion / iop at the legs' falling edges only, mV | hold transient tt | 16.3 / 10.8 | 0.6 / 0.7 |
| run time, s (accepted / rejected time points) | hold transient tt | 10.6 (4262 / 468) | 10.7 (4214 / 426) |
| average supply current, uA | hold transient tt | 115.9 | 117.6 |
| differential r error at ph1's end, mV | hold transient tt / slow / fast | 66 / 102 / 24 | 48 / 98 / 8 |
| slew current per side legs on / off, uA | ota bench tt | 39.51 / 4.65 | 40.42 / 4.65 |
| same | ota bench slow | 37.94 / 4.36 | 38.83 / 4.36 |
| same | ota bench fast | 40.57 / 4.86 | 41.11 / 4.81 |
| i_ota_ua (average at the legs' duty) | ota bench tt / slow / fast | 123.08 / 116.87 / 126.97 | 124.04 / 117.88 / 127.61 |
| gain_db | ota bench tt / slow / fast | 81.34 / 83.83 / 77.48 | 81.35 / 83.83 / 77.51 |
| pm_cm_deg | ota bench tt / slow / fast | 61.9 / 67.2 / 62.7 | 66.1 / 70.4 / 68.5 |

Runs: "ota bench" is benches/ota.sp as now (bias cell, kit switches). The new cell's figures
are from `signoff sim signoff/munsdm.toml ota --corner tt,slow,fast`; the first cut's from the
same bench with the first-cut cell (tt through signoff sim, slow and fast in plain ngspice on
the decks that signoff generated, with the first-cut cell in place of the new one). "Hold transient" is a scratch
deck, not a project bench: the OTA alone in its hold network (CI in feedback; Ch1, Ch2, the
summer's Cc and Cd through kit switches sized as in the resonator and summer, sampling r in
ph1 and reset to vcm / vcmi in ph2), bias from the bias cell, ph1, ph1d, ph2, ph2d and leg,
leg_b from pulse sources through 100 Ohm with 1 ns edges (leg on for 120 ns of ph1 and 40 ns
of ph2), r held at +-0.3 V per side by a 10 MOhm DC definition, 4.2 us (10 clocks),
reltol 1e-3, gear, one thread. Both cells run it through at every corner; it does not
reproduce the whole modulator's stop, which remains to be rerun on the ramp bench.

The last row but four bears on design review C4: at r = 0.3 V per side the outputs have not
finished recharging the 17 pF per side when ph1 ends (48 mV differential short at tt, 98 mV
at slow); the slightly larger leg current of the drain-switched legs helps only a little.
