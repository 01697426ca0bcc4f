# Whole-modulator transients stop on "timestep too small" at the OTA legs' edges

Seen (ramp bench, whole modulator on transistors, schematic): the transient stops with
"Timestep too small ... cause unrecorded" (sometimes "trouble with node vcm") after 4 to 94 us
of its 163 us, at tt, slow and in mismatch samples. Every stop falls on an edge of the OTA's
output legs: ph1's start, ph1 + 120 ns, ph2's start or ph2 + 40 ns. A run is deterministic
(one thread, fixed seed): the same deck stops at the same instant; any change of options or
circuit moves the stop elsewhere.

Tried, each on the deck that stopped at 4.15 us at tt (plain ngspice, then carried on to 40 us):
- reltol 1e-4, itl4 = 100: stopped at the same instant.
- the sequencer's bridge with one threshold: stopped at 14.7 us.
- rshunt = gmin = 1e-10 S: passed 4.15 us; still stops elsewhere (the sign-off's ramp runs).
- rshunt = gmin = 1e-9 S: stopped at 22.9 us; with xtrtol = 7 as well: through 40 us.
- 20 kOhm in the legs' switch gates (softer leg edges), with 1e-9 S: stopped at 10.0 us; with
  xtrtol = 7 as well: stopped at 34.2 us.
- the boosters replaced by a fixed cascode gate: stopped at 4.1 us, so they are not the cause.
- 0.3 pF on the boosters' outputs: stopped at 10.4 us.
- trapezoidal integration with 1e-9 S: through 40 us.

Cause: not found. The stops follow the legs' edges, where 35-45 uA per side switch on and off
at once in the OTA, but neither softer edges nor larger conductances to ground remove them.
Open: find the device whose evaluation fails there (ngspice records none), then mend the
circuit or the deck. Until then the ramp rows stand open with the instant at which each run
stopped.
