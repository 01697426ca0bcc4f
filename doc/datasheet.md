# munsdm datasheet

Second-order single-bit switched-capacitor delta-sigma modulator for a microcontroller's voice
input, IHP SG13G2, sg13_lv devices. Each figure below names where it comes from: the
**schematic** (hand-written SPICE with estimated junction areas and wire loads, simulated in
ngspice; since commit a8c5d70 every bench of the modulator simulates the capacitor array,
block 1b, as its drawn layout's C-only extraction and the OTA, block 1a, as its schematic), the
**model** (rtl/munsdm_model.sv fitted to those simulations at the same corner), or a drawn
block's own **extraction** (Area, and the OTA's drawn gain). Figures without a run named
are from the sign-off run named in the README's results table.

## Design

One OTA carries the whole loop filter (the single-amplifier resonator, block 1): r[n+1] =
-a r[n] - b r[n-1] + k1 (x - y), a = -2 + eps, b = 1, k1 = Cs/CI = 0.24; a 4-bit capacitor trim
sets eps. The input is fed forward through a passive switched-capacitor summer (block 2) to the
quantizer (block 3), which sees v = x + 2 r[n] - r[n-1]: the signal transfer is 1 and the OTA
carries only shaped quantization noise. A self-biased reference with start-up (block 4), a
non-overlapping clock generator (block 5) and a synthesised sequencer (en, bias_ok, integrator
reset, valid) complete the macro. The production trim runs on the model: a DC input of 1/16 FS
(its idle tone at 80 kHz, out of band), each code over three seeds, the code of least in-band
noise.

## Operating conditions

| item | value |
|---|---|
| supply vdd | 1.08 to 1.32 V (one supply) |
| temperature | -40 to 85 C |
| clock | 2.56 MHz, 50 % duty (T = 390.625 ns) |
| signal band, OSR | 20 kHz, 64 |
| full scale | 0.8 V peak differential, common mode vcm = vdd/2 |
| references | vcm, vrefp = vcm + 0.4 V, vrefn = vcm - 0.4 V, from the host (decoupled) |
| trim | 4 bits on pins; code from the production trim (below), code 8 untrimmed |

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
(OTA outputs) is r_volts = 0.24 x 0.8 V x r in FS units. The usable eps window is 5e-4 to
1.25e-3 (architecture, Loop); the trim steps eps by design 2.5e-4 a code (the capacitor array's
source). With the drawn array the trim bench reads 3.20e-4 a code at tt and 3.24e-4 at fast (the
sign-off run of 95e4050), and the steps are not monotonic (`signoff/pending`, trim_monotonic).

## Results

The README's results table is the sign-off's own (every row with its corner and netlist).
Model figures per corner, from the model command (`signoff sim signoff/munsdm.toml model` and
the same command run on the mismatch samples' headers, scratch runs of the committed code; the
sign-off run of 702d4ea printed the same code, eps and SNDR at every corner and sample); model
fitted to the schematic of every block, before the capacitor array's extraction came into the
benches; the noise is a .noise estimate. The sign-off run of a8c5d70 (array extracted) picked
code 9 at tt, slow, fast and samples 1, 2, 4, code 10 at samples 3 and 5; eps at the code
7.48e-4 / 6.89e-4 / 8.68e-4 at tt / slow / fast, 8.6e-4 to 9.3e-4 over the samples; SNDR 67.49 /
68.98 / 66.79 dB, 66.76 to 67.55 dB over the samples:

| run | A0, dB | GBW ph2, MHz | slew ph2, V/us | r_clip, FS | comparator offset, FS at v | noise, V^2 in band (.noise estimate) | code | eps at code | SNDR, dB |
|---|---|---|---|---|---|---|---|---|---|
| tt | 81.3 | 17.5 | 13.4 | 4.32 | -0.009 | 9.81e-09 | 9 | 0.000686 | 67.64 |
| slow | 83.8 | 20.9 | 11.7 | 3.86 | -0.009 | 7.17e-09 | 10 | 0.000897 | 68.78 |
| fast | 77.5 | 16.4 | 15.0 | 4.74 | -0.009 | 1.26e-08 | 9 | 0.000798 | 67.06 |
| tt sample 1 | 81.4 | 17.9 | 13.4 | 4.32 | +0.179 | 9.8e-09 | 10 | 0.00087 | 67.62 |
| tt sample 2 | 81.5 | 18.1 | 13.7 | 4.28 | -0.072 | 9.72e-09 | 9 | 0.000733 | 67.61 |
| tt sample 3 | 81.3 | 17.5 | 13.0 | 4.37 | -0.040 | 9.79e-09 | 11 | 0.00108 | 67.30 |
| tt sample 4 | 81.2 | 17.1 | 14.2 | 4.33 | +0.023 | 9.92e-09 | 9 | 0.00074 | 67.35 |
| tt sample 5 | 81.4 | 18.2 | 13.2 | 4.27 | +0.117 | 9.85e-09 | 9 | 0.00071 | 67.62 |

