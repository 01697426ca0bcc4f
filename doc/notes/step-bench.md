# Step bench: what it met on the resonator

The step bench (design review C1) steps the input for one clock and reads the kick in the
resonator's second difference. These are the failures it met while it was being built.

## The first-cut input switch closes when clkgen drives it

Seen: with the first cut's bootstrapped switch put back in a scratch copy of the step deck
(plain ngspice, schematic), the switch closed: at tt the boosted gate sat at 1.965 V with inp at
1.0 V, csl followed inp within 6.9e-6 FS, and kick_err_pct read 0.50; at fast 0.034 and
2.4e-5 FS. In a scratch copy of the trim bench at tt (ideal phases through 100 Ohm) the same
switch never closed: the kick was missing at all 16 codes (-99.9 to -100.0 %) while r still
moved by 100-115 mV per segment.

Cause: the two benches differ in the phase drive. Likely, not isolated by a run: the first
cut's turn-on needed the bottom plate held at vss a moment after ph1d rose; clkgen makes ph1d_b
from ph1d by an inverter, so ph1d_b falls a little after ph1d rises, while the trim bench's
ideal ph1d and ph1d_b switch together and the plate floats at once.

Fix: none needed in the bench; the switch no longer rests on the skew (the deterministic
turn-on in resswitch). The step deck was shown to fail a dead input path with a switch whose
gate is held at vss (scratch copy, tt): kick_err_pct 100.0 and track_err 0.27 FS. The trim
bench's kick check fails the first cut's switch at tt.

## Slow corner: "timestep too small" at vcm

Seen: `signoff sim ... step --corner slow` stopped with "Timestep too small ... trouble with node
vcm" at 1.29 us, during the integrator reset. With `.option rshunt=1e10 gmin=1e-10` (as the loop
decks) a scratch copy ran through to its end; two later runs of the deck, each on the OTA and
clkgen of its hour (both were being reworked), stopped at 5.81 us and at 2.69 us, each about
140 ns after a ph1 began (clocks 14 and 6): the end of the legs' ph1 window at slow.

Cause: not found; the stops fall where the whole-modulator transients stop (the OTA legs'
edges).

Fix: the deck sets rshunt and gmin of 1e-10 S. The stop at the legs' edge is open: the rows
step_kick and step_track have no figure at slow.

## Slow corner: the kick 3.2 % high and r held to 0.14 V per side

Seen (the scratch copy at slow that ran through, plain ngspice, schematic): the kick read
-49.67 mV against k1 dx = -48.15 mV (kick_err_pct 3.16). After the kick r rose by 49.4, 49.9,
49.0, 45.4, 35.5, 23.4 and 13.6 mV a clock, and stopped with rp at 0.40 V and rn at 0.67 V
around an output common mode of 0.535 V, which was still settling from 0.64 V over the
clocks before the kick. The ota bench states 0.372 V of swing per side at slow. A least-squares
eps over the clocks after the kick read 0.040.

Cause: not found. The resonator is not linear at slow over even 0.05 V of r in this bench (the
bias cell and clkgen in place of bench sources).

Fix: open (the OTA and its bias, not the bench). The measurement takes its level from the
clocks before the kick, where r is near zero, so that the compression after it cannot move the
kick; a level fitted over both sides read 2.10 % on the same record.
