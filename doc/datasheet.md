# munsdm datasheet (first cut, schematic)

Second-order single-bit switched-capacitor delta-sigma modulator for a microcontroller's voice
input, IHP SG13G2, sg13_lv devices. Every figure below comes from the schematic (hand-written
SPICE with estimated junction areas and wire loads), from the sign-off run named in the README's
results table unless a row says otherwise. Nothing here is from a model (none exists yet); the
drawn blocks' own figures (Area) are from their layouts, and their extraction is not yet in the
loop.

## Operating conditions

| item | value |
|---|---|
| supply vdd | 1.08 to 1.32 V (one supply) |
| temperature | -40 to 85 C |
| clock | 2.56 MHz, 50 % duty (T = 390.625 ns) |
| signal band, OSR | 20 kHz, 64 |
| full scale | 0.8 V peak differential, common mode vcm = vdd/2 |
| references | vcm, vrefp = vcm + 0.4 V, vrefn = vcm - 0.4 V, from the host (decoupled) |
| trim | 4 bits on pins, code 8 mid-range; untrimmed use: code 8 |

## Pins

| pin | dir | what |
|---|---|---|
| inp, inn | in | differential input, sampled onto 2 pF (Cs, the resonator's input, through a bootstrapped NMOS switch) and 70 fF (Cx, the summer's feedforward, through a plain transmission gate: its errors enter ahead of the quantizer and are shaped by the loop) per side |
| vrefp, vrefn, vcm | in | references; each sees switched capacitance (Cs = 2 pF per side on the DAC) |
| clk | in | 2.56 MHz |
| en | in | high: run; low: power down at once, no clock edge needed |
| trim3..trim0 | in | a-trim code |
| dout | out | the bit, changes after the decision in ph1's gap, stable at the next rising clk |
| valid | out | high once the bias has settled and the integrator reset is released |
| vdd, vss | supply | |

## Loop

v = x + 2 r[n] - r[n-1] into the quantizer, r = z^-1/(1 + a z^-1 + z^-2) of u = x - y with
a = -2 + eps: STF = 1, NTF = (1 + a z^-1 + z^-2)/(1 + eps z^-1). The resonator's state r
(OTA outputs) is r_volts = 0.24 x 0.8 V x r in FS units.

## Main figures

See the README's results table (the sign-off's own table, every figure with its corner and
netlist). Figures printed by the benches without a row, from the same run:

| bench figure (no row) | tt | slow | fast |
|---|---|---|---|
| OTA output swing per side where incremental gain falls to 60 dB, V (`ota.swing_v`) | 0.416 | 0.372 | 0.457 |
| OTA slew current per side, legs on / off, uA (`ota.islew_ua`, `islew_off_ua`) | 40.4 / 4.6 | 38.8 / 4.4 | 41.1 / 4.8 |
| OTA unity-gain frequency, integrating phase, MHz (`ota.ugf_mhz`) | 5.40 | 6.44 | 5.04 |
| OTA input gm, mS (`ota.gm_ms`; plan: >= 0.8) | 0.83 | 1.01 | 0.71 |
| OTA average supply current at the legs' duty, uA (`ota.i_ota_ua`) | 124.0 | 117.9 | 127.6 |
| eps = a + b + 1 at trim code 8 (`trim.eps_08`; design 8e-4) | 4.4e-4 | no figure (the deck stops) | 6.2e-4 |
| a step per trim code (`trim.da_per_code`; design 2.5e-4) | 2.63e-4 | no figure | 2.52e-4 |
| bias currents delivered, uA: ion_ota, iop_ota, ion_q (`startup`) | 5.00, 4.99, 2.00 | 4.97, 4.97, 1.99 | 5.00, 4.98, 2.00 |
| bias own current, uA (`startup.i_bias_ua`) | 10.58 | 9.93 | 11.15 |
| bias off current, nA (`startup.i_off_na`) | 9.3 | 0.26 | 45.1 |
| vcmi, V (`startup.vcmi_v`) | 0.302 | 0.300 | 0.300 |

| in-band input-referred noise, V^2 (`noise.noise_v2`, .noise estimate, no chopper) | 9.8e-9 | 7.2e-9 | 1.26e-8 |
| of it OTA 1/f, V^2 (`noise.n_ota_flicker`) | 8.1e-9 | 5.9e-9 | 1.04e-8 |
| SNDR ceiling at -6 dBFS with the ideal SQNR 73.5 dB, dB (`noise.sndr_ceiling_db`) | 67.8 | 68.7 | 66.9 |
| the same from the white terms alone, dB (`noise.sndr_white_db`) | 71.8 | 72.2 | 71.4 |
| hold-phase recharge error at r = 3.2 FS units (`hold.recharge_err`; limit 1e-3) | 0.078 | 0.124 | 0.060 |
| ramp: sinc3 tracking error, % FS (`ramp.err_pct`) | 0.107 | no figure (stops at 59 us) | 2.31 |
| ramp: supply power, uW (`ramp.power_uw`) | 189.2 | no figure | 213.2 |

Ramp over three mismatch samples at tt: err_pct 0.61 to 0.88 % FS, 175.0 to 180.8 uW. The noise
figures are a .noise estimate of the two phase networks (benches/noise.sp), not a loop
simulation; with the OTA unchopped, its 1/f noise is 80-82 % of the in-band noise. The
power-down current at fast is 1.364 uA with the clock held low and 1.353 uA held high (limit
1 uA). The trim at slow gives no figure (its deck stops). See `signoff/pending`.

## Area

Drawn (the blocks' own layouts, `make layout`; bounding boxes from `tools/layout_png.py`):
block 1b, the capacitor array (rescap), 326.90 x 431.82 um = 0.141 mm^2; block 1a, the OTA,
209.98 x 267.20 um = 0.056 mm^2. Not drawn, estimated from the schematic's capacitors (cap_cmim,
1.5 fF/um^2) and devices: bias (4,200 um^2 of capacitors), summer (1,600), clkgen (800), the
switches and the quantizer, about 0.02 to 0.03 mm^2 with their devices. The macro is expected
near 0.22 to 0.25 mm^2 (estimate; the drawn array is larger than the schematic's 47,400 um^2 of
resonator capacitors because of its dummy ring and wiring bands).

## Plots

- `doc/ramp_tt.png`: the ramp bench at tt, sinc3 of dout against the same filter on the input,
  and their difference (tools/plot_ramp.py, from the ramp run of the committed deck through
  signoff sim, schematic).
- `doc/rescap_layout.png`, `doc/ota_layout.png`: the drawn blocks (tools/layout_png.py, through
  `make -f layout/Makefile png`).
