startup: bias reference start-up from a supply ramp, settled currents against a live-state operating point
* The bias cell alone, loaded by stand-ins of its consumers:
*   ion_ota -> diode-connected NMOS (the OTA's current input), ion_q -> diode-connected NMOS
*   (the quantizer's), iop_ota <- diode-connected PMOS (the OTA's), vcmi -> 38 pF of kit
*   cap_cmim (both sides' resonator plates, as in ph1) and 0.2 pF of wiring.
* 1. op with the live state forced by .nodeset: the design value of each delivered current.
* 2. tran from zero (uic): vdd ramps 0 -> vdd in 1 us; en comes from a kit inverter whose input
*    sits at vss (so en follows the supply); at 9 us the inverter's input is driven high through
*    1 kOhm, en falls, and the supply current with en low is read from 12 to 14 us.
* Figures:
*   settle_us   from vdd at its final value (1 us) until every delivered current stays within
*               1 % of its settled value (mean over 8.5..8.9 us); 999 if any settled current is
*               more than 25 % from its design value, or the design point itself is not live
*   i_ota_n_ua, i_ota_p_ua, i_q_ua   settled delivered currents
*   vcmi_v, bias_ok_v                at 8.9 us
*   i_bias_ua   the cell's own current: its vdd current less the currents it sources
*   i_off_na    the cell's vdd current with en low (transient, 12..14 us)

Vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
* the cell's supply pin through an ammeter
Vib vdd vddb 0

* en from a kit inverter: input at vss through 1 kOhm until 9 us, then high with 1 ns edges
Venc enc 0 dc 0 pwl(0 0 9u 0 9.001u {vdd})
Renc enc enin 1k
XIEN en enin vdd 0 sg13g2_inv_1

XB en ion_ota iop_ota ion_q vcmi bias_ok vddb 0 bias

* consumer stand-ins, each sized as its consumer's current input (node mid-range at tt)
Vion ion_ota n1 0
XLN1 n1 n1 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Viop p1 iop_ota 0
XLP1 p1 p1 vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vionq ion_q n2 0
XLN2 n2 n2 0 0 sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* vcmi: both sides' resonator plates (2 x 19 pF) and wiring
XCL1 vcmi 0 cap_cmim w=112u l=112u
XCL2 vcmi 0 cap_cmim w=112u l=112u
Cwv vcmi 0 0.2p
* bias_ok into a kit gate
XOK okb bias_ok vdd 0 sg13g2_inv_1

* live state of the two loops, for the op only (tran uses uic)
.nodeset v(xb.nn)=0.2 v(xb.cb)=0.25 v(xb.pp)={vdd-0.45} v(xb.cp)={vdd-0.45} v(xb.ca)=0.5

.control
set num_threads=1
* ---- 1. design point with the live state forced ----
op
let dn = i(vion)
let dp = i(viop)
let dq = i(vionq)
echo "design point (op, nodeset): ion_ota $&dn A, iop_ota $&dp A, ion_q $&dq A"
* carry the design values into the transient's plot as variables
set dnv = "$&dn"
set dpv = "$&dp"
set dqv = "$&dq"
* ---- 2. start-up from zero ----
tran 2n 14u 0 10n uic
let fn = -1
let fp = -1
let fq = -1
let vc = -1
let vok = -1
let ib = -1
let ioff = -1
meas tran fn avg i(vion) from=8.5u to=8.9u
meas tran fp avg i(viop) from=8.5u to=8.9u
meas tran fq avg i(vionq) from=8.5u to=8.9u
meas tran vc find v(vcmi) at=8.9u
meas tran vok find v(bias_ok) at=8.9u
meas tran ib avg i(vib) from=8.5u to=8.9u
meas tran ioff avg i(vib) from=12u to=14u
* settling: last time before 8.9 us at which any delivered current is outside +-1 %
let ok = (fn gt 0) * (fp gt 0) * (fq gt 0)
if ok
  let outn = abs(i(vion) / fn - 1) gt 0.01
  let outp = abs(i(viop) / fp - 1) gt 0.01
  let outq = abs(i(vionq) / fq - 1) gt 0.01
  let win = time lt 8.9u
  let bad = ((outn + outp + outq) gt 0) * win
  let tlast = vecmax(bad * time)
  let settle = (tlast - 1u) * 1e6
  if settle lt 0
    let settle = 0
  end
  * live check: each settled current within 25 % of its design value, design point live
  let dn = $dnv
  let dp = $dpv
  let dq = $dqv
  let live = (dn gt 2.5u) * (dp gt 2.5u) * (dq gt 1u)
  let near = (abs(fn / dn - 1) le 0.25) * (abs(fp / dp - 1) le 0.25) * (abs(fq / dq - 1) le 0.25)
  if live * near
    echo "settle_us = $&settle"
  else
    echo "reference not live or settled off its design point: printed as failed"
    echo "settle_us = 999"
  end
  let in_ = fn * 1e6
  let ip_ = fp * 1e6
  let iq_ = fq * 1e6
  echo "i_ota_n_ua = $&in_"
  echo "i_ota_p_ua = $&ip_"
  echo "i_q_ua = $&iq_"
  let own = (ib - fn - fq) * 1e6
  echo "i_bias_ua = $&own"
else
  echo "a delivered current is zero or its measure failed: printed as failed"
  echo "settle_us = 999"
end
if vc gt -1
  echo "vcmi_v = $&vc"
end
if vok gt -1
  echo "bias_ok_v = $&vok"
end
if ioff gt -1
  let ioffn = ioff * 1e9
  echo "i_off_na = $&ioffn"
end
.endc
.end
