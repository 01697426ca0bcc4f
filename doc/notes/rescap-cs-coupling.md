# rescap layout: the OTA outputs coupled into Cs's plates

**Seen.** With the extracted rescap in the modulator's benches, the row step_track failed:
`signoff sim signoff/munsdm.toml step --corner tt --samples 0 -j 1` read track_err 1.696e-3 FS
(limit 1e-4; the schematic read about 5e-6). The extraction (`signoff extract
signoff/rescap.toml rescap`) put 77.6 fF from rp on csl_p and 79.6 fF from rn on csl_n,
17.3 fF from c2bl_p on csl_n alone, and on the top plates 63 / 64 fF from vgp / vgn, 23 fF
from c1r_p / c1r_n and 23 fF from c2br_p on csr_n alone.

**Cause.** In the step bench's record (attempt 2 below, clock n0), |csl - inp| is a few uV
until ph1d starts to fall; as it falls, rp and rn both drop (about 26 mV within 0.5 ns) and csl
leaves the input: at ph1d's 0.9 vdd crossing the error is already 6.5e-4 FS, 0.1 ns after it
left 1.2 V. The ph1 switch on csr has opened 2.8 ns before, so csr floats and what couples into
it reaches csl through Cs itself: the input switch then carries the current of the couplings
into either of Cs's plates (attempt 3 changed csr's couplings alone and more than halved
track_err). In the layout:
- csl's Metal4 bus in a Cs column ran beside rp's (rn's) at 0.5 um for the column's length
  (about 60 fF of the 78 / 80 fF, from the shields' effect below), and the Metal5 collectors
  csl_p / rp and c2bl_p / csl_n / rn were neighbours at 1 um (17 fF a pair);
- the TopMetal1 collectors csr_p / vgp and c2br_p / csr_n / vgn were neighbours at 2 um;
- csr's TopMetal2 track ran from row 0 to the band over every CI and Ch1 unit of its column;
- the Cs plates faced CI and Ch1 plates north and south at 0.9 um (2 to 3 fF in all: below).

**Attempts** (extraction as above; step at tt, `-j 1`, extracted rescap and ota, the rest
schematic):

| layout | csl_p: rp / vss | csl_n: rn / vss | csr_p: vgp / c1r_p | csr_n: vgn / c1r_n / c2br_p | track_err (FS) | kick_err_pct | dac_err_pct |
|---|---|---|---|---|---|---|---|
| as it was | 77.6 / 47.3 fF | 79.6 / 40.1 fF | 63.3 / 23.5 fF | 64.4 / 23.4 / 23.1 fF | 1.696e-3 | 0.221 | 0.0196 |
| 1. csl shielded (below), shields 0.24 um from csl's bus | under 1 / 304 fF | 1.1 / 307 fF | unchanged | unchanged | not run | | |
| 2. as 1, shields 0.45 um from csl's bus | under 1 / 194 fF | 1.1 / 195 fF | 63.0 / 22.7 fF | 64.1 / 22.7 / 23.1 fF | 6.505e-4 | 0.0688 | 0.0185 |
| 3. as 2, csr's collectors between vss lines, csr's track from the Cs unit north | under 1 / 194 fF | 1.1 / 195 fF | 26.2 / 14.6 fF | 26.7 / 14.6 / under 1 fF | 2.863e-4 | 0.0686 | 0.0074 |
| 4. as 3, Cs in the edge rows (below): csr's tracks over dummies only, no other track over a Cs unit | under 1 / 193 fF | under 1 / 194 fF | 1.0 / 3.2 fF | 1.0 / 3.2 / under 1 fF | 7.731e-5 | 0.0365 | 0.0017 |
| 4, slow | | | | | 1.756e-5 | 2.043 | 0.0195 |
| 4, fast | | | | | 1.151e-4 | 0.4572 | 0.0024 |
| 5. as 4, Cs's rows 2.7 um out, TopMetal1 vss strips and fences round the Cs units (below) | under 1 / 196 fF | under 1 / 198 fF | 0.82 / 0.86 fF | 0.82 / 0.86 / under 1 fF | 1.211e-4 | 0.0953 | 0.0039 |
| 5, fast | | | | | 1.679e-4 | 0.5132 | 0.0007 |

Limits: track_err 1e-4 FS, kick_err_pct and dac_err_pct 1 %. Rows without a corner are tt; the
slow and fast rows are the same command with `--corner slow` / `--corner fast`. The first row's
step figures are from a rerun of the step bench on the layout as it was (its track_err the same
as the first run's). Attempt 2 without the Metal5 strips in the centre row's gaps: csl_n to
c1l_n 3.1 fF (1.7 with them), to rn 2.2 fF (under 1 with them).

What is left after attempt 3 (a scratch extraction by Magic with csr's track cut north of row
9, so that each Cs unit's top plate came out as a net of its own): each Cs unit's top plate
takes 3.8 fF from vgp (vgn) and 3.1 fF from c1r (the CI and Ch1 tracks over it, TopMetal2 on
its TopMetal1, and the plates facing it across the row gaps); csr's track and collector north
of row 9 take 4.0 / 4.4 fF from vgp / vgn; the rest, about 14 fF from vgp and 8 fF from c1r a
side, is csr's TopMetal2 track over rows 5 to 8 (two CI and two Ch1 units a column, and beside
their tracks). These are the aggressors that remain; not shown by a run (vgp and c1r were not
saved), they are likely to move with rp and rn at ph1d's fall: vgp and vgn through CI, c1r
floating (ph1 open) on Ch1 from c1l, which ph1d still holds on r. Not a run either: if
track_err stays in proportion to these couplings (attempts 2 and 3 give about 7e-6 FS per fF
on the p side), meeting 1e-4 needs them under about 13 fF a side, that is, csr's track off the
CI and Ch1 plates. Attempt 4 (below) does that. The input switch itself was not changed: on the
schematic the same bench reads about 5e-6.

Attempt 4 (layout/rescap.tcl as it stands). The Cs units moved from the centre row to the edge
rows, still a half-turn pair: Cs_p at (column 1, row 0) and (6, 8), Cs_n at (5, 0) and (2, 8).
From a unit in row 8 csr's track goes north over the dummy row to its collector; from a unit in
row 0 it goes south onto the dummy row -1, along it to the ring's nearer side (west for
column 1, east for column 5) and north outside the ring, so that csr's tracks run over dummies
only (csr_n's TopMetal1 collector goes on 4.8 um east past the ring to meet its track). In a Cs
column the CI and Ch1 tracks start north of a Cs unit in row 0, and past a Cs unit in row 8
they step aside in the row 7 / row 8 gap (0.3 um off row 7's top plate, 1.27 um off Cs's) into
the column gaps, 3.3 um off Cs's top plate. The CI and Ch1 units that Cs displaced fill the
centre row's slots of columns 1, 2, 5 and 6 (the centre row's columns 0, 3, 4 and 7 stay
dummies); the 1.05 um row offset and the two Metal5 vss strips moved with Cs, to the gaps
row 0 / row 1 and row 7 / row 8 (0.605 um from the tallest plates, Ch1's).
- Couplings (`signoff extract signoff/rescap.toml rescap`): everything on csr_p but csl_p and
  vss is 11.3 fF (attempt 3: 48.5 fF): c1r_p 3.19, vgn 1.63, c2ar_p 1.63, vgp 1.00, and 0.43 fF or
  less from each other net; csr_n the same mirrored (11.0 fF). The largest are now the
  plates facing a Cs unit: Ch1 across the strip's row gap, CI_n (for Cs_p at (6, 8)) and Ch2a_p
  (for Cs_p at (1, 0)) across the column gaps. On csl: csl_p to rn 1.74 fF (1.05 in attempt 3),
  csl_n to rp 1.80 (1.11); csl_p to rp 0.73 as before; everything on csl_p but vss 17.9 fF
  against 17.3 (n: 18.0 against 17.4).
- Step (`signoff sim signoff/munsdm.toml step --corner tt --samples 0 -j 1`, extracted rescap
  and ota, the rest schematic): track_err 7.731e-5 FS, kick_err_pct 0.0365, dac_err_pct 0.0017
  (k1 0.24077). slow: track_err 1.756e-5, kick_err_pct 2.043 (misses 1 %: the row step_kick
  is pending for a slow-corner fault of the OTA or its bias, 3.33 % on the schematic), dac_err_pct
  0.0195. fast: track_err 1.151e-4 (misses 1e-4 by 15 %), kick_err_pct 0.4572, dac_err_pct
  0.0024. The step bench's header gives the schematic's fast figure, 6.8e-6.
- Matching (second moments per unit about the array centre, from the slot map and row
  positions): CI and Ch1 keep equal x moments (same columns) and first moments (the centre);
  their <y^2> went from 6113 um^2 each to 4433 (CI) and 4374 (Ch1), <xy> from 0 to -1152 /
  -1131 on the p side (691 / 679 on the n side), the small differences being the 1.05 um offset
  of row 8, which holds CI in a row-0 Cs column. Ch2a and Ch2b: <y^2> 6113 to 6024 (rows 0 and
  8 are the offset ones now), <xy> +-29 um^2 (was 0). Cs: <y^2> 0 to 12962 um^2, <xy> 0 to 9134
  (p) and -5480 (n). Under a quadratic gradient C(y) = C0 (1 + a y^2) a ratio moves by a times
  the difference of the two <y^2>: CI against Ch1 (eps, trimmed) 59 um^2 (was 0), CI against
  Ch2 (b) 1591 um^2 (was 0), Cs against CI (k1) 8529 um^2 (was 6113). For scale only, with an
  assumed gradient that moves a unit in the edge row (113 um from the centre) by 0.1 % (a =
  7.8e-8 per um^2, not a measured figure): eps 4.6e-6 (a fiftieth of a trim step, 2.5e-4), b
  1.2e-4 (rescap_b's limit 1e-3), k1 6.7e-4 against 4.8e-4 before; all first moments are still
  common centroid, so a linear gradient cancels as before, and the random mismatch (same units)
  is unchanged. The extraction (no gradient): k1 0.241325 / 0.241321 (attempt 3 0.24134 a side),
  Ch1 - CI 16.66 / 16.67 fF (attempt 3 16.92 / 16.93: an eighth of a trim code's 2.1 fF).
- Costs: csr to vss 71 / 72 fF in attempt 3, 103 / 109 fF now (the tracks along the dummy row
  and outside the ring); wiring_fF 3337 to 3364; the cell 331.70 x 451.92 um
  (tools/layout_png.py), 3.97 um wider (csr_n's collector past the ring), area_um2 148,108 to
  149,902 (+1.2 %).
- `signoff run signoff/rescap.toml`: SIGNOFF PASS (DRC, LVS, the planted fault caught; the
  fault's unit moved from column 1, row 0, now Cs_p's, to the CI_p unit at column 1, row 2);
  rescap_b tt / slow / fast 0.0107 / 0.0097 / 0.0117 % (attempt 3: 0.0151 / 0.0137 / 0.0168 %).

Attempt 5 (tried, then removed: layout/rescap.tcl is attempt 4 again). On attempt 4, Cs's rows
moved 2.7 um out (DS 2.7 instead of 1.05) so that the gaps row 0 / row 1 and row 7 / row 8 also
take a TopMetal1 vss strip (1.65 um, 1.655 um or more from the top plates: TM1.a and TM1.b 1.64),
joined to the Metal5 strip by a TopVia1 at each end; TopMetal1 vss fences (2 um) in the column
gaps either side of each Cs unit, from the strip to the row's outer edge; the stepped CI and
Ch1 tracks cross over the strip. Everything on csr_p but csl_p and vss fell from 11.3 to 5.8 fF
(c1r_p 3.19 to 0.86, vgn 1.63 to 0.41, c2ar_p 1.63 to 0.42, vgp 1.00 to 0.82), csr to vss rose to
113 / 118 fF, csl unchanged (17.5 fF a side but vss). Step: tt track_err 1.211e-4, kick_err_pct
0.0953, dac_err_pct 0.0039; fast 1.679e-4, 0.5132, 0.0007: worse than attempt 4 at both corners
with half of csr's couplings gone, so track_err does not follow the sum of csr's extracted
couplings, and the estimate of about 7e-6 FS per fF above does not hold (next paragraph). The
cell was 331.70 x 455.22 um, area_um2 150,996, wiring_fF 3432; `signoff run
signoff/rescap.toml` SIGNOFF PASS (DRC, LVS, fault caught); rescap_b tt / slow / fast 0.0116 /
0.0106 / 0.0129 %; k1 0.241316 / 0.241312, Ch1 - CI 16.73 / 16.74 fF. Its wider row offset also
moved the second moments further apart (CI / Ch1 <y^2> 4528 / 4374 um^2). slow was not run.

What the fast figure reads (scratch runs, not committed: the fast step deck as signoff wrote it,
with more nodes saved and the transient stopped after clock n0 + 1, extracted OTA in all three,
rescap as attempt 4's extraction, attempt 5's, and the schematic). At ph1d's 0.9 vdd crossing
(td) the error is on the n side: csl_n - inn +92 uV (attempt 4), +134 uV (attempt 5), +5 uV
(schematic rescap; 6.3e-6 FS, near the 6.8e-6 that the bench's header gives for the whole
schematic); the p side +15 / +69 / 0.1 uV. 0.5 ns before td all three read under 17 uV. In that
last 0.5 ns the ph1d edge starts and the input nodes fall, inp by 0.52 to 0.62 mV and inn by
0.70 to 0.85 mV (behind the bench's 100 Ohm), and the array's nets fall together on both sides,
with the schematic rescap as much as with the extracted ones (rp, rn, vgp, c1r_p 6 to 12 mV; 15
to 21 mV from 3 ns before ph1's fall, which is 2.1 ns before td). The error reads as csl lagging
the falling input: the switch drives csl's load to vss (193 fF, mostly attempt 1's Metal4
shields) and, through Cs, csr's (103 / 109 fF in attempt 4, 113 / 118 fF in attempt 5), while
the couplings from the falling nets pull csl down, against the lag. On this reading attempt 5,
which raised the loads and removed couplings, moved the error up twice over. Not run: a split of
the two parts (the same scratch deck with the extracted couplings or the vss loads removed one
at a time).

Attempt 4 with the OTA as its schematic (the modulator's configuration as it now stands, the
OTA's extraction out of it: doc/notes/sim-extracted-ota-speed.md): `signoff sim
signoff/munsdm.toml step --samples 0 -j 3` read track_err 6.52e-5 / 2.864e-5 / 1.102e-4 FS at
tt / slow / fast, kick_err_pct 0.028 / 1.5958 / 0.3833, dac_err_pct 0.0019 / 0.0008 / 0.0013.

The split that the paragraph above left open (scratch copies of attempt 4's fast deck as above,
the OTA as its schematic, one capacitor of the extraction changed at a time; error at ph1d's
0.9 vdd crossing of the stepped clock, csl - input, p / n side, FS; plain ngspice, not signoff):

| copy | p | n |
|---|---|---|
| attempt 4 as extracted (csl to vss 193 / 194 fF, csr to vss 103 / 109 fF) | +8.0e-6 | +1.103e-4 |
| csl to vss set to 47 / 40 fF (the unshielded layout's) | -1.538e-4 | -5.97e-5 |
| csl to vss set to 150 / 150 fF | -3.10e-5 | +6.99e-5 |
| csr to vss set to 36 / 29 fF (the first layout's) | -5.47e-5 | +3.76e-5 |

The error is not a lag that a lighter load only shortens: it changes sign between 193 and 47 fF
on csl, so it is a balance between the plates' loads and the couplings into them, and the two
sides balance at different loads (the array is not symmetric between p and n). Either of the
loads moved alone brings both sides inside 1e-4 in these copies.

Attempt 6 (tried, then removed): attempt 4 with only the inner of csl's two Metal4 shields, so
that csl's load falls towards the 150 fF copy above. Extracted: csl to vss 144.8 / 145.6 fF
(193 / 194), but csl's bus now faces the next column's bottom plates: csl_n to c2bl_n 3.94 fF
(1.94), rp 3.80 (1.80), c1l_p 3.10 (1.10), c2al_n 3.10 (1.09). `signoff run signoff/rescap.toml`
SIGNOFF PASS. Step (`signoff sim signoff/munsdm.toml step --samples 0 -j 3`, the OTA as its
schematic): track_err 1.133e-4 / 1.075e-4 / 1.188e-4 at tt / slow / fast, worse than attempt
4 at every corner: the new couplings outweigh the lighter load. layout/rescap.tcl is attempt 4.

**Fix so far** (layout/rescap.tcl; attempt 4, on top of attempt 3's shields; attempt 5 removed):
- csl_p and csl_n: in a Cs column csl's bus is the outer one, moved out to 3.59 um from the
  plates, between two Metal4 vss shields (0.3 um; 0.24 um from the next bus, 0.45 um from
  csl's) from the ring's south side to csl's collector; the Metal5 band starts with
  vss, csl_p, vss, csl_n, vss; Cs's rows (0 and 8) sit 1.05 um further out and a Metal5 vss
  strip (0.5 um, 0.605 um or more from the plates: Mn.f) runs in the gaps row 0 / row 1 and
  row 7 / row 8, ring side to ring side.
- csr_p and csr_n: the TopMetal1 band starts with vss, csr_p, vss, csr_n, vss; the Cs units
  sit in the edge rows and csr's tracks run over dummies only (attempt 4); no other track runs
  over a Cs unit.
- The band's vss lines drop to the ring's west side, carried on north under the bands.

Costs of attempts 1 to 3: csl to vss 47 / 40 fF before, 194 / 195 fF after (the shields beside
the 290 um bus; a load on the input and the references, on the driven side of Cs); csr to vss 36
/ 29 fF before, 71 / 72 fF after; wiring_fF 2815 before, 3337 after. The cell was 327.73 x
451.92 um (tools/layout_png.py), 20.1 um taller: the rows 2.1 um, the Metal5 band 6 um, the
TopMetal1 band 12 um. area_um2 141,520 before, 148,108 after (+4.7 %). `signoff run
signoff/rescap.toml` on attempt 3: SIGNOFF PASS (DRC, LVS, the planted fault caught); rescap_b
tt / slow / fast 0.0151 / 0.0137 / 0.0168 %, against 0.0150 / 0.0136 / 0.0166 % before.

**Open.** With attempt 4 and the OTA as its schematic, step_track meets 1e-4 at tt (6.52e-5)
and slow (2.86e-5) and misses it at fast (1.102e-4, the n side; the schematic array 6.8e-6);
with the OTA's CMFB Cc at 0.5 pF (doc/notes/wake-cm.md) 6.80e-5 / 3.69e-5 / 1.044e-4.
Lowering csr's couplings further did not help (attempt 5), nor did a lighter csl shield that
brought couplings of its own (attempt 6). The split above points at csr's load to vss (103 /
109 fF, from the tracks that attempt 4 took along the dummy row and outside the ring, and the
vss lines beside csr's collector): the copy with 36 / 29 fF reads -5.5e-5 / +3.8e-5. Next:
csr's tracks and collector with less vss beside them, checked by the same scratch copies
before the layout. The row step_kick at slow is the pending slow-corner fault, not this
layout's.
