# Transients stopped at edges that ngspice does not see coming

Seen: with the input switch mended (doc/notes/bootstrap-switch-dead.md) the whole-modulator
ramp still stopped on "timestep too small": at tt at 150.9 us of 163 us, at slow at 31.8 us and,
with the reworked OTA legs and clkgen, at 11.9 us; the step bench at slow at 1.3, 5.8 and
2.7 us; the power-down deck at fast at 1.57 and 2.16 us (signoff sim, schematic). Every stop is
at an edge made inside clkgen: the end of the legs' window (ph1 + 120 ns at tt, + 140 ns at
slow; ph2 + 40 ns), or a phase edge, which clkgen delays from the bench clock through its
non-overlap RC. None is at a bench source's edge. Up to the stop at 150.9 us the tt run tracked
the ramp within 0.081 % FS (the ramp figure's code on the part of the record that there was).

Cause (from the instants, not from an instrumented solver): ngspice puts breakpoints only at
the sources' edges. An edge made inside the circuit, late in a phase when everything has
settled and the step has grown to several ns, is taken inside one step; the Newton solve across
it starts far from the answer, the kit's PSP devices (no voltage limiting) diverge to NaN, and
ngspice 45 retries from that iterate (known tool behaviour, design review C8), so the step is
cut until it is too small.

Fix: the ramp, step and wake decks limit the step to 1 ns (`.tran ... 0 1n`), which keeps every
internal edge within a few steps. This only adds time points: it cannot make the answer less
accurate, unlike the options that speed the run up by loosening it (xtrtol, trapezoidal
integration), which changed the bitstream. The slow ramp that had stopped at 11.9 us ran past
15 us with it (scratch copy, signoff sim); the wake deck, which had stopped at 17.4 us (tt) and
4.84 us (slow) with a 10 ns maximum step, ran through at tt, slow and fast with it (signoff sim
wake --corner tt,slow,fast, schematic).

Not explained by this: the power-down deck at fast stopped at 1.5728 us (0.3 ns after a bench
clock edge, where ngspice does set a breakpoint) with and without the 1 ns step, and the trim
deck (bench phase sources) stopped at 116.7 us at slow; neither deck uses it.

Cost, open: with the 1 ns step the ramp runs at about 1.7 us of simulated time per minute on one
thread (sign-off run of the committed circuits, tt, 20 us in 12 min with eight runs sharing the
machine's eight cores), about 100 min for its 163 us, over the 20 min aimed at. Next: set the
small step only where the internal edges fall (they come at fixed delays after the bench
clock's edges), and look for the remaining device cost (the reworked clkgen costs about 1.7
times the old one in a run of clkgen alone).

Later runs (signoff sim ramp, all corners and samples, schematic, the deck from zero with the
supply ramping and KLU): tt and the three mismatch samples ran at about 2.1 us of simulated time
per minute with six runs sharing the machine (about 80 min for 163 us); the time goes to the
devices' evaluation (90 % of it: "Transient load time", 2.3 ms per Newton iteration for some
480 PSP devices), and most time points sit in the 20 ns after each clock edge (about 500 of 610
per clock, at steps of 30-50 ps), not in the 1 ns limit (it adds 13 % of the iterations: 20 us
at tt, 171712 iterations without it, 194512 with it). The slow ramp still stopped, at 59.0 us,
13.7 ns after a clock's rise (where ph1 rises at slow), "cause unrecorded", with the 1 ns step.
