# munsdm datasheet (first cut, schematic)

Second-order single-bit switched-capacitor delta-sigma modulator for a microcontroller's voice
input, IHP SG13G2, sg13_lv devices. Every figure below comes from the schematic (hand-written
SPICE with estimated junction areas and wire loads, no layout), from the sign-off run named in
the README's results table unless a row says otherwise. Nothing here is from a model or an
extracted layout: neither exists yet.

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

Not measured by the sign-off run: the ramp's err_pct and power (with its 1 ns maximum step a
ramp run needs about 100 min on one thread, over the bench's 60-min time-out), the power-down
current (its deck stops at fast) and the trim at slow (its deck stops), see `signoff/pending`.
From runs outside the sign-off, through signoff sim on the schematic at tt: the whole modulator
with the mended input switch (before the OTA-leg and clkgen reworks) held sinc3(dout) within
0.081 % FS of the filtered ramp up to 150.9 us, where that run stopped; a 30 us copy of the
ramp bench drew 185.5 uW from 10 to 30 us with -0.5 FS in.

## Area

No layout yet. The capacitors (cap_cmim, 1.5 fF/um^2) of the schematic add up to 58,600 um^2
(resonator 47,400; OTA decoupling and CMFB 4,300; bias 4,200; summer 1,600; clkgen 800; trim and
bootstrap 300), so the macro is expected near 0.08 to 0.1 mm^2 once drawn.

## Plots

None yet: the main curve, the ramp bench's sinc3 of dout against the same filter on the input
(tools/plot_ramp.py draws it from a ramp run's record), waits for a ramp transient that runs
through.
