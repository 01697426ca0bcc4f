hold: hold-phase recharge of Ch1, Ch2 and the summer's caps at r = 3.2 FS units (design review C4)
* The OTA (cell ota) in its hold network, on transistors: its bias from the bias cell, its
* clock phases from clkgen, every switch a kit sg13_lv device sized as in the resonator's switch
* cell, every capacitor cap_cmim.
*   CI (8.3 pF, drawn as in cells/rescap.spice) from each output to the opposite input, alone
*   in feedback (no switch touches the virtual grounds in this network).
*   Ch1 (CI + 15.6 fF) and ping-pong Ch2a, Ch2b (8.3 pF) per side, switched as in
*   cells/resswitch.spice: in ph1 (ph1x, ph1y) the left plate on r through the 30 um + 40 um
*   gate on ph1d (ph1dx, ph1dy), the right plate on vcmi through the 10 um NMOS on ph1 (ph1x,
*   ph1y); Ch2a on the opposite side's r (crossed), as in the resonator. In ph2 the left plate
*   returns to vcm (ph2d, ph2dx, ph2dy) and the right plate goes to vcmi through the 10 um NMOS
*   on ph2 (ph2x, ph2y): vcmi stands in for the virtual ground that the loop puts there, so
*   that no charge reaches CI and r stays held from clock to clock, as at the peak of the
*   resonator's slow swing (there r[n+1] - r[n] is a small part of r).
*   The summer (cell summer) on r: its Cc and Cd halves take r in ph1 as in the loop; x = 0
*   (xp = xn = vcm through 100 Ohm); 15 fF on each summing node for the quantizer's preamp
*   (its linear equivalent, as in the step bench).
*   Wire loads as estimated in the resonator's switch cell: 60 fF on each output, 30 fF on each
*   virtual ground. Left out: the trim's Ct (37 fF, 0.2 % of the 17.3 pF that each output
*   charges in ph1).
* Drive: the bench clock (2.56 MHz, 1 ns edges) through 200 Ohm into clkgen, en through 1 kOhm
* to bias and to clkgen (see the sources); vcm a bench reference through 20 Ohm with 20 pF.
* The state r: CI's charge is defined for the operating point by a 10 MOhm resistor across each
* CI (from the output to the inverting input) in series with a bench level shift of
* (vcm - 0.30 V) +- r/2, a unity VCVS from vcm plus a DC source: the op, with the bias cell live
* and the OTA quiescent (clkgen off: every switch open, legs off), puts r/2 + vcm - 0.30 V
* across CI on the p side and -r/2 + vcm - 0.30 V on the n side. Nothing else sets the virtual
* grounds' DC, so that charge is the live state: once clkgen runs, the OTA holds r = rp - rn at
* about the defined value. (With the bias cell off in the op, the input pair's gate
* capacitance, about a fifth of CI, took its share of the virtual ground's charge at another
* tail voltage once the OTA woke: r came out at 3.52 FS units at slow.) The resistor carries
* no current while CI holds its charge (its time constant with CI is 83 us, against the 9.6 us
* run; with 1 GOhm the op missed r by 18 %, the 10 GOhm node shunts weighing on it).
* r = 3.2 FS units: one FS unit of r is k1 x 0.8 V, k1 = Cs/CI = 2 pF / 8.3 pF, so
* r = 3.2 x 0.2410 x 0.8 V = 0.6169 V differential, +-0.3084 V per side about vcm.
*
* Figures (only once the transient has reached its end, from clocks 12 to 23):
*   r_fs          the held r at the last clock's rise, in FS units of r
*   err_ch1, err_ch2, err_cc, err_cd   each capacitor's worst |q/r_ref - 1|:
*                 q the differential voltage across the capacitor where its signal-side phase
*                 (ph1d, ph1dx, ph1dy) falls through 0.9 vdd. The virtual-ground-side switch
*                 (ph1, ph1x, ph1y) has opened 2 to 4 ns before, so the right plate floats and
*                 that voltage is the charge that the capacitor took, per C. For Ch2 the
*                 crossed sides give -r. For Cc (its top plate on the floating summing node)
*                 q is the differential voltage of its driven plate, tcp - tcn, where ph1 falls
*                 through vdd/2: the quantizer strobes there (latch = NOR(x2, ph1)), and Cc's
*                 charge serves only that decision (ph2 resets it). Read at ph1d's fall instead,
*                 it took a few mV that r moves by after the strobe. r_ref is the
*                 mean of r = rp - rn at the bench clock's rise before and after that ph1
*                 (in late ph2, where nothing loads the outputs but CI and their wires).
*   recharge_err  the worst of the four: the design requires at most 1e-3
*   r_drift       the largest change of r_ref from one clock to the next, as a fraction of r
*   vocm_err_mv   output common mode less vcm at the last clock's rise
* A measure that fails, a run that stops short, or a state that is off 3.2 FS units by more
* than 5 % prints no figure.
* Figures (signoff sim, schematic, tt / slow / fast): recharge_err 0.0779 / 0.124 / 0.0595
* (err_ch1 0.0777 / 0.124 / 0.0593, err_ch2 0.0779 / 0.124 / 0.0595, err_cc 0.0704 / 0.110 /
* 0.0534, err_cd 0.0760 / 0.121 / 0.0583), r_fs 3.211 / 3.210 / 3.211; about 3 min a corner on
* one thread. The outputs are short of r at ph1's end: the legs, on for the first ~120 ns of
* ph1, cannot deliver the 5.3 pC per side that Ch1, Ch2 and the summer take from vcm to r
* (40 uA x 120 ns = 4.8 pC), and after them the rising side sources only the top sources'
* 5 uA (design review C4).

