* munsdm wake bench: enable to valid, bias and output common mode at valid, integrator reset
*
* From zero: vdd ramps from 0 to its value over 1 us (uic), en rises at 1.5 us; the input holds
* +0.45 FS so that r moves. en falls at 10 us (the resonator holds whatever charge r had), rises
* again at 13 us. Each wake is judged at its valid flag:
*   valid_us      en's rise to valid (the worse of the two wakes)
*   bias_err_pct  largest difference of the three delivered bias currents from their settled
*                 value (mean over the last two clocks of the run), the worse wake
*   cm_err_mv     the OTA output common mode, mean over the clock after valid, against its
*                 mean over the last two clocks, the worse wake
*   r_rst_fs      |r| at the second valid, in FS units of the resonator state (r / (k1 x 0.8 V)),
*                 after a wake with charge left from the run before (integrator reset check)
* The settled currents are also compared with their design values, 5 uA, 5 uA and 2 uA
* (doc/interfaces.md): outside +-25 %, bias_err_pct and valid_us print as 999 (a reference that
* never starts cannot pass). The operating point with the reference's running state forced is
* the startup bench's (one deck cannot run it here: d_cosim loses its ports in a second analysis).
* The bias currents are read by 0 V sources in the bench between bias and core.
.include $ROOT/cells/resonator.spice
.include $ROOT/cells/munsdm.spice
.include $ROOT/benches/seq_cosim.inc
.param fs_v=0.8
Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Vcms vcm_s 0 pwl(0 0 1u {vdd/2})
Rcm vcm_s vcm 20
Vrps vrefp_s 0 pwl(0 0 1u {vdd/2+0.4})
Rrp vrefp_s vrefp 20
Vrns vrefn_s 0 pwl(0 0 1u {vdd/2-0.4})
Rrn vrefn_s vrefn 20
* the reference buffers' decoupling, 20 pF on each (without it ngspice stopped on
* "timestep too small" at vcm, doc/notes/sim-vcm-decoupling.md)
Cdcm vcm 0 20p
Cdrp vrefp 0 20p
Cdrn vrefn 0 20p
Vinp inp_s 0 pwl(0 0 1u {vdd/2+0.225*fs_v})
Vinn inn_s 0 pwl(0 0 1u {vdd/2-0.225*fs_v})
Rinp inp_s inp 100
Rinn inn_s inn 100
Vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 194.3125n 390.625n)
Rclk clk_s clk 200
Ven en_s 0 pwl(0 0 1.5u 0 1.501u {vdd} 10u {vdd} 10.001u 0 13u 0 13.001u {vdd})
Ren en_s en 1k
Rt3 trim3 vdd 1k
Rt2 trim2 vss 1k
Rt1 trim1 vss 1k
Rt0 trim0 vss 1k
XSEQ clk en bias_ok bias_en int_rst valid vdd vss seq_cosim
XBIAS bias_en ion_ota_b iop_ota_b ion_q_b vcmi bias_ok vdd vss bias
VAN ion_ota_b ion_ota 0
VAP iop_ota iop_ota_b 0
VAQ ion_q_b ion_q 0
XCORE inp inn vrefp vrefn vcm clk trim0 trim1 trim2 trim3 bias_en int_rst dout
+ ion_ota iop_ota ion_q vcmi vdd vdd vdd vdd vdd vss munsdm_core
XLD1 dout_h dout vdd vss sg13g2_inv_1
XLD2 valid_h valid vdd vss sg13g2_inv_1
* reltol 1e-3 (ngspice's default) in this whole-modulator deck: the configuration's 1e-4
* doubles its run time (doc/notes/sim-xspice-breakpoints.md). rshunt and gmin of 1e-10 S: without
* them the deck stopped on "timestep too small" at the OTA legs' edges
* (doc/notes/sim-vcm-decoupling.md); they leak 0.1 nA per node, nothing that the loop sees, and
* only add to the power-down current.
.option reltol=1e-3 rshunt=1e10 gmin=1e-10
* Maximum step 1 ns, as in the ramp and step decks (doc/notes/sim-internal-edges.md): with 10 ns
* this deck stopped on "timestep too small" once clkgen and the OTA legs were reworked.
.tran 10n 24.5u 0 1n uic
.control
set num_threads=1
save v(valid) v(en) v(xcore.rp) v(xcore.rn) i(van) i(vap) i(vaq)
run
let ian = i(van)
let iap = i(vap)
let iaq = i(vaq)
let cm = (v(xcore.rp) + v(xcore.rn))/2
let rd = v(xcore.rp) - v(xcore.rn)
* settled values: the last two clocks
meas tran ian_s avg ian from=23.2u to=23.98u
meas tran iap_s avg iap from=23.2u to=23.98u
meas tran iaq_s avg iaq from=23.2u to=23.98u
meas tran cm_s avg cm from=23.2u to=23.98u
meas tran tv1 when v(valid)=0.5 rise=1
meas tran tv2 when v(valid)=0.5 rise=2
let valid_us = max(tv1 - 1.5u, tv2 - 13u)*1e6
let tv1e = tv1 + 390.625n
let tv2e = tv2 + 390.625n
meas tran ian_1 find ian at=$&tv1
meas tran iap_1 find iap at=$&tv1
meas tran iaq_1 find iaq at=$&tv1
meas tran ian_2 find ian at=$&tv2
meas tran iap_2 find iap at=$&tv2
meas tran iaq_2 find iaq at=$&tv2
meas tran cm_1 avg cm from=$&tv1 to=$&tv1e
meas tran cm_2 avg cm from=$&tv2 to=$&tv2e
meas tran r_2 find rd at=$&tv2
let e1 = max(abs(ian_1/ian_s - 1), max(abs(iap_1/iap_s - 1), abs(iaq_1/iaq_s - 1)))
let e2 = max(abs(ian_2/ian_s - 1), max(abs(iap_2/iap_s - 1), abs(iaq_2/iaq_s - 1)))
let bias_err_pct = 100*max(e1, e2)
let cm_err_mv = 1000*max(abs(cm_1 - cm_s), abs(cm_2 - cm_s))
let r_rst_fs = abs(r_2)/(0.24*0.8)
* design values: outside +-25 % the reference has not started as designed
let dn = abs(ian_s/5u - 1)
let dp = abs(iap_s/5u - 1)
let dq = abs(iaq_s/2u - 1)
let dmax = max(dn, max(dp, dq))
let ian_ua = ian_s*1e6
let iap_ua = iap_s*1e6
let iaq_ua = iaq_s*1e6
echo "i_ota_n_ua = $&ian_ua"
echo "i_ota_p_ua = $&iap_ua"
echo "i_q_ua = $&iaq_ua"
if dmax > 0.25
  echo "wake: a settled bias current is outside +-25 % of its design value: the reference did not start as designed"
  let bias_err_pct = 999
  let valid_us = 999
end
echo "valid_us = $&valid_us"
echo "bias_err_pct = $&bias_err_pct"
echo "cm_err_mv = $&cm_err_mv"
echo "r_rst_fs = $&r_rst_fs"
.endc
.end
