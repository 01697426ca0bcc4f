# munsdm

munsdm is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator hard macro on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C) for the
voice input of a microcontroller: 20 kHz band, 2.56 MHz clock, OSR 64. Its loop filter is a
single-amplifier resonator: one OTA carries z^-1 / (1 + a z^-1 + z^-2), with a a little above
-2 and a 4-bit capacitor trim on a. The input is fed forward into a passive switched-capacitor
summer ahead of the quantizer (STF = 1), so the OTA sees only shaped quantization noise.

**Status: first cut on transistors (schematic).** Every analog block exists as a hand-written
SPICE subcircuit and the whole modulator runs in ngspice with its sequencer in Icarus. The
model, the logic bench, the flow, the layout and the planted faults are not built yet; they
and every unmet figure are listed in `signoff/pending`.

## Block diagram

```
            +-------------------------------------------------------------+
 inp,inn ---+--> Cs -->( VG )--[ OTA + CI, Ch1, Ch2a/b ]-- r --> summer --+--> quantizer --> dout
            |            ^       single-amplifier resonator      ^         |     |
            |            |          (trim[3:0] on a)             |         |     | y
            +------------|---------------------------------------|-- x ---+     |
                         +---- DAC: Cs to vrefp / vrefn by y <---|---------------+
                                                                 v = x + 2 r[n] - r[n-1]
 clk --> clkgen (ph1, ph2, delayed, ping-pong X/Y, latch, leg) --> every switch
 en  --> sequencer (bias_en, int_rst, valid) ; bias (currents, vcmi, bias_ok)
```

| block | file | what |
|---|---|---|
| 1a | `cells/ota.spice` | folded-cascode OTA, PMOS inputs, switched-capacitor CMFB, output legs gated at the start of each phase |
| 1b | `cells/rescap.spice` | Cs = 2 pF, CI = Ch1 = Ch2a = Ch2b = 8.3 pF, trim through a series divider |
| 1c | `cells/resswitch.spice` | the resonator's switches, bootstrapped input switches, DAC, integrator reset |
| 2 | `cells/summer.spice` | passive summer Cx : Cc : Cd = 70 : 583 : 292 fF |
| 3 | `cells/quantizer.spice` | two-stage preamp, regenerative latch, RS latch, DAC-select gates |
| 4 | `cells/bias.spice` | corner-flat reference (PTAT plus CTAT on one rppd), start-up, power-down, vcmi, bias_ok |
| 5 | `cells/clkgen.spice` | non-overlapping phases from the bench clock |
| 6 | `rtl/munsdm_seq.sv` | sequencer: bias_en, int_rst, valid |
| - | `cells/resonator.spice`, `cells/munsdm.spice` | parents, wiring only |

Nets between blocks: `doc/interfaces.md`. Plan review: `doc/design_review.rst`. Design
failures met on the way: `doc/notes/`.

## Results

RESULTS_TABLE

## Use

Two commands, on a machine with the EDA image (ngspice 45, Icarus, Yosys, the IHP SG13G2 kit
in `$PDK_ROOT`, and `signoff`):

- `make` builds the sequencer and runs the main job: the whole modulator on transistors at
  typical under the ramp (`signoff sim signoff/munsdm.toml ramp --corner tt`), printing its
  figures.
- `make test` runs the measurement code's tests (`pytest`) and the whole sign-off
  (`signoff run signoff/munsdm.toml`).

`make bench B=NAME C=CORNER` runs one bench at one corner while designing. `.ci/run` installs
what the checks use and calls `make test`, then prints `signoff/pending`.

## Sign-off

The project needs the tool `signoff`, which judges the benches' figures against the
specification's locked rows (`signoff/munsdm.limits.toml`, an unchanged copy of the locked
file, included by `signoff/munsdm.toml`). Its last line is the verdict: **only SIGNOFF PASS is
signed off.** SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`, which `.ci/run` prints; it is not a sign-off.
