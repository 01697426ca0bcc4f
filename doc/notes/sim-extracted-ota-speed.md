# The drawn OTA's extraction slows the whole-loop decks 1.5 to 3 times

**Seen.** With block 1's two extractions in the modulator's configuration (both [[cell]] keys),
the ramp deck ran far slower than on the schematic: `signoff sim signoff/munsdm.toml ramp
--corner tt` (four runs, tt and three samples) beside one run of the same with `--schematic`,
on a shared machine, its progress lines read every 30 s: from 20 to 30 us of simulated time,
the clocked loop, the extracted deck took about 6 min per 5 us and the schematic's about 2.2 min
per 5 us. The
ramp bench's time-out is 110 min and CI's 120 min; the schematic's ramp already takes about
80 min with the other runs sharing the machine (doc/notes/sim-ramp-speed.md).

**Measured.** Three copies of the tt ramp deck as signoff wrote it (circuits of commit 3553f2e,
the capacitor array of the Cs-coupling mend's third attempt, doc/notes/rescap-cs-coupling.md),
cut to 12 us, run side by side, one thread each, on a machine carrying about 13 runnable
processes on its 8 cores (so the times are long in absolute terms; their ratios are the
finding), `rusage all`:

| copy | OTA | rescap | transient analysis time |
|---|---|---|---|
| A | extracted (C only) | extracted (C only) | 439.3 s |
| B | as A, every capacitor under 0.1 fF dropped (440 of them) | as A | 425.3 s |
| C | schematic | extracted (C only) | 290.0 s |

The first 12 us (A against C) hold the wake-up, where the OTA is idle for the first 5 us; the
clocked loop's ratio (above, with the schematic's capacitor array too) is larger, 2 to 3.

One whole run with both extractions went through: the tt run of the first command above (the
three samples were stopped at about 15 us to free the machine) took 108.4 min of wall time
(its t_start / t_end stamps) on a machine carrying 8 to 13 runnable processes, and read err_pct
0.1432 %FS and power_uw 191.4 (circuits of 3553f2e with the array's third attempt and the CMFB's
1 pF Cc; extracted OTA and array). The bench's time-out is 110 min.

**Cause.** The OTA's extraction is 279 transistor instances (one per drawn finger: the input
pair alone is 80 fingers, the tail, tail leg and iop diode 34, the top sources and legs 32) and
34 rppd segments, against 52 transistors (with ng up to 40) and 4 resistors in the schematic.
Each instance is one PSP evaluation per Newton iteration, so the OTA's share of the deck's work
grows about fivefold. The coupling capacitors cost little (B against A). The capacitor array's
extraction costs nothing here: it has no devices but capacitors.

**Fix so far.** The modulator's configuration (signoff/munsdm.toml) keeps the capacitor array's
extraction and simulates the OTA as its schematic; the OTA's own configuration (signoff/ota.toml)
still signs off its DRC, LVS and benches on its extraction. The OTA drawn with fewer, wider
fingers (each device's W and L kept) was tried and is not open on this kit: its PSP model moves
a device's current strongly with the finger width (PMOS past 12.5 um), so the mirrors lose their
ratios; what the kit allows saves about a fifth of the instances, not the two thirds needed
(doc/notes/ota-fingers-sim-speed.md). What is left: a faster ramp deck at the same answer, or
more of CI's time for the ramp. Listed in signoff/pending (ota_in_loop).
