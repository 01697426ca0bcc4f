# Whole-modulator transient: run time set by clock-edge time points

Seen (plain ngspice, whole modulator, 4 us from wake, tt, reltol 1e-3): 117-123 s, about
1,000 time points per clock; 80 min projected for the 413 clocks of the ramp bench.

Causes, each measured on the same 4 us run:
- `.tran 2n` caps every step at 2 ns (ngspice takes TSTEP as the largest step): about 200 of the
  points per clock were that cap alone. Fix: the decks use a TSTEP of 10 ns.
- The points cluster at the clock edges (steps of 10-20 ps for 20-30 ns after each edge), at
  the kit gates' switching in clkgen, the comparator and the switch drivers.
- Any XSPICE instance in the deck (the d_cosim sequencer's bridges; even one adc_bridge on a
  constant input) roughly doubles the points at each edge: 70 s without it, 115-123 s with it.

Not a fix: a sine clock squared by kit inverters (no PULSE breakpoints) stopped with
'timestep too small' at the node vcm in two runs out of three; the bench clock stays a PULSE
source through 200 Ohm.

Cause of the XSPICE penalty, found later: ngspice logs "Reducing trtol to 1 for xspice 'A'
devices": with any XSPICE instance it cuts the truncation-error factor from 7 to 1. The option
`xtrtol = 7` restores it ("Override trtol to 7"): about 4.5 us of the ramp deck per minute
instead of 2.6 (plain ngspice, tt). The committed loop decks do not set it yet: a trial of the
ramp with it (and rshunt = gmin = 1e-9 S) still stopped on "timestep too small" at every corner,
and it made the wake deck stop too (doc/notes/sim-timestep-too-small.md).
