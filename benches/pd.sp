* munsdm power-down bench: supply current with en low and the clock stopped
*
* The whole macro: the analog top and the sequencer as its synthesised kit gates (build/rtl/
* munsdm_seq_gates.spice from `make rtl`), all on the one supply vdd whose current is the figure.
* en rises at 0.2 us; en falls in a half-period of the clock, and the clock stops in that same
* half-period (a kit mux holds it): run 1 with clk high (en falls at 5.15 us, clock held high
* from 5.20 us), run 2 with clk low (en falls at 5.35 us, clock held low from 5.40 us). No clock
* edge follows en's fall, so only en itself can power the macro down. i_ua is the larger of the
* two mean currents from 25 to 30 us (a transient, not an operating point).
.include $ROOT/cells/resonator.spice
.include $ROOT/cells/munsdm.spice
.include $ROOT/build/rtl/munsdm_seq_gates.spice
.param fs_v=0.8 toff=5.15u tstop=5.20u hold=1
Vdd vdd 0 {vdd}
Vss vss 0 0
* bench-side supply of the clock source's gates (not the macro's current)
Vddb vddb 0 {vdd}
Vcms vcm_s 0 {vdd/2}
Rcm vcm_s vcm 20
Vrps vrefp_s 0 {vdd/2+0.4}
Rrp vrefp_s vrefp 20
Vrns vrefn_s 0 {vdd/2-0.4}
Rrn vrefn_s vrefn 20
* the reference buffers' decoupling, 20 pF on each (without it ngspice stopped on
* "timestep too small" at vcm, doc/notes/sim-vcm-decoupling.md)
Cdcm vcm 0 20p
Cdrp vrefp 0 20p
Cdrn vrefn 0 20p
Vinp inp_s 0 {vdd/2+0.1*fs_v}
Vinn inn_s 0 {vdd/2-0.1*fs_v}
Rinp inp_s inp 100
Rinn inn_s inn 100
* clock: a 2.56 MHz pulse through a kit mux that selects the held level from tstop on
Vclkp clk_p 0 pulse(0 {vdd} 10n 1n 1n 194.3125n 390.625n)
Vhold clk_h 0 {hold*vdd}
Vsel sel 0 pwl(0 0 {tstop} 0 {tstop+1n} {vdd})
XCM clk_m clk_p clk_h sel vddb vss sg13g2_mux2_1
Rclk clk_m clk 200
Ven en_s 0 pwl(0 0 0.2u 0 0.201u {vdd} {toff} {vdd} {toff+1n} 0)
Ren en_s en 1k
Rt3 trim3 vdd 1k
Rt2 trim2 vss 1k
Rt1 trim1 vss 1k
Rt0 trim0 vss 1k
XSEQ clk en bias_ok bias_en int_rst valid vdd vss munsdm_seq_gates
XDUT inp inn vrefp vrefn vcm clk trim0 trim1 trim2 trim3 bias_en int_rst bias_ok dout vdd vss munsdm_analog
XLD1 dout_h dout vddb vss sg13g2_inv_1
XLD2 valid_h valid vddb vss sg13g2_inv_1
* reltol 1e-3 (ngspice's default) in this whole-modulator deck: the configuration's 1e-4
* doubles its run time (doc/notes/sim-xspice-breakpoints.md). rshunt and gmin of 1e-10 S: without
* them the deck stopped on "timestep too small" at the OTA legs' edges
* (doc/notes/sim-vcm-decoupling.md); they leak 0.1 nA per node, nothing that the loop sees, and
* only add to the power-down current.
.option reltol=1e-3 rshunt=1e10 gmin=1e-10
* The 1 ns maximum step of the ramp deck is not used here: at fast this deck stopped at the
* same instant (1.5728 us, 0.3 ns after a bench clock edge) with and without it.
.tran 10n 30u
.control
set num_threads=1
save i(vdd) v(clk) v(en)
run
* a run counts only if its transient reached 30 us: a stopped run prints no figure
let e1 = time[length(time)-1]
set e1v = "$&e1"
let i1 = 0
let c1 = 0
meas tran i1 avg i(vdd) from=25u to=30u
meas tran c1 find v(clk) at=20u
* the first run's measures leave with its plot: carry them in variables
let ih = -i1*1e6
set ihv = "$&ih"
set c1v = "$&c1"
alterparam toff=5.35u
alterparam tstop=5.40u
alterparam hold=0
reset
run
let e2 = time[length(time)-1]
let i2 = 0
let c2 = 0
meas tran i2 avg i(vdd) from=25u to=30u
meas tran c2 find v(clk) at=20u
let e1 = $e1v
let i_high_ua = $ihv
let c1 = $c1v
let i_low_ua = -i2*1e6
if (e1 ge 29.99e-6) & (e2 ge 29.99e-6)
  let i_ua = max(i_high_ua, i_low_ua)
  echo "i_high_ua = $&i_high_ua"
  echo "i_low_ua = $&i_low_ua"
  echo "clk_held_high_v = $&c1"
  echo "clk_held_low_v = $&c2"
  echo "i_ua = $&i_ua"
else
  echo "pd: a transient stopped before 30 us (clk high: $&e1 s, clk low: $&e2 s): no figure"
end
.endc
.end
