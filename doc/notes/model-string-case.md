# Model read no parameter from its file

Seen: the first cut of rtl/munsdm_model.sv, run with +params, printed "VVP ERROR: %cmp/u
operand width mismatch" once per line of the file and then stopped on its own range check
(a0 must be positive): no parameter had been set. With the built-in defaults it ran.

Cause: the parameters were set by a `case` on the `string` name against string literals.
Icarus 13 compiles the literals as bit vectors and compares them with the string as a
zero-width vector: no item ever matches, and vvp reports it and carries on (its
exit code stays 0).

Fix: names are compared with `==` (string against string) to a function that returns the
name of parameter j, and the value is set by a `case` on the index j. model/sim.py treats any
"ERROR" or "FATAL" in the run's output as a failed run, besides a non-zero exit.
