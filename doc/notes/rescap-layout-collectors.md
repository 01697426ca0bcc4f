# rescap layout: stacked collectors put 20 fF across Cs

Seen (first cut of `layout/rescap.tcl`, `signoff sim signoff/rescap.toml rescap_c --corner tt`,
extracted layout): Cs_p read 2033.7 fF against Cs_n 2014.0 fF, k1 0.24356 against 0.24134, and
Ch1 - CI differed by 4.8 fF between the sides. The Metal5 collectors (bottom plates) and the
TopMetal1 collectors (top plates) shared one band north of the array, at pitches of 2 and 4 um
from the same edge, so five TopMetal1 collectors lay over a Metal5 one over the array's whole
width; the first pair was csr_p over csl_p, in parallel with Cs_p.

Fix: the Metal5 collectors first, the TopMetal1 collectors in their own band north of them
(no collector over another). Result (same command): Cs 2014.1 / 2014.0 fF, k1 0.24135 /
0.24133, Ch1 - CI 17.09 / 17.13 fF (p / n).

Also met: Magic's `load` of a cell that exists on disk reads it, so a second run of the script
painted over the first run's layout; the script now deletes its .mag files before it draws.
