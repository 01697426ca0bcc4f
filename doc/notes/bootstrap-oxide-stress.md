# Input switch: the bootstrap put up to 2 V across sg13_lv gate oxides

**Seen.** The specification's devices are sg13_lv, used from 1.08 to 1.32 V, so no gate oxide
may carry more than 1.32 V. In the bootstrapped Cs input switches (resswitch) XMB3, the PMOS
that joins the boost capacitor's top plate t to the switch gate g, had its gate x at vss while
the switch was on, and t rode at vin plus the boost: XMB3's Vgs and XMB4's Vgd (gate g, drain
x) carried that whole voltage through every ph1. No bench read device terminal voltages; the
cell's comment listed the stress as an item for layout review.

The oxide bench (benches/oxide.sp: the step bench's resonator with its bias and clock cells,
x = +1 FS for 14 clocks and -1 FS for 12, the DAC following, so inp and inn each sit at
vcm + 0.4 V and vcm - 0.4 V) and its row switch_oxide were written first and failed on the cell
as it was (`signoff sim signoff/munsdm.toml oxide --corner C`, schematic, block 1b extracted):
the largest |Vgs| or |Vgd| held for 10 ns was 1.929 / 1.828 / 2.009 V at tt / slow / fast
(XMB3 and XMB4), peaks 1.986 / 1.897 / 2.041 V.

**Cause.** XMB9 and XMB5 pulled x to vss for the whole of ph1d. The usual bootstrap keeps x on
the input side (the bottom plate b, which XMB8 holds at vin), so that no oxide sees more than
the boost capacitor's voltage.

**Attempts** (each `signoff sim` of the oxide and step benches, one corner a run, schematic;
step_track before: 6.09e-5 / 3.62e-5 / 1.065e-4 FS):
1. XMB9's source on b, nothing else. Oxides held 1.200 / 1.178 / 1.320 V, but step_track rose
   to 2.05e-4 / 8.9e-5 / 2.80e-4 FS (limit 1e-4, met at tt before). XMB9's gate is ph1d: as
   ph1d falls, XMB9 returns its channel charge to b and through XMB8 to the input, at the very
   edge where the step bench reads |csl - inp|. It is largest on the side whose input is low
   (XMB9's Vgs = vdd - vin). XMB9 at 0.5 um read 9.37e-5 at tt and 1.43e-4 at fast.
2. XMB9 at 0.3 um: step_track 7.85e-5 / 2.34e-5 / 1.20e-4, but the oxide at slow held 1.339 V.
   With the input at +1 FS (0.94 V at slow) x fell to b at the turn-on, before b reached the
   input, and then rose only through XMB5 and XMB9, both gated at vdd: at -40 C and ss they
   pass x up to about 0.6 V in the phase, so XMB3 carried t - x = 1.888 - 0.553 V.
3. (landed) Also XMB10, an NMOS from x to b gated by g (0.3 um / 2 um). With g at vin plus the
   boost it holds x at b at any input. It is weak, so at the turn-off XMB4 takes x back to t as
   g falls.

**After** (attempt 3, `signoff sim signoff/munsdm.toml oxide` and `step`, one corner a run):
- Oxide held for 10 ns: 1.200 / 1.080 / 1.320 V: the supply, on the devices whose gates swing
  rail to rail (XMB1, XMB7). Peaks: 1.391 / 1.282 / 1.481 V, XMB5 at the turn-on, under
  0.3 ns: b dips below vss as XMB1 lets go, and k follows it. The row holds the held level.
  Peaks above the supply also come from clkgen's edges (ph1d_b at 1.376 V at fast as en
  rises), which any device on those phases sees.
- step: kick_err_pct 0.0775 / 1.880 / 0.317, track_err 8.12e-5 / 2.51e-5 / 1.249e-4 FS,
  dac_err_pct 0.0010 / 0.0006 / 0.0032. step_track still holds at tt and slow; at fast it was
  missed before (the drawn array's couplings) and reads 1.8e-5 worse. step_kick is missed at
  slow as before.
- Turn-on: g is halfway up 0.36-0.48 / 0.55-0.75 / 0.26-0.36 ns after ph1d's mid-rise at every
  clock of both halves (before: 0.30-0.47 / 0.43-0.68 / 0.23-0.37 ns). 150 ns in, g stands
  0.997-1.030 / 0.934-0.964 / 1.035-1.075 V above the input (before 0.92-0.97 / 0.88-0.92 /
  0.94-1.01 V).
- Turn-off: before the change, x floated at vss when XMB9 let go, XMB3 stayed on and the boost
  capacitor drained into g's pull-down (at +1 FS, tt, x went to -0.40 V, t to 0.60 V). Either
  switch gate stayed above 50 mV for up to 9.7 / 127 / 4.6 ns after ph1d's fall; now up to
  3.4 / 6.5 / 2.9 ns.

**In the sign-off run of 95e4050** (`.ci/run` on a clean clone; 6697 s for `make test`) the
oxide and step figures were as above, and power fell to 183.3 uW at tt (189.2 uW before; not
split by block: the old turn-off, which left XMB3 on while XMB2 and g's pull-down were on, is a
likely path, not measured). Three rows that held before did not:
- ramp at slow: the transient stopped on 'timestep too small' at 83.604 us (0.192 % FS before);
- pd_current at fast: the deck's first run stopped on 'timestep too small' at 0.7987 us, trouble
  with node vcm, during the wake-up and before ph1 rises (0.7646 uA before);
- ramp_mismatch: 1.1023 % FS at tt sample 1 against 1 (0.9738 before); tt and fast at the nominal
  devices read as before to four digits.
Causes not found; they stand in signoff/pending. The trim bench at slow, which stopped before,
ran through (steps_up 7, eps 7.2e-3 to 7.6e-3 at every code).
