* munsdm power-down bench: supply current with en low and the clock stopped
*
* The whole macro: the analog top and the sequencer as its synthesised kit gates (build/rtl/
* munsdm_seq_gates.spice from `make rtl`), all on the one supply vdd whose current is the figure.
* en rises at 0.2 us; en falls in a half-period of the clock, and the clock stops in that same
* half-period (a kit mux holds it): run 1 with clk high (en falls at 5.15 us, clock held high
* from 5.09 us), run 2 with clk low (en falls at 5.35 us, clock held low from 5.28 us). No clock
* edge follows en's fall, so only en itself can power the macro down. i_ua is the larger of the
* two mean currents from 25 to 30 us (a transient, not an operating point).
.include $ROOT/cells/resonator.spice
.include $ROOT/cells/munsdm.spice
.include $ROOT/build/rtl/munsdm_seq_gates.spice
.param fs_v=0.8 toff=5.15u hold=1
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
* clock: 2.56 MHz with 1 ns edges from the bench source itself, 14 cycles, then held: the
* fall that ends the 14th high half (5.283 us) goes to hold x vdd, so with hold = 1 the clock
* stays high from that half on and with hold = 0 it stays low from the next (no rise at
* 5.479 us); through 200 Ohm
Vclks clk_s 0 pwl(0 0 10.0000n 0 11.0000n {vdd} 205.3125n {vdd} 206.3125n 0 400.6250n 0 
+ 401.6250n {vdd} 595.9375n {vdd} 596.9375n 0 791.2500n 0 792.2500n {vdd} 986.5625n {vdd} 
+ 987.5625n 0 1181.8750n 0 1182.8750n {vdd} 1377.1875n {vdd} 1378.1875n 0 1572.5000n 0 
+ 1573.5000n {vdd} 1767.8125n {vdd} 1768.8125n 0 1963.1250n 0 1964.1250n {vdd} 2158.4375n {vdd} 
+ 2159.4375n 0 2353.7500n 0 2354.7500n {vdd} 2549.0625n {vdd} 2550.0625n 0 2744.3750n 0 
+ 2745.3750n {vdd} 2939.6875n {vdd} 2940.6875n 0 3135.0000n 0 3136.0000n {vdd} 3330.3125n {vdd} 
+ 3331.3125n 0 3525.6250n 0 3526.6250n {vdd} 3720.9375n {vdd} 3721.9375n 0 3916.2500n 0 
+ 3917.2500n {vdd} 4111.5625n {vdd} 4112.5625n 0 4306.8750n 0 4307.8750n {vdd} 4502.1875n {vdd} 
+ 4503.1875n 0 4697.5000n 0 4698.5000n {vdd} 4892.8125n {vdd} 4893.8125n 0 5088.1250n 0 
+ 5089.1250n {vdd} 5283.4375n {vdd} 5284.4375n {hold*vdd} 30u {hold*vdd})
Rclk clk_s clk 200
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
.option klu reltol=1e-3 rshunt=1e10 gmin=1e-10
* KLU, as in the ramp deck. This deck stopped on "timestep too small" (trouble at vcm) with the
* sparse solver and with KLU while its clock came through a kit mux, and with the sparse solver
* with the clock made by the source itself; this clock with KLU is the combination that ran
* through (doc/notes/pd-deck-stops.md).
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
