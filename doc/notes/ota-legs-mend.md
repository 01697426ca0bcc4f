# ota: mending the output legs for the hold-phase recharge (scratch study, not yet in the cell)

Row: hold_recharge (`benches/hold.sp`, design review C4, doc/notes/ota-hold-recharge.md): Ch1,
Ch2, Cc and Cd recharged to r = 3.2 FS units by the end of ph1 within 1e-3. The present cell
misses it at every corner (0.0779 / 0.124 / 0.0595 at tt / slow / fast). This note records a
study on scratch copies of `cells/ota.spice`; no tracked file was changed. **No copy studied
here meets the row at all three corners yet.** The best one (copy C below) meets it for Ch1,
Ch2 and Cd at tt and fast, misses Ch1, Ch2 and Cd at slow by about 2x, and misses Cc at every
corner because r itself is 0.25-0.45 % off at the quantizer's strobe.

## Runs

Every figure below names its run. "hold, COPY, CORNER" means
`signoff sim signoff/munsdm.toml hold --corner CORNER -j 1`, run from a copy of the project
(cells, benches, measure, signoff, tools, rtl, layout, Makefile, build/rtl) in which only
`cells/ota.spice` is replaced by the copy named. All runs are on the schematic: bias, clkgen,
summer and the hold network as the bench has them. "Waveform" means the deck that signoff
generated for that run, run again in plain ngspice (one thread, same options) with more nodes
saved; clock 22 of 24 is the one read. Scratch copies are kept in `build/h5/` (`ota_ab1.spice`,
`ota_ab2.spice`, `ota_ab3.spice`; `ota_mend.spice` is copy C).

## What limits the present cell

Waveform, present cell, tt (clock 22; times from the bench clock's rise; ph1d rises at about
12 ns, the legs fall at about 133 ns, ph1 falls at about 197 ns):

- The charge sharing at ph1d's rise pulls r from 0.619 V to 0.10 V within 8 ns; the virtual
  grounds move with it (vgp 0.06 V, vgn 0.53 V), so the input pair is fully steered.
- With the legs on, the currents into each output's loads (Ch1, Ch2, Cd, Cc's series share,
  CI, wires; from the capacitor plates' voltages) are 34-36 uA on the rising side and 31-33 uA
  on the falling side, against 40 uA by design; the CMFB's 1 pF sense capacitors and the output
  junctions take another 2-3 uA of the rising side's.
