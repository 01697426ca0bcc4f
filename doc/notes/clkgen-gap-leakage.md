# clkgen: gap and off current at the fast corner (first cut)

(This note is about the first, kit-cell clkgen, which has been replaced by a 103-transistor
design; see clkgen-redesign.md.)

Seen: clk bench, plain ngspice, fast corner (ff 1.32 V 85 C): gap_ns = 1.86 (limit 3) and
i_off_na = 308 (limit 300) with kit inv_4 / inv_2 as the phase drivers and the feedback taken
straight from a NOR3 of the delayed phases.

Causes: the feedback path (NOR3, NAND3, inverter, NAND2) is only four fast gates; and with en
low every phase is low, so each driver's off PMOS (4.48 um, 2.24 um at L = 0.13 um) leaks
3.3 nA/um.

Fixes: a ~1 ns rppd / cap_cmim RC in each feedback (corner-flat, so it costs little ph2 width
at the slow corner); each phase driver's PMOS in series with a PMOS gated by enb (two stacked
off devices with en low). After: gap 3.70 ns, i_off 205 nA at fast; settle_ns 177.0 at slow.

Also met on the way: at ss -40 C the bench's operating point did not converge (kit latches);
the bench now ramps the supply from 0 (uic) with en low for the first 100 ns.
