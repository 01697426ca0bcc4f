# A planted sequencer fault that no bench could see

Seen: the first planted logic fault tried, on a scratch copy, gated the count with en's first
synchroniser stage (en_s1) in place of the second (en_s2), a slip that would let a metastable
en_s1 reach the count. The logic bench passed it with no failure.

Cause: the count needs both en_s2 and ok_s2, and bias_ok has two flops of its own. The reference
lowers bias_ok with bias_en at once and raises it only 0.5 us (more than a clock) after en
rises, so ok_s2 is up later than en_s2 in every wake, and en_s1 in its place changes nothing
that a simulation shows: the fault only matters for metastability, which a logic simulation
does not model.

Fix: the planted fault is a slip that the function shows (tests/faults/seq_sync_clear.patch:
the synchronisers cleared only at a clock edge). The product is unchanged.