- When the legs fall, r is 0.534 V (86 %); after that the rising side sources 4 uA (the top
  sources' 5 uA less the sense capacitor) and r creeps to 0.571 V by ph1's fall.

The folded cascode costs 4 uA of supply per uA of slew current per side (top source I, tail
2I, so that the rising side's input device takes the whole sink): the legs for 80 uA per side
(the copy in doc/notes/ota-hold-recharge.md that met Ch1 and Ch2 at tt and slow) add 160 uA
while on, 65.5 uA at the legs' duty (160 ns of 390.6 ns), about 79 uW at 1.2 V, against the
10.8 uW left under the power row (189.2 uW at tt, ramp bench). Scaling the class-A legs was
therefore not run again here: it cannot be the mend while the power row stands.

## What was tried: a window-gated slew booster

Each copy adds to the present cell, unchanged otherwise, an auxiliary current-mirror amplifier
on the same inputs, switched by leg like the legs: a small PMOS pair on its own tail whose
drain currents, less a fixed current taken from each (a dead zone: near balance nothing is
mirrored, so the booster adds no gm and no offset at small inputs), are mirrored onto the fold
node of one output (pull-down through its cascode) and, through an NMOS copy and a PMOS diode,
onto the other output (pull-up). Off, every mirror gate is pulled to its off rail and the
booster's tail node to vss, so no node floats. The pull-up is drawn from vdd on the rising side
only; the quiescent cost is the booster's tail while leg is high.

| copy | booster tail | dead zone (current taken, ratio) | mirrors | most per output |
|---|---|---|---|---|
| A (`ota_ab1`) | 10 uA | 6 uA, 0.60 (about +-15 mV) | x10, NMOS L = 1 um | 40 uA |
| B (`ota_ab2`) | 20 uA | 12 uA, 0.60 | x5, NMOS L = 0.5 um | 40 uA |
| C (`ota_ab3`) | 20 uA | 10.5 uA, 0.525 (about +-3 mV) | x5, NMOS L = 0.5 um | 47 uA |

Figures (hold row; each capacitor's worst |q/r - 1| over clocks 12-23):

| run | err_ch1 | err_ch2 | err_cc | err_cd | recharge_err |
|---|---|---|---|---|---|
| hold, present cell, tt | 0.0777 | 0.0779 | 0.0704 | 0.0760 | 0.0779 |
| hold, A, slow | 5.67e-3 | 5.68e-3 | 4.09e-4 | 5.81e-3 | 5.81e-3 |
| hold, B, slow | 5.50e-3 | 5.52e-3 | 3.41e-4 | 5.77e-3 | 5.77e-3 |
| hold, C, slow | 1.98e-3 | 1.99e-3 | 2.47e-3 | 2.13e-3 | 2.47e-3 |
| hold, C, tt | 5.03e-4 | 4.17e-4 | 4.56e-3 | 1.65e-4 | 4.56e-3 |
| hold, C, fast | 1.11e-4 | 1.49e-5 | 4.23e-3 | 2.74e-4 | 4.23e-3 |

(The present cell's slow and fast figures, 0.124 and 0.0595, are from the bench's header.) r_fs
3.208 / 3.208 / 3.207 and r_drift below 3e-5 in every run of C; vocm_err_mv -2.5 / -6.0 / -9.0
(slow / tt / fast) against 1.4 for the present cell at tt.

Failures on the way:

1. Copy A at slow: the booster's PMOS pull-up came on only 60-70 ns into ph1 (waveform: its
   diode node fell from vdd at 4 uA of excess current into about 1 pF of x10 gate). Copy B
   (x5 mirrors, twice the excess) turns on within about 20 ns but reads the same at slow: speed
   was not what limited A.
2. What limits A and B at slow (waveform, A, slow): the output gets near r within about 70 ns,
   but Ch1 and Ch2 lag it through their switches (191 mV differential at 80 ns, 14 mV at 135 ns:
   a time constant of about 21 ns on 8.3 pF, i.e. about 2.5 kOhm for the 30 um + 40 um gate in
   series with the 10 um NMOS at slow). From then on the OTA works in its linear range, and the
   current that the capacitors still draw needs a virtual-ground error of I/gm; the dead zone
   gives no gm there, and after the legs fall the rising side has 5 uA again. At the legs' fall
   (about 155 ns) r was 2.6 % short.
3. Copy C (dead zone of about +-3 mV, so the booster adds its gain down to small inputs) brings
   Ch1, Ch2 and Cd to 2e-3 at slow and under 1e-3 at tt and fast, but Cc now reads high: r at
   ph1's fall (where the bench reads Cc: the quantizer's strobe) is 2.5-2.8 mV above r in late
   ph2, while the big capacitors (frozen at the same instant, behind their switches) are at r.

## Why Cc misses

Cc is read at ph1's fall on its driven plate, whose own switch (6 um gate into about 0.3 pF)
settles in about 8 ns at slow: it reads r at the strobe, not a lagging capacitor. Its error is
r's own departure from its held value at that instant. In the present cell that is the slew
shortfall (r short); in copy C it is an excursion above r (+0.40 % tt, +0.25 % slow, +0.42 %
fast) that has not settled 60 ns after the legs fall. The same sign and size were seen on the
80 uA class-A copy at tt (Cc 3.8e-3 high while Ch1 was 1.5e-4, doc/notes/ota-hold-recharge.md),
so it is not the booster alone: it points at what the legs do when they switch off (the top legs'
switches sit on the outputs at 0.3 V and 0.9 V, so their charge injection and the legs' own
output conductance differ between the two sides by an amount that scales with r), not at the
reading instant and not at the summer's switch timing. This is inferred from the figures: the
waveform of copy C was not read, so the split between the legs' switch-off kick and the loop's
ringing with the booster's mirrors is not measured.

## Power (ota bench)

ota, C, tt (`signoff sim signoff/munsdm.toml ota --corner tt -j 1`, copy C; the present cell's
figures from the header of `cells/ota.spice`, same bench): i_ota_ua 134.47 against 124.04
(i_on_ua 203.7 against 178.3, i_off_ua 86.44 against 86.4), islew_ua 90.17 against 40.42 (the
booster fully on with the bench's 0.2 V input), islew_off_ua 4.65 (unchanged); gain_db 81.34,
pm_deg 89.17, pm_hold_deg 88.40, pm_cm_deg 65.54 (present cell 81.35, 89.2, 88.4, 66.1): the
OTA rows stay met at tt. The cost is +10.4 uA at the legs' duty, +12.5 uW at 1.2 V: added to the
ramp bench's 189.2 uW that is about 201.7 uW, over the power row's 200 uW (an estimate: the ramp
bench was not run on copy C). The booster's tail alone is 20 uA x 160/390.6 = 8.2 uA; the other
2.2 uA is drawn while on at the bench's balanced input (the dead zone's edge). The pull-up's
charge at large r comes on top in the loop and is not in this figure.

## Step bench at slow

step, C, slow (`signoff sim signoff/munsdm.toml step --corner slow -j 1`, copy C): kick_err_pct
3.41 % against 3.33 % for the present cell (row step_kick, at most 1 %; the present figure from
the sign-off run in the README), track_err 4.5e-6 FS, dac_err_pct 0.017 %. The booster does not
move the kick at slow: that miss has another cause, not studied here.

## Recommended changes and what is still short

Copy C, added to the present cell (device names as in `build/h5/ota_mend.spice`; every other
device unchanged):

| device | what | W / L / ng |
|---|---|---|
| XMAT | booster tail, 8 PMOS units off vblp (20 uA while on) | 50u / 0.5u / 8 |
| XMATS | its drain switch on leg_b | 8u / 0.13u / 1 |
| XMATO | booster tail node to vss while off, on leg_b | 1u / 0.13u / 1 (NMOS) |
| XMA1, XMA2 | booster pair on vip, vin, bulk on its tail | 20u / 0.5u / 4 (PMOS) |
| XMAO1, XMAO2 | dead zone: 10.5 uA from each diode node, off vbln | 21u / 1u / 4 (NMOS) |
| XMAD1, XMAD2 | NMOS diodes | 5u / 0.5u / 1 |
| XMAN1, XMAN2 | x5 pull-downs on foldp, foldn | 25u / 0.5u / 5 |
| XMAK1, XMAK2 | x1 copies into the PMOS diodes | 5u / 0.5u / 1 |
| XMAP1, XMAP2 | PMOS diodes | 12.5u / 0.5u / 2 |
| XMAU1, XMAU2 | x5 pull-ups on von, vop | 62.5u / 0.5u / 10 |
| XMAF1, XMAF2 | NMOS diode gates to vss while off, on leg_b | 2u / 0.13u / 1 |
| XMAG1, XMAG2 | PMOS diode gates to vdd while off, on leg | 2u / 0.13u / 1 |

It is not yet a mend: it is the best point found within the power left. Still short, in order:

1. Cc at every corner (4.6e-3 tt, 2.5e-3 slow, 4.2e-3 fast): r is above its held value at the
   strobe. Next: read copy C's waveform from the legs' fall to ph1's fall and split the legs'
   switch-off kick from the booster's settling; if it is the kick, balance the top legs'
   switch charge (dummy half-size switches on leg, or the switch moved to the leg's source side
   of a cascode) rather than add current.
2. Ch1, Ch2 and Cd at slow (2.0-2.1e-3): the switches' time constant on Ch1 and Ch2 at slow
   (about 21 ns, estimated from the waveform of copy A; the plan's budget is 19 ns) leaves the
   last part of the charge to flow while the OTA is in its linear range, and after the legs'
   fall on 5 uA. More booster gain near balance (the dead zone of copy C already helped 2.8x)
   or a booster that stays on to ph1's fall only when the input is large (no duty cost at
   small r) are the OTA's levers; a wider Ch switch is resswitch's.
3. Power: +12.5 uW at tt by the ota bench, about 1.7 uW over the row with the ramp bench's
   189.2 uW. A booster tail of 15 uA (same ratios) would cost about 2.5 uW less, at some loss
   at slow (not run).
4. Not run: the ota bench at slow and fast on copy C (gain, pm_deg, pm_hold_deg, pm_cm_deg),
   the ramp bench (whole-modulator power and its effect on the loop), the legs' kick on
   ion/iop and vblp/vbln with the booster's extra gate load, and mismatch (the dead zone of
   about +-3 mV against the booster pair's offset, about 0.7 mV sigma from its area, and the
   dead-zone source's).
