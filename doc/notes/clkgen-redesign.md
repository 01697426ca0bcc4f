# clkgen: failures met in the 103-transistor redesign

The clock generator was redrawn without kit cells (204 devices in 42 own transistors and 38
kit gates, two of them D latches, down to 103 own transistors) so that the whole modulator
simulates faster. Two faults were met on the way; both are fixed in cells/clkgen.spice.

## A delayed phase pulsed at power-up with en low

Seen: clk bench, plain ngspice at tt: delay_ns was not printed at tt and slow. The fifth
falling edge of ph2d came before the fifth of ph2, because ph2d had one extra pulse at 15 ns,
while the supply was still ramping and en was low.

Cause: the delay node q2 is released towards ph2_b through an RC, and its capacitor went to
vss. During the supply ramp q2 lagged vdd by the RC, so ph2d = INV(q2) went high for a few
nanoseconds (q1 and ph1d likewise).

Fix: every RC capacitor whose node sits high while the block is off (q1, q2, f1, d1, d2) goes
to vdd, so the node follows the supply. The bench now also logs (not a figure) how many
outputs leave their off state while en is low, from the supply ramp on; a copy of the cell
with the old capacitor connection logs 3.

## leg windows spread too far at the slow corner

Seen: clk bench, plain ngspice, first cut with charging timers read by the OAI22 alone:
leg1 163.6 ns at slow (120 nominal, +36 %), leg2 61.8 ns (+54 %); then, with one detector
inverter per timer but still charging timers, 152.3 ns and 48.6 ns (+27 %, +21 %).

Causes: (1) the OAI22 alone read a ramp of a few mV/ns, so leg fell 18 ns (tt) after the
timer crossed the threshold, and later still at slow; (2) the RC of rppd and cap_cmim is about
1.45 times larger at slow (res and cap wcs, -40 C) than at fast, and with a timer that charges
towards vdd the detector's lower threshold fraction at slow lengthened the window further.

Fix: a long-channel detector inverter on each timer (e1, e2), and timers that discharge from
vdd (held at vdd while their phase is low, discharged into the phase's complement), so the
lower threshold at slow shortens the window and partly cancels the larger RC. After (bench
clk, signoff sim): leg1 120.1 / 137.0 / 100.9 ns and leg2 40.3 / 47.7 / 33.4 ns at
tt / slow / fast, within +-20 % of 120 and 40 ns.
