# bias: the CTAT loop's kick held its own loop off after a slow supply ramp

**Seen.** With en high while vdd ramped from 0 in 10 us or more, the reference settled at the
slow corner (ss, 1.08 V, -40 C, res and cap wcs) at ion_ota 12.53 uA, iop_ota 14.77 uA and
ion_q 5.02 uA (design 4.97 / 4.97 / 1.99 uA) and stayed there; vcmi sat at 0.76 V and bias_ok
was high. The startup bench's new case 4 (supply ramps of 10 us, 100 us and 1 ms, en from an
inverter on the ramping supply) printed 999 for all three at slow (`signoff sim
signoff/munsdm.toml startup --corner slow`, schematic); tt and fast settled. A scratch deck of
the cell with the bench's stand-in loads gave the same state with en tied to vdd and with en
rising 2 us into a 100 us ramp, and at every -40 C crossing tried: ss 1.32 V, fs 1.08 V, ss
with bcs passives (ion_ota 18.1, 13.3 and 14.7 uA). The bench's older cases missed it: their
supply ramps in 1 us, or en rises with the supply up, and a fast ramp starts the loop through
the devices' capacitances before the kick takes hold.

**Cause.** The CTAT loop's start-up node suc, pulled up by XMUC, turned on the kick XMKC, which
sank cp to vss. cp is both the CTAT mirror's gate and MN4's drain. With the kick on, cp and cb
sat at 57 mV: MN4 had no drain-source voltage and passed nothing into R2, so cb, the gate of
the detector XMDC, stayed low, XMDC never pulled suc down, and the kick stayed on. XMP3 ran
hard into the kick, and XMP4, XMP6 and XMP8 copied that current into ca, the sum and vcmi's
mix. The PTAT loop has no such state: its kick's current comes from XMP1, and XMP2's copy lifts
nn, its detector's gate.

**Fix (first attempt).** XMKC's source moved from vss to cb. The kick's current then flows
through R2 and lifts cb, the detector's gate, so the kick turns itself off, and it can no
longer hold MN4's drain below its source. Nothing else changed.

**After** (`signoff sim signoff/munsdm.toml startup`, one corner a run, schematic):
settle_us 0.483 / 0.751 / 0.686 us at tt / slow / fast; the 10 us ramp case settles 0.045 /
0.035 / 0.059 us after its ramp ends, the 100 us and 1 ms cases at once (0). The planted fault start_detectors_left_out still reads 999 at all three corners
(its patch's context follows the new line). The scratch deck reached the 1 us ramp's point
within 1e-4 from ramps of 1 us to 10 ms, with en from an inverter, tied to vdd or rising 2 us
into the ramp, at tt, slow, fast and the -40 C crossings ss 1.32 V, fs 1.08 V and 1.32 V, sf
1.08 V and 1.32 V, ss with bcs passives at 1.08 V and 1.32 V, ff and tt at -40 C.

At the cold crossings the startup bench (`signoff sim CONFIG startup`, one corner a run, CONFIG
a scratch copy of signoff/crossings.toml with its corners unchanged and fs, 1.08 V, -40 C, wcs
added) read settle_us 0.698 at ss
1.32 V, 0.551 at ss with bcs passives and 0.722 at fs, every case live; at fs the delivered
currents sit 14 % low (ion_ota 4.31 uA), inside the bench's 25 % but a spread of the kind that
signoff/pending lists as bias_passives. The wake bench (`signoff sim signoff/munsdm.toml wake`,
one corner a run) read wake_time 4.200 / 4.200 / 3.982 us, wake_bias 0.377 / 0.365 / 0.536 %
and wake_cm 1.52 / 3.08 / 3.57 mV at tt / slow / fast, all met as before; the power-down deck
(`signoff sim signoff/munsdm.toml pd --corner fast`) read pd_current 0.765 uA, the bias cell's
share 0.086 uA.

One side effect: at fast the delivered currents fall 1.1 % (ion_ota 4.995 -> 4.942 uA; vcmi
0.300 -> 0.298 V). The kick's leakage (ff, 85 C) used to leave cp for vss, so XMP3 carried it
on top of the loop's current and its copies passed it on; it now flows into R2, where the loop
counts it.
