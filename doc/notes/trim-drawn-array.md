# Trim bench with the drawn capacitor array: eps far off and not monotonic

**Seen.** In the sign-off run of a8c5d70 (`.ci/run` on a clean clone; the capacitor array as
its drawn layout's C-only extraction, the Cs units in the edge rows, the OTA as its schematic
with its CMFB's Cc at 0.5 pF), the trim bench read steps_up 9 of 15 at tt and at fast
(kick_err_pct 2.41 / 4.07) and stopped at slow at 55.4 us. Its eps per code at tt:

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| eps, 1e-3 | 0.60 | 1.06 | 1.00 | 1.64 | 1.48 | 2.11 | 2.07 | 2.70 | 3.08 | 3.69 | 3.65 | 4.33 | 4.12 | 4.80 | 4.74 | 5.46 |

and at fast 1.21e-3 to 5.90e-3, the same pattern. eps falls at every odd-to-even code, so bit
0's step is larger than bit 1's. On the all-schematic circuits (sign-off run of 702d4ea) the
bench read 15 of 15 at tt and fast, eps at code 8 4.4e-4 / 6.2e-4, a step of 2.6e-4.

The model in the same run, fitted to the same extraction through the capacitor bench
(benches/rescap_c.sp), steps evenly: 2.8e-4 a code, eps 7.48e-4 at the picked code 9 at tt
(finite gain included). The trim bench's resonator therefore sees something that the
capacitor bench's static charge measurement does not.

**Cause.** Not found; not run down. First suspects: the drawn array's couplings between the
trim nets (tx, tb0-tb3) and the switched plates or the OTA outputs, which a static capacitor
measurement does not see as the resonator's switched charge sees them, and the trim switches'
parasitics against the drawn units. The layout changes of the Cs-coupling mend
(doc/notes/rescap-cs-coupling.md) did not touch the trim arrays, but the trim bench was not run
on the earlier drawn layouts either, so when the discrepancy came in is not known.

**Open.** signoff/pending, trim_monotonic. Next: the trim bench on the array's schematic and on
the extraction with its trim-net couplings removed (scratch copies), to split the cause.