.param T=390.625n tr=1n tc0=200n ncl=24 rhalf=0.30843
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcms vcm_s 0 {vdd/2}
Rcm vcm_s vcm 20
Cdcm vcm 0 20p
* en: the bias cell's high from the start (its live state from the nodeset below, so that the
* OTA is in its quiescent state when the op defines CI's charge); clkgen's low for the op (every
* phase, latch and leg low, every complement high, its X/Y select in its reset state) and high
* from 50 ns
Venb enb_s 0 {vdd}
Renb enb_s en_b 1k
Vens en_s 0 pwl(0 0 50n 0 {50n+tr} {vdd})
Renc en_s en_c 1k
Vclk clk_s 0 pulse(0 {vdd} {tc0} {tr} {tr} {T/2-tr} {T})
Rclk clk_s clk 200
* x = 0 into the summer
Vxs xs 0 {vdd/2}
Rxp xs xp 100
Rxn xs xn 100

XBIAS en_b ion_ota iop_ota ion_q vcmi bias_ok vdd vss bias
* the quantizer's ion_q diode (4/0.13 um, as in cells/quantizer.spice) and bias_ok's gate
XMQB ion_q ion_q vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XOKL ok_b bias_ok vdd vss sg13g2_inv_1

XCLK clk en_c ph1 ph1_b ph2 ph2_b ph1d ph1d_b ph2d ph2d_b
+ ph1x ph1x_b ph1dx ph1dx_b ph2x ph2x_b ph2dx ph2dx_b
+ ph1y ph1y_b ph1dy ph1dy_b ph2y ph2y_b ph2dy ph2dy_b latch leg leg_b vdd vss clkgen
XCLT latch vss cap_cmim w=5.7u l=5.7u

