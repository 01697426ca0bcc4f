# clkgen: weakly held and fought nodes removed

Design review C8 asks for no floating or weakly held switched nodes. The 103-transistor clock
generator had several, and this note records them. It was replaced by a 140-transistor
static design with the same ports.

## What was weakly held or fought (the 103-transistor cell)

| node | phase | what |
|---|---|---|
| s1, s1b, s2, s2b (X/Y select) | every write, in ph1 and ph2 | cross-coupled 0.22/0.5 um inverters, written by overpowering them with 0.5 um NMOS (and with 0.5 um PMOS on en while en was low): a ratioed fight, each write passing mid-rail with both networks on. Between writes they were held by those weak inverters against the gate coupling of four 3 um pass PMOS: kicked to -54 mV and 47 mV above vdd (scratch run, tt) |
| ph1x ... ph2dy (8 gated phases) | always | pull-up through the phase driver's own PMOS and a 3 um pass PMOS: a NOR whose PMOS stack is another gate's device. ph1's driver carried the selected copy's 0.25 pF, and a deselected copy was held low by a 0.3 um NMOS alone while its phase was high |
| d2 (leg timer, ph2) | while ph2 is low | no precharge device: recovered through 147 kOhm only (tau 38 ns) |
| f1, g2 (gap RCs) | each reset | no reset device; a slow RC ramp read straight by the loaded NAND3 / NOR2. ph2 rose with a 10-90 % time of 5.1 ns (the NOR's 6 um PMOS and 1.5 um NMOS both on) |
| q1, q2 (delay RCs) | each delayed edge | a 2 to 6 ns RC ramp into the 5 / 2.5 um ph1d / ph2d drivers |
| e1, e2 → leg | end of each leg window | the long-channel detector's slow output (10-90 % in 11 to 22 ns) went straight into the OAI22 that drives leg's 0.2 pF |

## What changed

- X/Y select: two static NAND set/reset latches, written by the gated phases' complements:
  s1 = NAND2(ph2x_b, s1b) and s1b = NAND3(ph2y_b, s1, en); s2 = NAND3(ph1y_b, s2b, en) and
  s2b = NAND2(ph1x_b, s2). No write overpowers anything, and en low drives s1 = 0, s2 = 1.
  Each NMOS stack node has a 0.3 um PMOS on the write input. Without it the node was left
  isolated after a write and kicked to -0.12 V (first try, scratch run, tt).
- Gated phases: each phase (ph1, ph1d, ph2, ph2d) has a rail driver of its own, steered to
  its X or Y copy by PMOS on the static selects, with NMOS on the phase complement and on the
  select. Every node is driven, and nothing loads the main phases.
- Every RC node has a reset device: q1 and q2 are set to vdd by a PMOS, f1 is set by a PMOS,
  g2 is reset by an NMOS, and d2 gets a precharge PMOS like d1. Each RC is read by a small
  inverter (qn1, qn2, f1s, g2s). The leg detectors get a second stage (h1, h2), and leg comes
  from an AOI22 through two inverters.

## Failures met on the way (each fixed before landing)

- **Four-device NOR2 gated phases** (first try). Their PMOS stack node was isolated while
  deselected: kicked to 1.33 V at each deselect and left there for a cycle. Fix: the
  steering structure above.
- **Select-driven rails** (second try). rx1 = NOT s1b fed ph1x and ph1dx. Two of the four rails
  sit high while en is low, so their 3 um steering PMOS and the low rails' 6 um PMOS leak at
  full voltage: 207 nA at fast against 129 nA. Fix: rails driven by the phases, which are
  all low while en is low, so the steering PMOS have no voltage across them. Then trims of
  PMOS that are off while en is low and whose edge is not timed: rails 1.5 um,
  ph1d/ph2d 2.5 um, complement NMOS 0.6 um, select NAND2 PMOS 0.3 um.
- **Power-up pulse.** With ph2d = INV(ph2d_b), ph2d reached 0.63 V and leg 0.19 V while the
  supply ramped with en low. Cause: ph2d_b and leg_b carry 0.4 and 0.2 pF, lag the supply,
  and turned the output PMOS on. Fix: each output driver's input is a lightly loaded node (q
  polarity flipped, so that ph2d = INV(qn2) with q2's capacitor to vss; leg = INV(lgo)). The
  bench's log line reads 0 outputs out of their off state at every corner.

## Figures before / after

clk bench, signoff sim, schematic, tt / slow / fast
(`signoff sim signoff/munsdm.toml clk quant --corner tt,slow,fast --out build/run-clkq -j 2`):

| figure | before (103 T) | after (140 T) |
|---|---|---|
| gap_ns | 4.46 / 5.90 / 3.76 | 5.10 / 6.46 / 4.46 |
| delay_ns | 3.18 / 4.63 / 2.34 | 3.27 / 4.89 / 2.51 |
| settle_ns | 185.4 / 180.4 / 188.0 | 184.4 / 179.1 / 187.0 |
| leg1_ns | 120.1 / 137.0 / 100.9 | 120.4 / 136.9 / 101.4 |
| leg2_ns | 40.3 / 47.7 / 33.4 | 40.2 / 47.1 / 33.6 |
| p_clk_uw | 27.0 / 22.5 / 34.3 | 27.5 / 23.2 / 33.3 |
| glitch | 0 / 0 / 0 | 0 / 0 / 0 |
| i_off_na | 3.24 / 0.40 / 129.3 | 3.22 / 0.35 / 130.6 |

Scratch runs (plain ngspice, clkgen with the clk bench's loads):
- 8 clocks, every node saved: all internal nodes stay within 50 mV of the rails at every
  corner.
- Off current from an operating point at fast with en low, clock held high: 134.3 nA, against
  133.0 nA for the old cell.
- 40 clocks, reltol 1e-3, gear, `.tran 10n`, the old and new decks run side by side. Both run
  through at tt and slow. At tt / slow: 11621 / 11769 time points against 10839 / 11100;
  75184 / 74896 Newton iterations against 58449 / 59681; 47.9 / 46.2 s against 28.0 / 27.6 s.
  The cost is the added devices and the sharper edges. With truncation control off
  (trtol 1e6, steps of up to 10 ns across the edges), 0 / 0 Newton step cuts against 10 / 0.

So clkgen alone was not failing Newton before either. The whole-modulator transient is
where C8's stops occur, and it has not been rerun here.
