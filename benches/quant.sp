quant: summer and quantizer together, one loop's worth of known x and r (schematic)
* Figures:
*   sum_err_pct  largest error of the summer's v against x + 2 r[n] - r[n-1], in % of the
*                expected value, over 12 cycles with both signs of each term; v is scaled
*                by one least-squares gain (only the sign of v is used, so a common
*                attenuation is not an error; every ratio is), the gain itself is held to
*                +-20 % of the nominal 0.8 V x Cx / (Cx + Cc + Cd) = 59.26 mV per FS unit
*                (a dead feedforward path fails it: doc/blocks.md, section quant bench)
*   decide_ns    latch strobe (50 %) to dp or dn (50 %), v = +-1 mV nominal at the preamp
*                input, each after a decision of the other sign; the worse of the two.
*                It includes the wait for ph2d, which rises 6 ns after the strobe here.
*   i_q_ua       the quantizer's average supply current (its own vdd pin)
*   offset_mv    magnitude of the quantizer's input-referred offset (its sign is printed
*                on the info line), from a slow ramp of v at the preamp input, up then down
*                (+-30 mV over 30 cycles each way, 2 mV a cycle, wide enough for the offset of
*                a mismatch sample): the mean of the two
*                switching points, each the midpoint of the two strobes around a flip
*
* Clock phases as the clkgen's interface gives them (doc/interfaces.md), pulse sources with
* 0.5 ns edges through 1 kOhm, T = 390.625 ns, cycle n starting at n T:
*   ph2 and latch fall at 0 (the clock generator ends latch at clk's rise), ph2d at 3 ns,
*   ph1 and ph1d rise at 6 ns;
*   ph1 falls at T/2 = 195.3125 ns (the strobe: latch rises at the same moment),
*   ph1d 3 ns later, ph2 and ph2d rise 6 ns after ph1 (gaps of 3 ns, the fast corner's);
*   ph1x and ph1dx on even cycles, ph1y and ph1dy on odd ones. The run starts in ph2
*   (the summing nodes reset), with the latch low, so the operating point has no
*   floating summing node and no regenerating latch.
* x and r change in ph2 (20 ns after the strobe, 10 ns ramps) through 1 kOhm:
*   xp, xn = vcm +- 0.4 V x (FS units); rp, rn = vcm +- 0.096 V x r (k1 = 0.24).
* Cycles 0-1: zero (the Cd halves fill). Cycles 2-13: the summer's sequence
*   r = -1 -1 -1 -1 1 -2 1.5 1.5 3 0.5 -1.5 -2,  x = .5 .25 .25 -.25 -.5 .5 .5 -.5 .25 .25 -.25 .25
*   expected v = x + 2 r[n] - r[n-1] = -1.5 -.75 -.75 -1.25 2.5 -4.5 5.5 1 4.75 -1.75 -3.75 -2.25
* Cycles 14-18 (r = 0): x = -0.5, -0.5, +1/59.26 (v = +1 mV before the preamp input's
*   parasitic, which only lowers it), +0.5, -1/59.26.
* Cycles 19-79: x ramps from -30 mV to +30 mV of v (cycle 49) and back (cycle 79).
* Loads: dp, dp_b, dn, dn_b 0.2 pF each (the DAC switches' gates); dout one kit inverter.
* Bias: ion_q = 2 uA from vdd (the bias block's current), outside the quantizer's supply.

* the Cd plates that are off the summing nodes float between off gates at t = 0; at the
* slow corner their leakage alone does not fix an operating point: 1 TOhm to ground on
* every node does (time constant 0.3 s on 0.3 pF, nothing over a 31 us run)
.option rshunt=1e12

* ---- supplies and references ----
Vdd vdd 0 {vdd}
* the quantizer's own supply pin, so that its current is measured alone
Vddq vddq 0 {vdd}
Vcm vcmr 0 {vdd/2}
Rcm vcmr vcm 100
Iq vdd ion_q 2u

* ---- clock phases: pulse sources through 1 kOhm ----
Vph1d ph1d_s 0 PULSE(0 {vdd} 6n 0.5n 0.5n 191.8125n 390.625n)
Vph1db ph1db_s 0 PULSE({vdd} 0 6n 0.5n 0.5n 191.8125n 390.625n)
Vph1x ph1x_s 0 PULSE(0 {vdd} 6n 0.5n 0.5n 188.8125n 781.25n)
Vph1xb ph1xb_s 0 PULSE({vdd} 0 6n 0.5n 0.5n 188.8125n 781.25n)
Vph1y ph1y_s 0 PULSE(0 {vdd} 396.625n 0.5n 0.5n 188.8125n 781.25n)
Vph1yb ph1yb_s 0 PULSE({vdd} 0 396.625n 0.5n 0.5n 188.8125n 781.25n)
Vph1dx ph1dx_s 0 PULSE(0 {vdd} 6n 0.5n 0.5n 191.8125n 781.25n)
Vph1dxb ph1dxb_s 0 PULSE({vdd} 0 6n 0.5n 0.5n 191.8125n 781.25n)
Vph1dy ph1dy_s 0 PULSE(0 {vdd} 396.625n 0.5n 0.5n 191.8125n 781.25n)
Vph1dyb ph1dyb_s 0 PULSE({vdd} 0 396.625n 0.5n 0.5n 191.8125n 781.25n)
Vph2 ph2_s 0 PULSE({vdd} 0 0 0.5n 0.5n 200.8125n 390.625n)
Vph2b ph2b_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 200.8125n 390.625n)
Vph2d ph2d_s 0 PULSE({vdd} 0 3n 0.5n 0.5n 197.8125n 390.625n)
Vlat latch_s 0 PULSE(0 {vdd} 195.3125n 0.5n 0.5n 194.8125n 390.625n)
Rph1d ph1d_s ph1d 1k
Rph1db ph1db_s ph1d_b 1k
Rph1x ph1x_s ph1x 1k
Rph1xb ph1xb_s ph1x_b 1k
Rph1y ph1y_s ph1y 1k
Rph1yb ph1yb_s ph1y_b 1k
Rph1dx ph1dx_s ph1dx 1k
Rph1dxb ph1dxb_s ph1dx_b 1k
Rph1dy ph1dy_s ph1dy 1k
Rph1dyb ph1dyb_s ph1dy_b 1k
Rph2 ph2_s ph2 1k
Rph2b ph2b_s ph2_b 1k
Rph2d ph2d_s ph2d 1k
Rlat latch_s latch 1k

* ---- x and r: vcm plus PWL differences, through 1 kOhm ----
Vxp xp_s vcmr PWL(
+ 0.0000n 0 215.3125n 0 225.3125n 0 605.9375n 0 615.9375n 0.2 996.5625n 0.2
+ 1006.5625n 0.1 1387.1875n 0.1 1397.1875n 0.1 1777.8125n 0.1 1787.8125n -0.1
+ 2168.4375n -0.1 2178.4375n -0.2 2559.0625n -0.2 2569.0625n 0.2 2949.6875n 0.2
+ 2959.6875n 0.2 3340.3125n 0.2 3350.3125n -0.2 3730.9375n -0.2 3740.9375n 0.1
+ 4121.5625n 0.1 4131.5625n 0.1 4512.1875n 0.1 4522.1875n -0.1 4902.8125n -0.1
+ 4912.8125n 0.1 5293.4375n 0.1 5303.4375n -0.2 5684.0625n -0.2 5694.0625n -0.2
+ 6074.6875n -0.2 6084.6875n 0.00675105 6465.3125n 0.00675105 6475.3125n 0.2
+ 6855.9375n 0.2 6865.9375n -0.00675105 7246.5625n -0.00675105 7256.5625n -0.202532
+ 19335.9375n 0.202532 31054.6875n -0.202532 )
Vxn xn_s vcmr PWL(
+ 0.0000n 0 215.3125n 0 225.3125n 0 605.9375n 0 615.9375n -0.2 996.5625n -0.2
+ 1006.5625n -0.1 1387.1875n -0.1 1397.1875n -0.1 1777.8125n -0.1 1787.8125n 0.1
+ 2168.4375n 0.1 2178.4375n 0.2 2559.0625n 0.2 2569.0625n -0.2 2949.6875n -0.2
+ 2959.6875n -0.2 3340.3125n -0.2 3350.3125n 0.2 3730.9375n 0.2 3740.9375n -0.1
+ 4121.5625n -0.1 4131.5625n -0.1 4512.1875n -0.1 4522.1875n 0.1 4902.8125n 0.1
+ 4912.8125n -0.1 5293.4375n -0.1 5303.4375n 0.2 5684.0625n 0.2 5694.0625n 0.2
+ 6074.6875n 0.2 6084.6875n -0.00675105 6465.3125n -0.00675105 6475.3125n -0.2
+ 6855.9375n -0.2 6865.9375n 0.00675105 7246.5625n 0.00675105 7256.5625n 0.202532
+ 19335.9375n -0.202532 31054.6875n 0.202532 )
Vrp rp_s vcmr PWL(
+ 0.0000n 0 215.3125n 0 225.3125n 0 605.9375n 0 615.9375n -0.096 996.5625n -0.096
+ 1006.5625n -0.096 1387.1875n -0.096 1397.1875n -0.096 1777.8125n -0.096
+ 1787.8125n -0.096 2168.4375n -0.096 2178.4375n 0.096 2559.0625n 0.096 2569.0625n -0.192
+ 2949.6875n -0.192 2959.6875n 0.144 3340.3125n 0.144 3350.3125n 0.144 3730.9375n 0.144
+ 3740.9375n 0.288 4121.5625n 0.288 4131.5625n 0.048 4512.1875n 0.048 4522.1875n -0.144
+ 4902.8125n -0.144 4912.8125n -0.192 5293.4375n -0.192 5303.4375n 0 5684.0625n 0
+ 5694.0625n 0 6074.6875n 0 6084.6875n 0 6465.3125n 0 6475.3125n 0 6855.9375n 0
+ 6865.9375n 0 )
Vrn rn_s vcmr PWL(
+ 0.0000n 0 215.3125n 0 225.3125n 0 605.9375n 0 615.9375n 0.096 996.5625n 0.096
+ 1006.5625n 0.096 1387.1875n 0.096 1397.1875n 0.096 1777.8125n 0.096
+ 1787.8125n 0.096 2168.4375n 0.096 2178.4375n -0.096 2559.0625n -0.096 2569.0625n 0.192
+ 2949.6875n 0.192 2959.6875n -0.144 3340.3125n -0.144 3350.3125n -0.144 3730.9375n -0.144
+ 3740.9375n -0.288 4121.5625n -0.288 4131.5625n -0.048 4512.1875n -0.048 4522.1875n 0.144
+ 4902.8125n 0.144 4912.8125n 0.192 5293.4375n 0.192 5303.4375n 0 5684.0625n 0
+ 5694.0625n 0 6074.6875n 0 6084.6875n 0 6465.3125n 0 6475.3125n 0 6855.9375n 0
+ 6865.9375n 0 )
Rxp xp_s xp 1k
Rxn xn_s xn 1k
Rrp rp_s rp 1k
Rrn rn_s rn 1k

* ---- the blocks ----
Xsum xp xn rp rn sp sn vcm ph1d ph1d_b ph1x ph1x_b ph1dx ph1dx_b ph1y ph1y_b ph1dy ph1dy_b
+ ph2 ph2_b vdd 0 summer
Xq sp sn latch ph2d ion_q dp dp_b dn dn_b dout vddq 0 quantizer

* ---- loads: the DAC switches' gates (cap_cmim 11.5 um square = 0.2 pF), dout's reader ----
XCdp dp 0 cap_cmim w=11.5u l=11.5u
XCdpb dp_b 0 cap_cmim w=11.5u l=11.5u
XCdn dn 0 cap_cmim w=11.5u l=11.5u
XCdnb dn_b 0 cap_cmim w=11.5u l=11.5u
XIo doutr dout vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(sp) v(sn) v(dp) v(dn) v(dout) v(latch) v(vdd) i(vddq)
tran 0.1n 31.25u 0 1n
let per = 390.625e-9
let vh = v(vdd)[0]/2
let vsd = v(sp) - v(sn)
* ---- summer: v at each strobe of cycles 2..13, against x + 2 r[n] - r[n-1] ----
compose vexp values (-1.5) (-0.75) (-0.75) (-1.25) 2.5 (-4.5) 5.5 1.0 4.75 (-1.75) (-3.75) (-2.25)
let vmeas = vexp * 0
let k = 0
while k < 12
  let tk = (k + 2) * per + 195e-9
  let vtmp = 1e9
  meas tran vtmp find vsd at=$&tk
  let vmeas[k] = vtmp
  let k = k + 1
end
let gfit = mean(vmeas * vexp) / mean(vexp * vexp)
let gnom = 0.8 * 70 / 945
let relerr = abs(vmeas / gfit - vexp) / abs(vexp)
let sumerr = 100 * vecmax(relerr)
echo "info: summer gain $&gfit V per FS unit (nominal $&gnom)"
if (vecmax(abs(vmeas)) < 1) & (gfit > 0.8 * gnom) & (gfit < 1.2 * gnom)
  echo "sum_err_pct = $&sumerr"
end
* ---- decision time, v = +1 mV (cycle 16, after -0.5 FS) and -1 mV (cycle 18, after +0.5 FS) ----
let t16 = 16 * per + 195e-9
let t18 = 18 * per + 195e-9
meas tran v16 find vsd at=$&t16
meas tran v18 find vsd at=$&t18
let tl16 = 0
let tl18 = 0
let tdp = 0
let tdn = 0
let tw16 = t16 + 50e-9
let tw18 = t18 + 50e-9
meas tran tl16 when v(latch)=$&vh rise=1 from=$&t16
meas tran tl18 when v(latch)=$&vh rise=1 from=$&t18
meas tran tdp when v(dp)=$&vh rise=1 from=$&t16 to=$&tw16
meas tran tdn when v(dn)=$&vh rise=1 from=$&t18 to=$&tw18
meas tran dnmax16 max v(dn) from=$&t16 to=$&tw16
meas tran dpmax18 max v(dp) from=$&t18 to=$&tw18
let d16 = (tdp - tl16) * 1e9
let d18 = (tdn - tl18) * 1e9
echo "info: v at the 1 mV strobes $&v16 $&v18 V; delays $&d16 $&d18 ns"
if (tdp > t16) & (tdn > t18) & (tl16 > t16) & (tl18 > t18) & (dnmax16 < vh) & (dpmax18 < vh) & (v16 > 0) & (v18 < 0)
  if d18 > d16
    let dec = d18
  else
    let dec = d16
  end
  echo "decide_ns = $&dec"
end
* ---- supply current of the quantizer, cycles 2..79 ----
let ta = 2 * per
let tb = 80 * per
meas tran iavg avg i(vddq) from=$&ta to=$&tb
let iq = -iavg * 1e6
echo "i_q_ua = $&iq"
* ---- offset: flip of dout on the ramp up (from cycle 19) and down (from cycle 49) ----
let tr1 = 19 * per + 195e-9
let tr2 = 49 * per + 200e-9
let tup = 0
let tdo = 0
meas tran tup when v(dout)=$&vh rise=1 from=$&tr1
meas tran tdo when v(dout)=$&vh fall=1 from=$&tr2
let mu = floor((tup - 195.3125e-9) / per)
let md = floor((tdo - 195.3125e-9) / per)
let tu1 = mu * per + 195e-9
let tu0 = (mu - 1) * per + 195e-9
let td1 = md * per + 195e-9
let td0 = (md - 1) * per + 195e-9
meas tran vu1 find vsd at=$&tu1
meas tran vu0 find vsd at=$&tu0
meas tran vd1 find vsd at=$&td1
meas tran vd0 find vsd at=$&td0
let offup = (vu1 + vu0) / 2 * 1e3
let offdn = (vd1 + vd0) / 2 * 1e3
let offsgn = (offup + offdn) / 2
let offs = abs(offsgn)
echo "info: flip up at cycle $&mu, v $&vu0 .. $&vu1; down at cycle $&md, v $&vd0 .. $&vd1; signed offset $&offsgn mV"
if (mu > 19) & (mu < 49) & (md > 49) & (md < 79) & (vu1 > vu0) & (vd1 < vd0)
  echo "offset_mv = $&offs"
end
.endc
.end
