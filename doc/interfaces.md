# munsdm block interfaces

The nets that join the leaf cells in `cells/`. Each leaf is one hand-written SPICE
subcircuit on sg13_lv devices; `cells/resonator.spice` and `cells/munsdm.spice` only wire them.
Logic levels are vdd and vss. T = 390.625 ns (2.56 MHz).

## Supplies and references

| net | what | value |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, vss = 0 |
| vcm | bench reference, OTA output common mode, summer reset level | vdd/2 |
| vrefp, vrefn | bench references, the feedback DAC | vcm + 0.4 V, vcm - 0.4 V |
| vcmi | OTA input common mode, from `bias` | 0.30 V |

Full scale is 0.8 V peak differential: x = 1 FS means inp - inn = 0.8 V.

## Bias currents (from `bias`)

`ion_*` is a current that `bias` sources from vdd into the consumer, which takes it in a
diode-connected NMOS (node at roughly 0.35 to 0.75 V). `iop_*` is a current that `bias` sinks
from the consumer, which gives it through a diode-connected PMOS from vdd (node at roughly
vdd - 0.35 to vdd - 0.75 V). Each is zero when `bias` is off.

| net | consumer | value |
|---|---|---|
| ion_ota | ota | 5 uA |
| iop_ota | ota | 5 uA |
| ion_q | quantizer | 2 uA |

`bias_ok` is high while the reference runs; `en` (high = on) starts it, low turns it off
without a clock.

## Clock phases (from `clkgen`)

Every phase has its complement, named with `_b` (ph1 and ph1_b). High closes an NMOS switch.

| net | high while |
|---|---|
| ph1, ph2 | clk high, clk low, less the non-overlap gaps |
| ph1d, ph2d | as ph1, ph2, but falling 2 to 4 ns later (the signal side opens last) |
| ph1x, ph1dx, ph2x, ph2dx | the same phases, on the cycles of ping-pong half X only |
| ph1y, ph1dy, ph2y, ph2dy | the same phases, on the cycles of ping-pong half Y only |
| latch | quantizer regenerates: from ph1's fall until clk rises (no complement) |
| leg, leg_b | OTA output legs on: the first ~120 ns of ph1 and the first ~40 ns of ph2 |

Half X samples in a ph1x and delivers in the ph2x of the next cycle (ph2x is the ph2 of the
cycle after ph1x); half Y likewise, one cycle later. ph1x and ph1y alternate, so do ph2x and
ph2y; a cycle with ph1x has ph2y, and the first cycle after en rises is a Y cycle. Non-overlap: ph2 rises at least 3 ns after ph1d falls, and ph1 at least 3 ns after ph2d
falls, at the fast corner. With `en` low, every phase, latch and leg are low (their
complements high).

## Loop nets

| net | from | to | what |
|---|---|---|---|
| inp, inn | top | resswitch, summer | the input (a bootstrapped NMOS switch onto Cs, a transmission gate onto Cx) |
| vgp, vgn | resswitch | ota vin, vip | the OTA's virtual ground (vop - von = A (vip - vin): vgp on vin, vgn on vip) |
| rp, rn | ota vop, von (and its CMFB sense pins vsp, vsn) | resswitch, summer | the resonator state r |
| sp, sn | summer | quantizer | the quantizer input v = x + c r[n] + d r[n-1] |
| dp, dp_b, dn, dn_b | quantizer | resswitch | DAC select: dp = ph2d and y, dn = ph2d and not y |
| dout | quantizer | top | y, changes after the decision, stable at the next rising clk |
| int_rst, int_rst_b | sequencer (kit gates) | resswitch | zero the resonator's differential charge |
| trim[3:0] | top | resswitch | a trim code, code 8 mid-range |
