# rescap: floating dummies and an untied substrate node

**Seen.** `signoff run signoff/rescap.toml` (extracted layout) passed, but with the note
"bench rescap_c: an operating point converged only by ngspice's transient fallback". The cell
had no vss port. Each dummy unit's plates were tied to each other (Metal5 tab, TopVia1,
TopMetal1) but to nothing else, so each of the 82 dummies was a node of its own. The layout
had no substrate contact, so the bottom plates' substrate capacitance went to a node that no
port reached. The extracted cell is to be simulated inside the modulator, which would carry
the same nodes.

**Cause.** These nodes are reached only through capacitors, so no DC path sets their voltage.
The DC operating point could not settle them, and ngspice fell back to a transient run.

**Fix.** `vss` is now the last port of `.subckt rescap` (cells/rescap.spice). In
layout/rescap.tcl, p+ substrate tap rings (0.8 um, Metal1 over them) sit around the main
array and each trim array, and the vss pin is on the main ring. Every dummy's tab drops
Via4 to Via1 onto a Metal1 stub to the nearest ring side. The main array's four centre-row
dummies share one Metal1 line under that row, from one side of the ring to the other. No
unit moved, and no capacitor's wiring changed. LVS drops the dummies (both plates on vss),
so the schematic lists none. The rings are the only substrate contact, so the bottom plates'
capacitance to the substrate extracts to vss. Instances: cells/resonator.spice (XCAP, the
resonator's vss) and benches/rescap_c.sp (vss on 0 V).

**Result.** `signoff run signoff/rescap.toml` (extracted layout, 2026-12-24): SIGNOFF PASS,
with no fallback note. Figures:

| | before | after |
|---|---|---|
| rescap_b (tt / slow / fast) | worst 0.0351 % (fast) | 0.0150 / 0.0136 / 0.0166 % |
| wiring_fF | 3286 fF | 2815 fF |
| area_um2 | 141,162 | 141,520 |

The "before" run gave only the worst rescap_b and its range, 0.0288 to 0.0351 %. The ring
widens the cell by 0.8 um east: it is now 327.73 x 431.82 um. The extracted netlist
(`signoff extract`), with every port on a DC source (vss on 0 V), converges at the operating
point in a plain ngspice op with no fallback, and has no node that is not a port.
`signoff sim signoff/rescap.toml rescap_c --corner tt` gives Cs 2014.0 / 2013.9 fF,
Ch1 - CI 16.91 / 16.93 fF, and a trim step of 2.330 fF per code (p / n). rescap_b fell by
half. No run checked why; grounded dummies no longer coupling neighbouring nets in series is
one possible reason.