The model's SNDR sits at the noise bench's ceiling (67.8 / 68.7 / 66.9 dB at tt / slow / fast):
the OTA is not chopped yet, and its 1/f noise is 80-82 % of the in-band noise. The rows sndr
and sndr_mismatch (72 dB) are not met; see `signoff/pending`.
At slow the model's eps and SNDR do not describe the transistor resonator: on large steps it
compresses (r held near 0.14 V per side, eps fitted over the clocks after the kick 0.040, in a
scratch run of the step bench, schematic; `signoff/pending`, step_kick), and the model's fit
does not carry that compression.

Bench figures without a row, from the sign-off run of 95e4050 (schematic, the capacitor array
extracted):

| bench figure (no row) | tt | slow | fast |
|---|---|---|---|
| OTA output swing per side where incremental gain falls to 60 dB, V (`ota_swing.swing_v`, through the model's fit) | 0.416 | 0.372 | 0.458 |
| OTA slew current per side, legs on / off, uA (`ota.islew_ua`, `islew_off_ua`) | 40.4 / 4.6 | 38.8 / 4.4 | 40.7 / 4.8 |
| OTA unity-gain frequency, integrating phase, MHz (`ota.ugf_mhz`) | 5.80 | 7.00 | 5.35 |
| OTA input gm, mS (`ota.gm_ms`; plan: >= 0.8) | 0.83 | 1.01 | 0.71 |
| OTA average supply current at the legs' duty, uA (`ota.i_ota_ua`) | 124.0 | 117.9 | 126.2 |
| eps = a + b + 1 at trim code 8 (`trim.eps_08`; design 8e-4; see below) | 3.07e-3 | 7.22e-3 | 3.52e-3 |
| a step per trim code (`trim.da_per_code`; design 2.5e-4) | 3.20e-4 | -2.2e-6 | 3.24e-4 |
| bias currents delivered, uA: ion_ota, iop_ota, ion_q (`startup`) | 5.00, 4.99, 2.00 | 4.97, 4.97, 1.99 | 4.94, 4.93, 1.98 |
| bias own current, uA (`startup.i_bias_ua`) | 10.58 | 9.93 | 11.05 |
| bias off current, nA (`startup.i_off_na`) | 10.7 | 0.36 | 84.6 |
| vcmi, V (`startup.vcmi_v`) | 0.302 | 0.300 | 0.298 |
| in-band input-referred noise, V^2 (`noise.noise_v2`, .noise estimate, no chopper) | 9.87e-9 | 7.21e-9 | 1.28e-8 |
| of it OTA 1/f, V^2 (`noise.n_ota_flicker`) | 8.06e-9 | 5.89e-9 | 1.05e-8 |
| SNDR ceiling at -6 dBFS with the ideal SQNR 73.5 dB, dB (`noise.sndr_ceiling_db`) | 67.7 | 68.7 | 66.9 |
| the same from the white terms alone, dB (`noise.sndr_white_db`) | 71.7 | 72.1 | 71.4 |
| hold-phase recharge error at r = 3.2 FS units (`hold.recharge_err`; limit 1e-3) | 0.084 | 0.123 | 0.065 |
| ramp: sinc3 tracking error over a ramp from -0.5 to +0.5 FS, % FS (`ramp.err_pct`) | 0.108 | no figure (the transient stops at 83.6 us) | 0.263 |
| ramp: supply power, uW (`ramp.power_uw`) | 183.3 | no figure | 207.9 |

Ramp over three mismatch samples at tt in that run: err_pct 0.35 to 1.10 % FS, 170.3 to 178.3
uW. The noise figures are a .noise estimate of the two phase networks (benches/noise.sp), not a
loop simulation. The power-down current at fast was 0.765 uA (limit 1 uA; `signoff sim
signoff/munsdm.toml pd --corner fast` on a8c5d70 with the deck's 1 ns maximum step; per block in
doc/notes/pd-current-split.md); in the sign-off run of 95e4050 its deck stopped at 0.80 us and
gave no figure (`signoff/pending`, pd_current). With the drawn array the trim bench's eps rises
on 9 of its 15 steps at tt and fast and lies far above the model's (3.07e-3 at code 8 at tt
against the model's about 4.7e-4): its cause is open (`signoff/pending`, trim_monotonic); at slow
it lies near 7.2e-3 at every code. The quantizer's
input-referred offset is 0.5 mV at the corners (the bench's 2 mV steps resolve it to 1 mV) and
-4.3 to +10.6 mV over the five mismatch samples (through the model's fit): the loop shapes it as
it does the quantization error, but it is far above the plan's budget (see `signoff/pending`).

Further figures of each block and bench, each with its run (the clock generator's timing, the
reference's settling, scratch runs and the cells they replaced), are in the block figures
document; the cells' ports are in the block interfaces, section Cell ports.

## Model

`rtl/munsdm_model.sv` is a real-number SystemVerilog model of the loop, per clock: charge
conservation with the OTA's finite gain over the capacitors at the virtual ground, settling of
each phase by slew then one pole, the clip of r at the OTA's swing, CMFB settling from power-up,
the comparator's offset, Ch2a and Ch2b alternating with their own coefficients, and Gaussian
input noise per clock sized from the noise bench's in-band estimate (white over 0 to fs/2; the
1/f part is folded in as white of equal in-band power, an estimate). `model/fit.py` takes its
parameters, at the corner and mismatch sample that the sign-off gives, from the capacitor bench
(benches/rescap_c.sp), the OTA bench and its swing sweep (benches/ota.sp, benches/ota_swing.sp),
the quantizer bench (benches/quant.sp) and the noise bench (benches/noise.sp), each run through
the corner's header and netlist. The trim is picked on the model fitted at 27 C and 1.2 V for the
corner's process and sample, and held at the corner's temperature and supply. The model's eps
per code agreed with the trim bench's at tt on the all-schematic circuits of 702d4ea
(eps_code_tt.png): 4.2e-4 against 4.4e-4 at code 8; with the drawn array they disagree (Results,
above).
Against the transistors' ramp at tt (the ramp bench's deck, run by the model command itself),
the sinc3 outputs agree within 0.177 % FS (row model_agree, limit 0.5; sign-off run of a8c5d70;
the transistors' own error against the input 0.165 % FS); 0.153 % FS in the sign-off run of
702d4ea, all schematic.

## Area

Drawn (the blocks' own layouts, `make layout`; bounding boxes from `tools/layout_png.py`):
block 1b, the capacitor array (rescap, with its substrate tap ring and Cs's vss shields), 331.70 x 451.92 um = 0.150 mm^2; block 1a, the OTA,
209.98 x 259.66 um = 0.055 mm^2. Not drawn, estimated from the schematic's capacitors (cap_cmim,
1.5 fF/um^2) and devices: bias (4,200 um^2 of capacitors), summer (1,600), clkgen (800), the
switches and the quantizer, about 0.02 to 0.03 mm^2 with their devices; the sequencer through
the kit's flow has a 115 x 115 um die (0.013 mm^2, flow/config.mk). The macro is expected near
0.23 to 0.26 mm^2 (estimate; the drawn array is larger than the schematic's 47,400 um^2 of
resonator capacitors because of its dummy ring and wiring bands).

## Plots

- `doc/spectrum_tt.png`: output spectrum of the model at tt, -6 dBFS at 5.1171875 kHz, 65536
  clocks, the trimmed code (tools/plot_spectrum.py; model fitted to the schematic).
- `doc/sndr_level_tt.png`: the model's SNDR against input level at tt (tools/plot_sndr_level.py;
  model).
- `doc/eps_code_tt.png`: eps against trim code at tt: the capacitors' own, the model's with its
  fitted gain, and the trim bench's on the schematic (tools/plot_eps_code.py).
- `doc/ramp_tt.png`: the ramp bench at tt, sinc3 of dout against the same filter on the input,
  and their difference (tools/plot_ramp.py, from the ramp run of the committed deck through
  signoff sim, schematic).
- `doc/rescap_layout.png`, `doc/ota_layout.png`: the drawn blocks (tools/layout_png.py, through
  `make -f layout/Makefile png`).

The model plots were made by `make plots` style commands from the model's tt parameters of a
scratch model run (`tools/plot_*.py --params PARAMS --code CODE`); `make plots` remakes them from
the sign-off's own model run.
