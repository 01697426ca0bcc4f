* munsdm ramp bench: the whole modulator on transistors under a 256-cycle differential ramp
*
* Schedule (T = 390.625 ns): from zero (uic), the supply, the references and the input ramp up
* over the first 0.5 us, en rises at 1 us; valid is due by 6 us (wake row: 5 us after en);
* the input holds -0.5 FS (from 0.5 us), ramps to +0.5 FS from 44 us over
* 256 clocks (100 us) and holds +0.5 FS for 48 clocks. measure/ramp.py (post) reads dout at each
* rising clk, the input at each falling clk (the end of ph1, when the input is sampled), and
* compares sinc3 of length 32 on both; it fails unless valid rose at least 96 clocks before the
* ramp. Trim code 8 (mid-range, untrimmed). Power: supply current of vdd only, averaged over
* the ramp (references, clock source and input source are the bench's).
.include $ROOT/cells/resonator.spice
.include $ROOT/cells/munsdm.spice
.include $ROOT/benches/seq_cosim.inc
.param fs_v=0.8 t_ramp=44u t_end=144u
* The run starts from zero with the supply ramping (uic), as the wake deck does: the operating
* point at t = 0 with en low (every switch open, the plates held only by leakage) did not
* converge for mismatch sample 3 by any of ngspice's methods (gmin and source stepping).
Vdd vdd 0 pwl(0 0 0.5u {vdd})
Vss vss 0 0
* bench references: ideal sources behind 20 Ohm (a reference buffer's output)
Vcms vcm_s 0 pwl(0 0 0.5u {vdd/2})
Rcm vcm_s vcm 20
Vrps vrefp_s 0 pwl(0 0 0.5u {vdd/2+0.4})
Rrp vrefp_s vrefp 20
Vrns vrefn_s 0 pwl(0 0 0.5u {vdd/2-0.4})
Rrn vrefn_s vrefn 20
* the reference buffers' decoupling, 20 pF on each (without it ngspice stopped on
* "timestep too small" at vcm, doc/notes/sim-vcm-decoupling.md)
Cdcm vcm 0 20p
Cdrp vrefp 0 20p
Cdrn vrefn 0 20p
* input: differential ramp around vcm through 100 Ohm per side (a driver's output)
Vinp inp_s 0 pwl(0 0 0.5u {vdd/2-0.25*fs_v} {t_ramp} {vdd/2-0.25*fs_v} {t_end} {vdd/2+0.25*fs_v} 200u {vdd/2+0.25*fs_v})
Vinn inn_s 0 pwl(0 0 0.5u {vdd/2+0.25*fs_v} {t_ramp} {vdd/2+0.25*fs_v} {t_end} {vdd/2-0.25*fs_v} 200u {vdd/2-0.25*fs_v})
Rinp inp_s inp 100
Rinn inn_s inn 100
* clock: 2.56 MHz, 1 ns edges, through 200 Ohm
Vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 194.3125n 390.625n)
Rclk clk_s clk 200
* enable at 1 us, through 1 kOhm
Ven en_s 0 pwl(0 0 1u 0 1.001u {vdd})
Ren en_s en 1k
* trim code 8 (1000), through 1 kOhm
Rt3 trim3 vdd 1k
Rt2 trim2 vss 1k
Rt1 trim1 vss 1k
Rt0 trim0 vss 1k
XSEQ clk en bias_ok bias_en int_rst valid vdd vss seq_cosim
XDUT inp inn vrefp vrefn vcm clk trim0 trim1 trim2 trim3 bias_en int_rst bias_ok dout vdd vss munsdm_analog
* dout and valid each load a kit inverter (the host's input)
XLD1 dout_h dout vdd vss sg13g2_inv_1
XLD2 valid_h valid vdd vss sg13g2_inv_1
* reltol 1e-3 (ngspice's default) in this whole-modulator deck: the configuration's 1e-4
* doubles its run time (doc/notes/sim-xspice-breakpoints.md). rshunt and gmin of 1e-10 S: without
* them the deck stopped on "timestep too small" at the OTA legs' edges
* (doc/notes/sim-vcm-decoupling.md); they leak 0.1 nA per node, nothing that the loop sees, and
* only add to the power-down current. KLU, ngspice's other sparse solver, for the same equations,
* for its shorter run time (doc/blocks.md, section ramp bench).
.option klu reltol=1e-3 rshunt=1e10 gmin=1e-10
* Maximum step 1 ns: the phases' edges are made inside clkgen (RC timers and the non-overlap
* delays), so ngspice sets no breakpoint at them; with a larger step one Newton solve spanned
* the legs' edge at the end of their window and diverged on the kit's PSP devices, which stopped
* the run on "timestep too small" (doc/notes/sim-internal-edges.md). A smaller step only adds
* time points.
.tran 10n 163u 0 1n uic
.control
set num_threads=1
set wr_singlescale
save v(dout) v(clk) v(inp) v(inn) v(valid) v(vdd) i(vdd)
shell touch t_start.txt
run
shell touch t_end.txt
wrdata ramp.dat v(dout) v(clk) v(inp) v(inn) v(valid)
* the power counts only if the transient reached its end: a stopped run prints no figure
let t_last = time[length(time)-1]
if t_last ge 162.99e-6
  let pwr = -i(vdd)*v(vdd)
  meas tran p_avg avg pwr from=44u to=144u
  let power_uw = p_avg*1e6
  echo "power_uw = $&power_uw"
else
  echo "ramp: the transient stopped at $&t_last s, before 163 us: no power figure"
end
.endc
.end
