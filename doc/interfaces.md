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

## Cell ports

The pins of each leaf cell and of the analog top, in the order of their `.subckt` lines. The
figures that runs gave for each cell are in the block figures document, under the same names.

### ota

| port | dir | what |
|---|---|---|
| vip, vin | in | inputs (the virtual ground), common mode vcmi = 0.30 V |
| vop, von | out | outputs, common mode vcm; vop - von = +A (vip - vin): the loop closes from vop to vin and from von to vip |
| vsp, vsn | in | CMFB sense inputs: vsp on the vop net and vsn on the von net in the parent (kept apart so that a bench can break the CM loop at the outputs) |
| vcm | in | output common-mode reference (the bench's reference, vdd/2); only capacitors and switches load it |
| ion | in | ion_ota: 5 uA sourced by bias into the NMOS diode XMNB (node about 0.26 V at tt, 0.34 V at slow, design) |
| iop | in | iop_ota: 5 uA sunk by bias from the PMOS diode XMPB (node about vdd - 0.40 V at tt, vdd - 0.48 V at slow, design) |
| ph1, ph1_b, ph2, ph2_b | in | clock phases and complements (CMFB: Cr across Cc in ph1, Cr refreshed between vcm and vbn in ph2) |
| leg, leg_b | in | output current legs on while leg is high (the first ~120 ns of ph1, ~40 ns of ph2) |
| vdd, vss | supply | |

### rescap

The resonator's capacitors, plates by name (l the driven plate, r the virtual-ground side):
csl/csr (Cs), vgp/vgn with rp/rn (CI), c1l/c1r (Ch1), c2al/c2ar and c2bl/c2br (Ch2a, Ch2b),
ctl with tx (Ct) and tb0..tb3 (the trim bank's units), each with _p and _n; vss ties the
drawn cell's substrate ring and its dummy units.

### bias

| port | dir | what |
|---|---|---|
| en | in | logic, high = on; low turns every branch off with no clock |
| ion_ota, iop_ota, ion_q | out | the bias currents (Bias currents, above) |
| vcmi | out | 0.30 V, OTA input common mode; flipped-follower output that sinks up to ~0.2 mA (sources as a plain follower), 4.1 pF on-chip decoupling; holds 0.30 V against the resonator plates (38 pF) that join it at each ph1 |
| bias_ok | out | logic, high once the reference current is up |
| vdd, vss | supply | |

### clkgen

All logic, vdd / vss levels.

| port | dir | what |
|---|---|---|
| clk | in | bench clock, 2.56 MHz, 50 % duty |
| en | in | high = run; low (no clock edge needed) forces every phase, latch and leg low, every complement high, and sets the X/Y select to a known state |
| ph1 ph1_b ph2 ph2_b ph1d ph1d_b ph2d ph2d_b | out | Clock phases, above |
| ph1x ph1x_b ph1dx ph1dx_b ph2x ph2x_b ph2dx ph2dx_b | out | Clock phases, above |
| ph1y ph1y_b ph1dy ph1dy_b ph2y ph2y_b ph2dy ph2dy_b | out | Clock phases, above |
| latch | out | high from ph1's fall until clk rises (before the next ph1) |
| leg, leg_b | out | leg high for ~120 ns from ph1's rise and ~40 ns from ph2's rise |
| vdd, vss | supply | |

### quantizer

| port | dir | what |
|---|---|---|
| sp, sn | in | input (summer's summing nodes), common mode near vcm |
| latch | in | strobe: high = regenerate (from ph1's fall to just before the next ph1) |
| ph2d | in | delayed ph2: the DAC-select window |
| ion_q | in | bias current input, 2 uA into a diode-connected NMOS |
| dp dp_b dn dn_b | out | DAC selects, full swing, each drives about 0.2 pF |
| dout | out | y, set after the decision, held through the next rising clk |
| vdd, vss | supply | |

### summer

| port | dir | what |
|---|---|---|
| xp, xn | in | input x (inp, inn), vcm +- 0.2 V at -6 dBFS |
| rp, rn | in | resonator state (OTA vop, von), vcm +- 0.32 V |
| sp, sn | out | summing nodes, to the quantizer's preamp |
| vcm | in | reset level (vdd/2 bench reference); draws only switched charge |
| ph1d ph1d_b | in | ph1 with the late falling edge, and complement |
| ph1x ph1x_b | in | ph1 on ping-pong half X cycles (plate b of the X half to vcm) |
| ph1dx ph1dx_b | in | ph1d on half X cycles |
| ph1y ph1y_b | in | ph1 on half Y cycles |
| ph1dy ph1dy_b | in | ph1d on half Y cycles |
| ph2 ph2_b | in | reset phase and complement |
| vdd, vss | bulk | PMOS and NMOS bulks only: the summer draws no supply current |

### resswitch

The switches of the resonator's capacitors; the plate nodes go to the capacitor cell `rescap`
(p side shown, n mirrors it with the crossed nets swapped).

| port | dir | what |
|---|---|---|
| inp, inn | in | the input, onto Cs's left plate through the bootstrapped NMOS (ph1d) |
| vrefp, vrefn | in | DAC references, onto Cs's left plate in ph2 (dp, dn) |
| vcm | in | left plates of Ch1, Ch2 and the trim capacitor in ph2 (ph2d, ph2dx, ph2dy) |
| vcmi | in | right plates in ph1, and the trim bank nodes whose bit is low |
| rp, rn | in | the resonator state (OTA outputs), sampled in ph1; shorted together by int_rst |
| vgp, vgn | in | the OTA's virtual grounds, right plates in ph2; shorted together by int_rst |
| csl_p csr_p csl_n csr_n | to rescap | Cs left and right plates |
| c1l_p c1r_p c1l_n c1r_n | to rescap | Ch1 left and right plates |
| c2al_p c2ar_p c2al_n c2ar_n, c2bl_p c2br_p c2bl_n c2br_n | to rescap | Ch2a and Ch2b left and right plates |
| ctl_p tx_p ctl_n tx_n | to rescap | the trim capacitor's left plate and its node tx |
| tb0_p..tb3_p, tb0_n..tb3_n | to rescap | trim bank nodes: on Ch1's right plate (trim_k high) or on vcmi (low) |
| ph1 ph1d ph1d_b ph2 ph2d ph2d_b | in | Clock phases, above |
| ph1x ph1dx ph1dx_b ph2x ph2dx ph2dx_b, ph1y ph1dy ph1dy_b ph2y ph2dy ph2dy_b | in | the gated phases of Ch2a (X) and Ch2b (Y) |
| dp dp_b dn dn_b | in | DAC selects, from the quantizer |
| int_rst | in | integrator reset, high = reset (its complement is made in the cell) |
| trim0..trim3 | in | trim code |
| vdd, vss | supply | |

### munsdm

`munsdm_core` is the loop fed by the bias currents and vcmi on ports; `munsdm_analog` is
`munsdm_core` with its bias reference. `munsdm_core` takes each block's supply on a port of its
own, so that a bench can read each block's supply current (the power-down bench does);
`munsdm_analog`, the macro, ties them and the reference's supply to its one pin vdd.

| port | dir | in | what |
|---|---|---|---|
| inp, inn | in | both | input (common mode vcm, 0.8 V peak differential = full scale) |
| vrefp, vrefn, vcm | in | both | bench references |
| clk | in | both | 2.56 MHz |
| trim0..trim3 | in | both | the a-trim code |
| bias_en | in | both | high: on |
| int_rst | in | both | high: resonator held at r = 0 |
| bias_ok | out | munsdm_analog | high: reference running |
| dout | out | both | the bit |
| ion_ota, iop_ota, ion_q, vcmi | in | munsdm_core | from `bias` (Bias currents and Supplies and references, above) |
| vdd, vss | supply | munsdm_analog | the macro's one supply pin |
| vdd_clk, vdd_ota, vdd_sw, vdd_sum, vdd_q, vss | supply | munsdm_core | the supplies of clkgen, ota, resswitch, summer and quantizer (one net in munsdm_analog) |
