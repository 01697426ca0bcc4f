startup: bias reference start-up from supply ramps of 1 us to 1 ms and from en with the supply up, settled currents against a live-state operating point, vcmi under the switched plates
* The bias cell alone, loaded by stand-ins of its consumers:
*   ion_ota -> diode-connected NMOS (the OTA's current input), ion_q -> diode-connected NMOS
*   (the quantizer's), iop_ota <- diode-connected PMOS (the OTA's), vcmi -> 0.2 pF of wiring
*   and the resonator's switched plates: 38 pF of kit cap_cmim (Cs, Ch1, one Ch2 and the trim
*   node, both sides) that kit transmission gates put on vcmi in ph1 and on a 0.35 V node (the
*   OTA's virtual ground, its common mode 50 mV off vcmi) in ph2, as in the modulator.
* 1. op with the live state forced by .nodeset: the design value of each delivered current.
* 2. tran from zero (uic): vdd ramps 0 -> vdd in 1 us; en comes from a kit inverter whose input
*    sits at vss (so en follows the supply). The start-up window (to 8.9 us) has the plates
*    parked off vcmi. From 9 us the load switches for 16 clocks (2.56 MHz, bench pulses gated
*    by kit gates). At 16 us the inverter's input is driven high through 1 kOhm, en falls, and
*    the supply current with en low is read from 19 to 21 us (both switches open, as clkgen
*    leaves them with en low).
* 3. the wake as the macro sees it: a second bias cell (XB2, its own supply and consumer
*    stand-ins) whose supply is up from the start while en is low; the operating point (not
*    uic) puts it in its off state, and en rises at 1 us (a kit inverter's output, its input
*    falling through 1 kOhm with a 1 ns edge), so the reference must start from en alone. A
*    supply ramp starts the loops by itself through the devices' capacitances (a copy of the
*    cell without its kick devices started from the ramp at every corner), so the ramp alone
*    cannot show that the start-up works; this case can.
* 4. slow supply ramps with en high throughout: three more bias cells (XB10, XB100, XB1000), each
*    on its own supply that ramps from 0 to vdd in 10 us, 100 us and 1 ms, with en from a kit
*    inverter on that supply whose input sits at vss (en follows the supply, as in case 2) and
*    the same consumer stand-ins. A fast ramp starts the loops through the devices' capacitances
*    before the start-up acts; a slow one leaves the start-up alone to bring the reference to its
*    design point. tran from zero (uic) to 7.9 us after the slowest ramp ends.
* Figures:
*   settle_us   the worst of settle_ramp_us, settle_en_us and the three of case 4; 999 if any
*               case fails
*   settle_ramp_us  case 2: from vdd at its final value (1 us) until every delivered current
*               stays within 1 % of its settled value (mean over 8.5..8.9 us); 999 if any settled
*               current is more than 25 % from its design value, or the design point itself is
*               not live: each delivered current within 25 % of the cell's interface values
*               (ion_ota and iop_ota 5 uA, ion_q 2 uA; a reference that runs at several times
*               its current, as one whose start-up never lets go, is no working reference)
*   settle_en_us    case 3: the same from en's rise (1 us), settled value the mean over
*               8.5..8.9 us, the same design values and the same 25 % live check; 999 also if
*               that transient stops before its end
*   settle_ramp10_us, settle_ramp100_us, settle_ramp1000_us   case 4: as settle_ramp_us, from
*               the end of the 10 us, 100 us and 1 ms ramp, settled value the mean over 7.5..7.9 us
*               after it, the same design values and the same 25 % live check; 999 also if that
*               transient stops before its end
*   i_ota_n_ua, i_ota_p_ua, i_q_ua   settled delivered currents
*   vcmi_v, bias_ok_v                at 8.9 us
*   i_bias_ua   the cell's own current: its vdd current less the currents it sources
*   i_off_na    the cell's vdd current with en low (transient, 19..21 us)
*   vcmi_err_mv largest |vcmi - vcmi settled| 50 ns after each switching event (ph1's rise, the
*               plates join vcmi; ph2's rise, they leave) over the last 4 clocks; vcmi settled
*               is vcmi at 8.9 us, before the load switches

Vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
* the cell's supply pin through an ammeter
Vib vdd vddb 0

* en from a kit inverter: input at vss through 1 kOhm until 16 us, then high with 1 ns edges
Venc enc 0 dc 0 pwl(0 0 16u 0 16.001u {vdd})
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
* vcmi wiring (estimated)
Cwv vcmi 0 0.2p
* switched load: both sides' resonator plates (2 x 18.8 pF of cap_cmim) on node pl
XCL1 pl 0 cap_cmim w=112u l=112u
XCL2 pl 0 cap_cmim w=112u l=112u
* the virtual ground stand-in: 0.35 V through 200 Ohm (charges 38 pF within ph2 by 5 tau)
Vvg vgs 0 dc 0.35
Rvg vgs vg 200
* phases: ph2 from 9 us, ph1 half a clock later; 185 ns wide with 1 ns edges, about 4 ns gaps;
* run gates both off before 9 us and after 16 clocks (falls in the gap after the 16th ph1).
* Vph2 and Vrun have dc = vdd so that the op (step 1) sees ph2 closed and the plates defined at
* 0.35 V (with both gates open the floating plates stopped the op at the slow corner).
* 17 pulses each (the 8th pulse value): the gates stop them after 16 clocks, and no edge is left
* to cut the long transient of case 4 into short steps
Vph1 ph1s 0 dc 0 pulse(0 {vdd} 9.1953125u 1n 1n 185n 390.625n 17)
Vph2 ph2s 0 dc {vdd} pulse(0 {vdd} 9u 1n 1n 185n 390.625n 17)
Vrun runs 0 dc {vdd} pwl(0 0 8.95u 0 8.951u {vdd} 15.246u {vdd} 15.247u 0)
Rph1 ph1s ph1i 1k
Rph2 ph2s ph2i 1k
Rrun runs runi 1k
XG1 ph1b ph1i runi vdd 0 sg13g2_nand2_1
XG1I ph1 ph1b vdd 0 sg13g2_inv_1
XG2 ph2b ph2i runi vdd 0 sg13g2_nand2_1
XG2I ph2 ph2b vdd 0 sg13g2_inv_1
* transmission gates, 10 um / 0.13 um each device: ~0.1 kOhm at 0.3 V, so the plates share their
* charge with vcmi within a few ns (harsher than the modulator's switches)
XT1N vcmi ph1 pl 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XT1P vcmi ph1b pl vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XT2N vg ph2 pl 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XT2P vg ph2b pl vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* bias_ok into a kit gate
XOK okb bias_ok vdd 0 sg13g2_inv_1

* ---- case 3: supply up, en rises at 1 us ----
Vsup2 vdd2 0 dc {vdd}
Vib2 vdd2 vddb2 0
Venc2 enc2 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.001u 0)
Renc2 enc2 enin2 1k
XIEN2 en2 enin2 vdd2 0 sg13g2_inv_1
XB2 en2 ion2 iop2 ionq2 vcmi2 bias_ok2 vddb2 0 bias
Vion2 ion2 m1 0
XLM1 m1 m1 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Viop2 q1 iop2 0
XLQ1 q1 q1 vdd2 vdd2 sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vionq2 ionq2 m2 0
XLM2 m2 m2 0 0 sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwv2 vcmi2 0 0.2p
XOK2 okb2 bias_ok2 vdd2 0 sg13g2_inv_1

* ---- case 4: supply ramps of 10 us, 100 us and 1 ms, en high throughout ----
* dc 0: the cells are unpowered in the op of case 1 and 3; case 4's transient starts from zero
Vsup10 vdd10 0 dc 0 pwl(0 0 10u {vdd})
XIEN10 en10 enin10 vdd10 0 sg13g2_inv_1
Renc10 enin10 0 1k
XB10 en10 ion10 iop10 ionq10 vcmi10 bias_ok10 vdd10 0 bias
Vion_r10 ion10 k10 0
XLK10 k10 k10 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Viop_r10 j10 iop10 0
XLJ10 j10 j10 vdd10 vdd10 sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vionq_r10 ionq10 h10 0
XLH10 h10 h10 0 0 sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwv10 vcmi10 0 0.2p
XOK10 okb10 bias_ok10 vdd10 0 sg13g2_inv_1

Vsup100 vdd100 0 dc 0 pwl(0 0 100u {vdd})
XIEN100 en100 enin100 vdd100 0 sg13g2_inv_1
Renc100 enin100 0 1k
XB100 en100 ion100 iop100 ionq100 vcmi100 bias_ok100 vdd100 0 bias
Vion_r100 ion100 k100 0
XLK100 k100 k100 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Viop_r100 j100 iop100 0
XLJ100 j100 j100 vdd100 vdd100 sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vionq_r100 ionq100 h100 0
XLH100 h100 h100 0 0 sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwv100 vcmi100 0 0.2p
XOK100 okb100 bias_ok100 vdd100 0 sg13g2_inv_1

Vsup1000 vdd1000 0 dc 0 pwl(0 0 1000u {vdd})
XIEN1000 en1000 enin1000 vdd1000 0 sg13g2_inv_1
Renc1000 enin1000 0 1k
XB1000 en1000 ion1000 iop1000 ionq1000 vcmi1000 bias_ok1000 vdd1000 0 bias
Vion_r1000 ion1000 k1000 0
XLK1000 k1000 k1000 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Viop_r1000 j1000 iop1000 0
XLJ1000 j1000 j1000 vdd1000 vdd1000 sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vionq_r1000 ionq1000 h1000 0
XLH1000 h1000 h1000 0 0 sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cwv1000 vcmi1000 0 0.2p
XOK1000 okb1000 bias_ok1000 vdd1000 0 sg13g2_inv_1

* live state of the two loops, for the op only (tran uses uic)
.nodeset v(xb.nn)=0.2 v(xb.cb)=0.25 v(xb.pp)={vdd-0.45} v(xb.cp)={vdd-0.45} v(xb.ca)=0.5

.control
set num_threads=1
* settling times of cases 2 and 3; 999 (failed) unless a case shows a live, settled reference
let settle_a = 999
let settle_b = 999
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
tran 2n 21u 0 5n uic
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
meas tran ioff avg i(vib) from=19u to=21u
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
  * live check: each settled current within 25 % of its design value, and the design point
  * within 25 % of the interface values
  let dn = $dnv
  let dp = $dpv
  let dq = $dqv
  let live = (abs(dn / 5u - 1) le 0.25) * (abs(dp / 5u - 1) le 0.25) * (abs(dq / 2u - 1) le 0.25)
  let near = (abs(fn / dn - 1) le 0.25) * (abs(fp / dp - 1) le 0.25) * (abs(fq / dq - 1) le 0.25)
  if live * near
    let settle_a = settle
  else
    echo "ramp case: reference not live or settled off its design point: printed as failed"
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
  echo "ramp case: a delivered current is zero or its measure failed: printed as failed"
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
* ---- switched load: vcmi 50 ns after each ph1 and ph2 rise of clocks 12..15 ----
if vc gt 0.1
  let emax = -1
  let nok = 0
  let k = 12
  while k le 15
    let t1 = 9.1953125e-6 + k * 390.625e-9 + 51e-9
    let t2 = 9e-6 + k * 390.625e-9 + 51e-9
    let va = -1
    let vb = -1
    meas tran va find v(vcmi) at=$&t1
    meas tran vb find v(vcmi) at=$&t2
    if va gt -1
      let ea = abs(va - vc)
      let nok = nok + 1
      if ea gt emax
        let emax = ea
      end
    end
    if vb gt -1
      let eb = abs(vb - vc)
      let nok = nok + 1
      if eb gt emax
        let emax = eb
      end
    end
    let k = k + 1
  end
  let isw = -1
  meas tran isw avg i(vib) from=13.9375u to=15.50u
  if nok eq 8
    let emv = emax * 1e3
    echo "vcmi_err_mv = $&emv"
  else
    echo "a vcmi measure failed: vcmi_err_mv not printed"
  end
  if isw gt -1
    let iswu = (isw - fn - fq) * 1e6
    echo "own current while the load switches (clocks 12..15): $&iswu uA"
  end
end
* ---- 3. start-up from en with the supply up (XB2): op with en low, then en rises at 1 us ----
tran 2n 9u 0 5n
let tend = time[length(time) - 1]
if tend ge 8.999u
  let gn = -1
  let gp = -1
  let gq = -1
  meas tran gn avg i(vion2) from=8.5u to=8.9u
  meas tran gp avg i(viop2) from=8.5u to=8.9u
  meas tran gq avg i(vionq2) from=8.5u to=8.9u
  if (gn gt 0) * (gp gt 0) * (gq gt 0)
    let outn = abs(i(vion2) / gn - 1) gt 0.01
    let outp = abs(i(viop2) / gp - 1) gt 0.01
    let outq = abs(i(vionq2) / gq - 1) gt 0.01
    let win = time lt 8.9u
    let bad = ((outn + outp + outq) gt 0) * win
    let tlast = vecmax(bad * time)
    let settle = (tlast - 1u) * 1e6
    if settle lt 0
      let settle = 0
    end
    let dn = $dnv
    let dp = $dpv
    let dq = $dqv
    let live = (abs(dn / 5u - 1) le 0.25) * (abs(dp / 5u - 1) le 0.25) * (abs(dq / 2u - 1) le 0.25)
    let near = (abs(gn / dn - 1) le 0.25) * (abs(gp / dp - 1) le 0.25) * (abs(gq / dq - 1) le 0.25)
    let gn_ = gn * 1e6
    let gp_ = gp * 1e6
    let gq_ = gq * 1e6
    echo "en case: settled ion_ota $&gn_ uA, iop_ota $&gp_ uA, ion_q $&gq_ uA"
    if live * near
      let settle_b = settle
    else
      echo "en case: reference not live or settled off its design point: printed as failed"
    end
  else
    echo "en case: a delivered current is zero or its measure failed: printed as failed"
  end
else
  echo "en case: the transient stopped at $&tend s, before its end: printed as failed"
end
* ---- 4. slow supply ramps from zero with en high (XB10, XB100, XB1000) ----
* only the delivered currents of case 4 are kept (the whole circuit over 1 ms would take GB)
save vion_r10#branch viop_r10#branch vionq_r10#branch vion_r100#branch viop_r100#branch
save vionq_r100#branch vion_r1000#branch viop_r1000#branch vionq_r1000#branch
* maximum step 200 ns: the settling window holds at least two points, and the 1 ms ramp takes
* some 5000 steps
tran 10n 1007.9u 0 200n uic
* (in this transient's plot: a vector made before it would not be found here)
let settle_r10 = 999
let settle_r100 = 999
let settle_r1000 = 999
let tend = time[length(time) - 1]
if tend ge 1007.899u
  let dn = $dnv
  let dp = $dpv
  let dq = $dqv
  let live = (abs(dn / 5u - 1) le 0.25) * (abs(dp / 5u - 1) le 0.25) * (abs(dq / 2u - 1) le 0.25)
  foreach tr 10 100 1000
    * the ramp ends at t0; settled value: mean over t0 + 7.5 .. 7.9 us
    let t0 = $tr * 1e-6
    let ta = t0 + 7.5e-6
    let tb = t0 + 7.9e-6
    let hn = -1
    let hp = -1
    let hq = -1
    meas tran hn avg i(vion_r$tr) from=$&ta to=$&tb
    meas tran hp avg i(viop_r$tr) from=$&ta to=$&tb
    meas tran hq avg i(vionq_r$tr) from=$&ta to=$&tb
    if (hn gt 0) * (hp gt 0) * (hq gt 0)
      let outn = abs(i(vion_r$tr) / hn - 1) gt 0.01
      let outp = abs(i(viop_r$tr) / hp - 1) gt 0.01
      let outq = abs(i(vionq_r$tr) / hq - 1) gt 0.01
      let win = time lt tb
      let bad = ((outn + outp + outq) gt 0) * win
      let tlast = vecmax(bad * time)
      let settle = (tlast - t0) * 1e6
      if settle lt 0
        let settle = 0
      end
      let near = (abs(hn / dn - 1) le 0.25) * (abs(hp / dp - 1) le 0.25) * (abs(hq / dq - 1) le 0.25)
      let hn_ = hn * 1e6
      let hp_ = hp * 1e6
      let hq_ = hq * 1e6
      echo "ramp $tr us case: settled ion_ota $&hn_ uA, iop_ota $&hp_ uA, ion_q $&hq_ uA"
      if live * near
        let settle_r$tr = settle
      else
        echo "ramp $tr us case: reference not live or settled off its design point: printed as failed"
      end
    else
      echo "ramp $tr us case: a delivered current is zero or its measure failed: printed as failed"
    end
  end
else
  echo "slow ramp cases: the transient stopped at $&tend s, before its end: printed as failed"
end
let settle_w = settle_a
if settle_b gt settle_w
  let settle_w = settle_b
end
if settle_r10 gt settle_w
  let settle_w = settle_r10
end
if settle_r100 gt settle_w
  let settle_w = settle_r100
end
if settle_r1000 gt settle_w
  let settle_w = settle_r1000
end
echo "settle_ramp_us = $&settle_a"
echo "settle_en_us = $&settle_b"
echo "settle_ramp10_us = $&settle_r10"
echo "settle_ramp100_us = $&settle_r100"
echo "settle_ramp1000_us = $&settle_r1000"
echo "settle_us = $&settle_w"
.endc
.end
