# ota: fewer, wider fingers for the extraction's speed (tried, not taken)

Seen: with the OTA as drawn in the modulator's benches (layout/ota.tcl, C-only extraction),
Magic extracts every drawn finger as a transistor of its own: 279 PSP instances (plus 34
rppd segments and 10 cap_cmim) against the schematic's 66 devices, whose multi-finger devices
(ng = 14..40) are one PSP instance each. A 12 us cut of the ramp deck ran 1.5 times slower with
the extracted OTA than with its schematic, the clocked loop 2 to 3 times; dropping every
coupling capacitor under 0.1 fF changed little, so the time goes into the transistor
evaluations (doc/notes/sim-extracted-ota-speed.md; those runs were not repeated for this note).

Tried: the same cell with each device's total W and L kept and its fingers few and wide, so
that the extraction would hold about a hundred transistors. Drawn fingers, before and tried
(width in um; dummies counted):

| devices | W / L (um) | as landed | tried |
|---|---|---|---|
| input pair XMP1, XMP2 | 400 / 0.5 each | 40 x 10, ABBA x 10, 2 dummies | 8 x 50, ABBA BAAB, 2 dummies |
| tail XMPT / tail leg XMPTL | 150, 50 / 0.5 | 24 x 6.25 / 8 x 6.25 | 6 x 25 / 2 x 25 |
| iop diode XMPB, top sources XMPS1/2 | 12.5 / 0.5 each | 2 x 6.25 each | 2 x 6.25 each (sources ABBA) |
| top legs XMPL1/2 | 87.5 / 0.5 each | 14 x 6.25 each | 2 x 43.75 each, ABBA |
| PMOS cascodes XMPC1/2 | 96 / 0.5 each | 6 x 16 each | 2 x 48 each |
| sinks XMN1/2 | 70 / 1 each | 14 x 5 each, 2 dummies | 4 x 17.5 each, ABBA, 2 dummies |
| sink legs XMNL1/2 | 90 / 1 each | 18 x 5 each | 4 x 22.5 each, ABBA |
| NMOS cascodes XMNC1/2 | 48 / 0.5 each | 6 x 8 each | 2 x 24 each |
| all other devices | | unchanged | unchanged |
| extracted transistors | | 279 | 103 |

Result (`make layout`, then `signoff run signoff/ota.toml`, extraction of the tried layout):
LVS clean, but SIGNOFF FAIL. The bench ota_drawn found no operating point at any corner
(op_ok = 0, so no gain was printed): at tt the outputs sat 96 mV below vcm, the input common
mode at 0.204 V, the top nodes topp/topn at 1.183 V (17 mV under vdd, the top sources in
triode). The node voltages come from a scratch copy of benches/ota_drawn.sp that also prints them,
run by `signoff sim` on a scratch copy of signoff/ota.toml at tt; the same run with
`--schematic` (the tried ng values) gave the same operating point within 1 mV, so the fault
follows the finger widths, not the drawing. DRC
also failed LU.a (23 places): with the PMOS rows 48 and 50 um tall, PMOS diffusion lay more
than 20 um from the one n-tap strip along each row's north edge (wider rows need a second
strip or tap columns). Bounding box 176.15 x 355.20 um (62,568 um^2) against 209.95 x 267.20 um
(56,107 um^2).

Cause: the kit's PSP model makes a device's current at a given gate voltage depend strongly on
its finger width, so that changing the finger width of one device of a mirror (or of a
replica) changes the mirror's ratio. Measured here (one finger, diode-connected, fixed current
density, tt, 27 C; |Vgs| in V):

| finger width (um) | PMOS L 0.5, 0.4 uA/um | PMOS L 0.5, 0.075 uA/um | NMOS L 1, 0.5 uA/um |
|---|---|---|---|
| 2.5 | 0.3991 | 0.3285 | 0.2678 |
| 5 | 0.4012 | 0.3302 | 0.2570 |
| 6.25 | 0.4017 | 0.3306 | 0.2525 |
| 10 | 0.4026 | 0.3314 | 0.2419 |
| 12.5 | 0.4031 | 0.3318 | 0.2365 |
| 16 | 0.4076 | 0.3361 | 0.2304 |
| 20 | 0.4345 | 0.3621 | 0.2248 |
| 25 | 0.4856 | 0.4117 | 0.2193 |
| 43.75 | 0.5948 | 0.5173 | 0.2063 |
| 50 | 0.6130 | 0.5348 | 0.2035 |

PMOS is flat to 12.5 um and then needs 80 mV more at 25 um and 210 mV more at 50 um: at the
iop diode's gate voltage (6.25 um fingers) a 25 um finger carries 14 % of a 6.25 um finger's
current per um and a 43.75 um finger under 1 %, so the tried tail ran at about a seventh of
its 60 uA, and the 48 um cascodes could not be biased by their 16 um-finger replica. NMOS
needs 11 to 17 mV less per doubling of the finger width: at the ion diode's gate voltage
(5 um fingers) 17.5 um sinks carry 76 % more than their ratio. The half-unit devices (XMNBC
2.5 um, XMPBC and XMBT1/2 3.125 um) cannot follow their diode to a wider finger, since W
stays.

What the kit allows: PMOS fingers at most 12.5 um (16 um for a device whose own level does not
matter), each mirror group on one finger width, the NMOS ion group on its 5 um fingers. Counted
from the schematic's widths, that is about 222 transistors at the least (input pair 66 with
dummies, iop group at 12.5 um 33, PMOS cascodes and replica 14, other PMOS 22, NMOS ion group
69 with dummies, other NMOS 18), a fifth fewer than 279, where about two thirds fewer were
needed; it would also cost the top sources their common centroid (one 12.5 um finger each).
Not drawn or simulated. Not run with the tried cell: the modulator's benches (ota, ramp).

Fix: none taken; the cell stays as landed, and so does the extracted OTA's share of the ramp
deck's run time.

Figures of the cell as landed, extracted, at tt / slow / fast:
- `signoff run signoff/ota.toml`: ota_drawn.gain_db 81.40 / 83.85 / 77.76 dB; area
  56,107 um^2; SIGNOFF PASS (run again after the tried files were put back: the same table).
- `signoff sim signoff/munsdm.toml ota -j 3` (the OTA extracted, its bias cell schematic):
  gain_db 81.40 / 83.84 / 77.77 dB, pm_deg 86.2 / 99.6 / 82.5, pm_hold_deg 84.5 / 102.4 /
  80.4, pm_cm_deg 69.4 / 74.3 / 71.9, ugf_mhz 5.13 / 6.15 / 4.72, gm_ms 0.831 / 1.013 /
  0.713, islew_ua 40.4 / 38.8 / 41.1, i_ota_ua 124.1 / 117.9 / 127.6.
