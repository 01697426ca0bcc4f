# Input switch: the bootstrap never turned on

Seen: in the first cut the bootstrapped Cs input switch (resswitch) stayed open. At ph1d's rise
the boosted gate peaked at 0.011 V at tt (0.19 V at fast) and csl_p sat at 0.27-0.69 V while
inp was 1.0 V. Cs then delivered y[n-1] - y[n] instead of x - y; the input reached the loop only
through the summer's feedforward, which no bench checked. The bootstrap's floating nodes were
also where most of the whole-modulator transient's failed Newton steps started.

Cause: the NMOS that turns on the PMOS between the boost capacitor's top plate and the switch
gate pulled that PMOS's gate to the bottom plate. At ph1d's rise the bottom plate is released
from vss and not yet joined to the input (that needs the switch gate up): it floated, and the
fight between that NMOS and the 1 um PMOS keeper (fed from the top plate) charged it up, so the
gate never went low and the switch gate never rose.

Fix: the PMOS's gate is pulled to vss by a 2 um NMOS on ph1d through a 2 um series NMOS whose
gate is at vdd (which keeps the pull-down's drain below vdd at the turn-off, while the top plate
is still boosted); the keeper is weak (0.3 um / 0.5 um) against that stack, and turns off as the
switch gate rises.

Result (scratch copy of the trim bench's first 24 clocks, plain ngspice, tt, schematic): the
switch gate sits 1.07 V above the input (2.07 V with inp at 1.0 V, vdd 1.2 V), and csl_p is
within 1.2 uV of inp at every ph1d fall. The loop then converts: the whole modulator at tt with
-0.5 FS read a bitstream mean of -0.48 over 58 clocks after valid (scratch 30 us copy of the
ramp bench through signoff sim, schematic), and that transient ran through. The step bench's
rows guard the path from now on.