* the OTA as in the resonator: vip = vgn, vin = vgp, vop = rp, von = rn
XOTA vgn vgp rp rn rp rn vcm ion_ota iop_ota ph1 ph1_b ph2 ph2_b leg leg_b vdd vss ota
* CI, 8.3 pF (74.36 um square, as in the resonator's capacitor cell)
XCIP vgp rp cap_cmim w=74.36u l=74.36u
XCIN vgn rn cap_cmim w=74.36u l=74.36u
Cwrp rp vss 60f
Cwrn rn vss 60f
Cwvgp vgp vss 30f
Cwvgn vgn vss 30f
* bench-only DC definition of CI's charge (the state r), see the header
Rdp rp dp 10meg
Edp dp sp0 vcm 0 1
Vdp sp0 vgp {rhalf-0.30}
Rdn rn dn 10meg
Edn dn sn0 vcm 0 1
Vdn sn0 vgn {-rhalf-0.30}
* bench-only DC definition of the CMFB's control node (held only by capacitors), as in the ota
* bench: 10 MOhm from each output to a battery of (vcm - vbn) on vctl, the switched-capacitor
* CMFB's own steady state vctl - vbn = vocm - vcm; no current flows once the CMFB has settled
Rbp rp bp 10meg
Ebp bp xota.vctl vcm ion_ota 1
Rbn rn bn 10meg
Ebn bn xota.vctl vcm ion_ota 1
* the live state of the bias cell's two loops, for the operating point
.nodeset v(xbias.nn)=0.2 v(xbias.cb)=0.25 v(xbias.pp)={vdd-0.45} v(xbias.cp)={vdd-0.45} v(xbias.ca)=0.5

* ---- Ch1 (a path): samples r on ph1d / ph1, back to vcm / vcmi in ph2d / ph2
XC1P c1r_p c1l_p cap_cmim w=74.36u l=74.50u
XC1N c1r_n c1l_n cap_cmim w=74.36u l=74.50u
XM1SP1 rp ph1d c1l_p vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM1SP2 rp ph1d_b c1l_p vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM1SP3 c1r_p ph1 vcmi vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1DP1 c1l_p ph2d vcm vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM1DP2 c1l_p ph2d_b vcm vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM1DP3 c1r_p ph2 vcmi vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1SN1 rn ph1d c1l_n vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM1SN2 rn ph1d_b c1l_n vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM1SN3 c1r_n ph1 vcmi vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1DN1 c1l_n ph2d vcm vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM1DN2 c1l_n ph2d_b vcm vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM1DN3 c1r_n ph2 vcmi vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---- Ch2a (half X): the opposite side's r on ph1dx / ph1x; vcm / vcmi on ph2dx / ph2x
XC2AP c2ar_p c2al_p cap_cmim w=74.36u l=74.36u
XC2AN c2ar_n c2al_n cap_cmim w=74.36u l=74.36u
XM2ASP1 rn ph1dx c2al_p vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM2ASP2 rn ph1dx_b c2al_p vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM2ASP3 c2ar_p ph1x vcmi vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2ADP1 c2al_p ph2dx vcm vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM2ADP2 c2al_p ph2dx_b vcm vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM2ADP3 c2ar_p ph2x vcmi vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2ASN1 rp ph1dx c2al_n vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM2ASN2 rp ph1dx_b c2al_n vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM2ASN3 c2ar_n ph1x vcmi vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2ADN1 c2al_n ph2dx vcm vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM2ADN2 c2al_n ph2dx_b vcm vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM2ADN3 c2ar_n ph2x vcmi vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---- Ch2b (half Y): as Ch2a on the y phases
XC2BP c2br_p c2bl_p cap_cmim w=74.36u l=74.36u
XC2BN c2br_n c2bl_n cap_cmim w=74.36u l=74.36u
XM2BSP1 rn ph1dy c2bl_p vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM2BSP2 rn ph1dy_b c2bl_p vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM2BSP3 c2br_p ph1y vcmi vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2BDP1 c2bl_p ph2dy vcm vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM2BDP2 c2bl_p ph2dy_b vcm vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM2BDP3 c2br_p ph2y vcmi vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2BSN1 rp ph1dy c2bl_n vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM2BSN2 rp ph1dy_b c2bl_n vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM2BSN3 c2br_n ph1y vcmi vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2BDN1 c2bl_n ph2dy vcm vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM2BDN2 c2bl_n ph2dy_b vcm vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM2BDN3 c2br_n ph2y vcmi vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---- the summer on r, x = 0; its summing nodes carry the preamp's 15 fF
XSUM xp xn rp rn sp sn vcm ph1d ph1d_b ph1x ph1x_b ph1dx ph1dx_b ph1y ph1y_b ph1dy ph1dy_b
+ ph2 ph2_b vdd vss summer
XCQP sp vss cap_cmim w=3.1u l=3.1u
XCQN sn vss cap_cmim w=3.1u l=3.1u

* as in the loop decks: rshunt and gmin of 1e-10 S (0.1 nA per node at 1 V), and a 1 ns maximum
* step so that the edges made inside clkgen fall within a few steps (design note "Transients
* stopped at edges that ngspice does not see coming")
.option rshunt=1e10 gmin=1e-10
.tran 10n {tc0+ncl*T+20n} 0 1n

.control
set num_threads=1
save v(vdd) v(ph1) v(ph1d) v(ph1dx) v(ph1dy) v(rp) v(rn)
+ v(c1l_p) v(c1r_p) v(c1l_n) v(c1r_n) v(c2al_p) v(c2ar_p) v(c2al_n) v(c2ar_n)
+ v(c2bl_p) v(c2br_p) v(c2bl_n) v(c2br_n)
+ v(xsum.tcp) v(xsum.tcn) v(xsum.axp) v(xsum.bxp) v(xsum.axn) v(xsum.bxn)
+ v(xsum.ayp) v(xsum.byp) v(xsum.ayn) v(xsum.byn)
run
let tstop = 200n + 24 * 390.625n + 20n
let tlast = time[length(time) - 1]
let vddv = vecmax(v(vdd))
let th = 0.9 * vddv
let vh = 0.5 * vddv
let kfs = (2 / 8.3) * 0.8
let rnom = 3.2 * kfs
let nbad = 0
let emax = 0 * vector(4)
let drift = 0
let nmeas = 0
* the differential voltage across each sampling capacitor (Ch2 crossed: -r)
let q_ch1 = v(c1l_p) - v(c1r_p) - v(c1l_n) + v(c1r_n)
let q_ch2a = v(c2ar_p) - v(c2al_p) - v(c2ar_n) + v(c2al_n)
let q_ch2b = v(c2br_p) - v(c2bl_p) - v(c2br_n) + v(c2bl_n)
let q_cc = v(xsum.tcp) - v(xsum.tcn)
let q_cdx = v(xsum.axp) - v(xsum.bxp) - v(xsum.axn) + v(xsum.bxn)
let q_cdy = v(xsum.ayp) - v(xsum.byp) - v(xsum.ayn) + v(xsum.byn)
let rr_v = v(rp) - v(rn)
if tlast lt tstop - 1n
  echo "transient stopped at $&tlast s before its end: no figure"
  let nbad = 1
end
let rref = vector(25)
if nbad eq 0
  * r_ref at each bench clock rise n = 11 .. 24 (r in late ph2)
  let n = 11
  while n le 24
    let tn = 200n + n * 390.625n - 0.5n
    let ra = -99
    meas tran ra find rr_v at=$&tn
    if ra eq -99
      let nbad = nbad + 1
    end
    let rref[n] = ra
    if n gt 11
      let dr = abs(rref[n] - rref[n-1]) / rnom
      if dr gt drift
        let drift = dr
      end
    end
    let n = n + 1
  end
end
* samples, clock by clock (n = 12 .. 23, from the bench clock's rise t_n): the first fall of
* ph1d through 0.9 vdd after t_n (Ch1) and of ph1 through vdd/2 (Cc, the strobe), and the
* first fall of ph1dx or ph1dy, whichever is high 100 ns into that ph1 (Ch2a and Cd X, or
* Ch2b and Cd Y)
if nbad eq 0
  let n = 12
  while n le 23
    let tn = 200n + n * 390.625n
    let tm = tn + 100n
    let rr = (rref[n] + rref[n+1]) / 2
    let tf = -1
    let ts = -1
    meas tran tf when v(ph1d)=$&th fall=1 from=$&tn
    meas tran ts when v(ph1)=$&vh fall=1 from=$&tn
    let q1 = -99
    let q2 = -99
    if (tf gt 0) and (ts gt 0)
      meas tran q1 find q_ch1 at=$&tf
      meas tran q2 find q_cc at=$&ts
    end
    let vx = -99
    let vy = -99
    meas tran vx find v(ph1dx) at=$&tm
    meas tran vy find v(ph1dy) at=$&tm
    let tg = -1
    let q3 = -99
    let q4 = -99
    if (vx gt th) and (vy lt 0.1 * vddv)
      meas tran tg when v(ph1dx)=$&th fall=1 from=$&tn
      if tg gt 0
        meas tran q3 find q_ch2a at=$&tg
        meas tran q4 find q_cdx at=$&tg
      end
    end
    if (vy gt th) and (vx lt 0.1 * vddv)
      meas tran tg when v(ph1dy)=$&th fall=1 from=$&tn
      if tg gt 0
        meas tran q3 find q_ch2b at=$&tg
        meas tran q4 find q_cdy at=$&tg
      end
    end
    if (q1 eq -99) or (q2 eq -99) or (q3 eq -99) or (q4 eq -99)
      echo "clock $&n: a sample is missing"
      let nbad = nbad + 1
    else
      let e1 = abs(q1 / rr - 1)
      let e2 = abs(q3 / rr - 1)
      let e3 = abs(q2 / rr - 1)
      let e4 = abs(q4 / rr - 1)
      let hx = vx gt th
      echo "clock $&n (X half $&hx): r_ref $&rr V; Ch1 $&q1 V err $&e1; Ch2 $&q3 V err $&e2; Cc $&q2 V err $&e3; Cd $&q4 V err $&e4"
      let emax[0] = (e1 + emax[0] + abs(e1 - emax[0])) / 2
      let emax[1] = (e2 + emax[1] + abs(e2 - emax[1])) / 2
      let emax[2] = (e3 + emax[2] + abs(e3 - emax[2])) / 2
      let emax[3] = (e4 + emax[3] + abs(e4 - emax[3])) / 2
      let nmeas = nmeas + 1
    end
    let n = n + 1
  end
end
if nbad eq 0
  * one sample of each capacitor in each of clocks 12 .. 23
  if nmeas ne 12
    echo "expected 12 clocks of samples, found $&nmeas: no figure"
    let nbad = 1
  end
end
if nbad eq 0
  let rfs = rref[24] / kfs
  if abs(rfs / 3.2 - 1) gt 0.05
    echo "held r is $&rfs FS units, not 3.2: no figure"
    let nbad = 1
  end
end
if nbad eq 0
  let tl = 200n + 24 * 390.625n - 0.5n
  let cpa = -99
  let cna = -99
  meas tran cpa find v(rp) at=$&tl
  meas tran cna find v(rn) at=$&tl
  if (cpa eq -99) or (cna eq -99)
    let nbad = 1
  end
end
if nbad eq 0
  let vocm = 1e3 * ((cpa + cna) / 2 - vddv / 2)
  let e_ch1 = emax[0]
  let e_ch2 = emax[1]
  let e_cc = emax[2]
  let e_cd = emax[3]
  let rec = vecmax(emax)
  echo "r_fs = $&rfs"
  echo "err_ch1 = $&e_ch1"
  echo "err_ch2 = $&e_ch2"
  echo "err_cc = $&e_cc"
  echo "err_cd = $&e_cd"
  echo "recharge_err = $&rec"
  echo "r_drift = $&drift"
  echo "vocm_err_mv = $&vocm"
end
.endc
.end
