# Whole-modulator transient stopped on "timestep too small" at vcm

Seen: the ramp, pd and scratch loop decks stopped at random times (0.40 us in pd at fast, 1.3 to
12.6 us in DC-input runs at tt) with "Timestep too small ... trouble with node vcm". The same
deck saving other vectors, and so taking other steps, passed the same instant.

Cause: vcm came from an ideal source through 20 Ohm and nothing else held it, so the node had
only picofarads of junction and wiring capacitance against a 20 Ohm source while dozens of
switches (resonator, summer, CMFB) put picofarad capacitors onto it at each phase. Its time
constant was a few picoseconds, far below the steps around each clock edge, and Newton's
iterations on it failed to converge at some edges.

Fix: the benches decouple each reference (vcm, vrefp, vrefn) with 20 pF, as a reference buffer
is. The pd deck that stopped at 0.40 us then ran through.

Not enough: with the decoupling, the ramp deck at tt still stopped at 15.1 us, and its mismatch
samples at 10.3 us, each at one of the OTA legs' switching edges. Neither itl4 = 100 nor a single
threshold on the sequencer's bridge changed that (the same deck, run again, stopped at the same
instant). `.option rshunt=1e10 gmin=1e-10` carried it through (plain ngspice, the failing tt
deck to 16 us); the loop decks (ramp, wake, pd) set it. 0.1 nS per node leaks 0.1 nA at 1 V:
nothing against the loop's charges, and only more current in the power-down figure.
