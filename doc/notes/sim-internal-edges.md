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

Fix: the decks of the whole modulator (ramp, pd, step) and the trim deck limit the step to 1 ns
(`.tran ... 0 1n`), which keeps every internal edge within a few steps. This only adds time
points: it cannot make the answer less accurate, unlike the options that speed the run up by
loosening it (xtrtol, trapezoidal integration), which changed the bitstream. First result: the
slow ramp that had stopped at 11.9 us ran past 15 us with it (scratch copy, signoff sim); the
sign-off run gives the rest.
