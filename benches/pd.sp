* munsdm power-down bench: supply current with en low and the clock stopped
*
* The whole macro: the analog top and the sequencer as its synthesised kit gates (build/rtl/
* munsdm_seq_gates.spice from `make rtl`), all on the one supply vdd whose current is the figure.
* en rises at 0.2 us; en falls in a half-period of the clock, and the clock stops in that same
* half-period (a kit mux holds it): run 1 with clk high (en falls at 5.15 us, clock held high
* from 5.09 us), run 2 with clk low (en falls at 5.35 us, clock held low from 5.28 us). No clock
* edge follows en's fall, so only en itself can power the macro down. i_ua is the larger of the
* two mean currents from 25 to 30 us (a transient, not an operating point), from the one source
* Vdd that feeds the whole macro.
* The split per block: the macro (munsdm_analog, cells/munsdm.spice) is written out here as its
* two instances, the reference XBIAS and the loop XCORE (munsdm_core, whose blocks take their
* supplies on ports of their own), and the sequencer's gates are XSEQ. Each block's supply
* comes from vdd through a 0 V source of its own (VABIAS ... VASEQ), so the blocks' currents
* are the currents into their own supply pins and add up to i(Vdd) exactly (Vdd also feeds
* trim3's 1 kOhm tie, which carries only a gate's leakage). For the run that sets i_ua the deck
* prints each block's mean over the same 25-30 us as i_<block>_ua, and their sum as
* i_blocks_ua. A block's figure holds what its own devices draw from vdd, also where that
* current leaves through another block (for instance into a node that the next block holds).
* rshunt and gmin (below) draw 0.1 nA per volt on each node from whichever source holds it,
* most from vdd: they are part of every figure here, not of the circuit.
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
XSEQ clk en bias_ok bias_en int_rst valid vdd_seq vss munsdm_seq_gates
* the macro, as munsdm_analog wires it, each block on its own supply ammeter
XBIAS bias_en ion_ota iop_ota ion_q vcmi bias_ok vdd_bias vss bias
XCORE inp inn vrefp vrefn vcm clk trim0 trim1 trim2 trim3 bias_en int_rst dout
+ ion_ota iop_ota ion_q vcmi vdd_clk vdd_ota vdd_sw vdd_sum vdd_q vss munsdm_core
VABIAS vdd vdd_bias 0
VACLK vdd vdd_clk 0
VAOTA vdd vdd_ota 0
VASW vdd vdd_sw 0
VASUM vdd vdd_sum 0
VAQ vdd vdd_q 0
VASEQ vdd vdd_seq 0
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
* through (doc/notes/pd-deck-stops.md). With the OTA's CMFB Cc at 0.5 pF it stopped again (4.70 us,
* trouble at vcm; with a 2 ns maximum step at 5.15 us, at en's fall); with a 1 ns maximum step, as
* the ramp deck's, it runs through (about 25 min on one thread at fast).
.tran 10n 30u 0 1n
.control
set num_threads=1
save i(vdd) v(clk) v(en) i(vabias) i(vaclk) i(vaota) i(vasw) i(vasum) i(vaq) i(vaseq)
run
* a run counts only if its transient reached 30 us: a stopped run prints no figure
let e1 = time[length(time)-1]
set e1v = "$&e1"
let i1 = 0
let c1 = 0
meas tran i1 avg i(vdd) from=25u to=30u
meas tran c1 find v(clk) at=20u
* each block's supply current over the same window, carried like i1
let b1bias = 0
meas tran b1bias avg i(vabias) from=25u to=30u
let hbias = b1bias*1e6
set hbiasv = "$&hbias"
let b1clkgen = 0
meas tran b1clkgen avg i(vaclk) from=25u to=30u
let hclkgen = b1clkgen*1e6
set hclkgenv = "$&hclkgen"
let b1ota = 0
meas tran b1ota avg i(vaota) from=25u to=30u
let hota = b1ota*1e6
set hotav = "$&hota"
let b1resswitch = 0
meas tran b1resswitch avg i(vasw) from=25u to=30u
let hresswitch = b1resswitch*1e6
set hresswitchv = "$&hresswitch"
let b1summer = 0
meas tran b1summer avg i(vasum) from=25u to=30u
let hsummer = b1summer*1e6
set hsummerv = "$&hsummer"
let b1quantizer = 0
meas tran b1quantizer avg i(vaq) from=25u to=30u
let hquantizer = b1quantizer*1e6
set hquantizerv = "$&hquantizer"
let b1seq = 0
meas tran b1seq avg i(vaseq) from=25u to=30u
let hseq = b1seq*1e6
set hseqv = "$&hseq"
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
let b2bias = 0
meas tran b2bias avg i(vabias) from=25u to=30u
let b2clkgen = 0
meas tran b2clkgen avg i(vaclk) from=25u to=30u
let b2ota = 0
meas tran b2ota avg i(vaota) from=25u to=30u
let b2resswitch = 0
meas tran b2resswitch avg i(vasw) from=25u to=30u
let b2summer = 0
meas tran b2summer avg i(vasum) from=25u to=30u
let b2quantizer = 0
meas tran b2quantizer avg i(vaq) from=25u to=30u
let b2seq = 0
meas tran b2seq avg i(vaseq) from=25u to=30u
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
* the split of the run that sets i_ua (the clock held high if its current is the larger)
  if i_high_ua ge i_low_ua
    let i_bias_ua = $hbiasv
    let i_clkgen_ua = $hclkgenv
    let i_ota_ua = $hotav
    let i_resswitch_ua = $hresswitchv
    let i_summer_ua = $hsummerv
    let i_quantizer_ua = $hquantizerv
    let i_seq_ua = $hseqv
  else
    let i_bias_ua = b2bias*1e6
    let i_clkgen_ua = b2clkgen*1e6
    let i_ota_ua = b2ota*1e6
    let i_resswitch_ua = b2resswitch*1e6
    let i_summer_ua = b2summer*1e6
    let i_quantizer_ua = b2quantizer*1e6
    let i_seq_ua = b2seq*1e6
  end
  let i_blocks_ua = i_bias_ua + i_clkgen_ua + i_ota_ua + i_resswitch_ua + i_summer_ua + i_quantizer_ua + i_seq_ua
  echo "i_bias_ua = $&i_bias_ua"
  echo "i_clkgen_ua = $&i_clkgen_ua"
  echo "i_ota_ua = $&i_ota_ua"
  echo "i_resswitch_ua = $&i_resswitch_ua"
  echo "i_summer_ua = $&i_summer_ua"
  echo "i_quantizer_ua = $&i_quantizer_ua"
  echo "i_seq_ua = $&i_seq_ua"
  echo "i_blocks_ua = $&i_blocks_ua"
else
  echo "pd: a transient stopped before 30 us (clk high: $&e1 s, clk low: $&e2 s): no figure"
end
.endc
.end
