# quantizer: the RS latch can start metastable in ngspice

**Seen.** With the bias off and every phase low from t = 0, the quantizer drew 37 uA at
tt: q and qb both sat at 0.594 V through a 2 us transient.

**Cause.** Before the first decision both set and reset inputs (yp, yn) are low, so the
NOR latch has three equilibria, and the operating point found the symmetric, unstable
one; a symmetric circuit in a noiseless transient never leaves it. A real latch leaves it
in picoseconds. .nodeset did not help (the solution goes through gmin stepping), nor did
sizing one NOR up (both gates keep the same switching threshold).

**Fix / use.** None in the cell: the first strobe sets the latch (the quant deck's first
two cycles are warm-up). A deck that starts with the clock stopped and judges a supply
current must set the latch first, e.g. with .ic on xq.q and xq.qb and uic, or run one
strobe.
