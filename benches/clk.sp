clk: clkgen alone, loaded, from a bench clock through kit gates
* The supply ramps from 0 in 20 ns (uic) with en low until 100 ns, so the block powers up
* disabled (every phase must stay low) and every state is defined before the clock matters.
* clk: a bench pulse (1 ns edges) gated by `run` in a kit nand2 and restored by a kit inverter,
* so the clock reaches clkgen through a real gate; run falls at 3.8 us and stops the clock low.
* en: through a kit inverter pair; low until 100 ns, high until 3.8 us, then low.
* Loads: cap_cmim stand-ins for the switch gates and wiring of the blocks that take each phase
* (the integrator's estimates of the real switch gates).
* Figures (thresholds at vdd/2 unless said):
*   gap_ns     smallest time with every phase of both families off, over 6 cycles; a family
*              is on while any of its phases is high or any of its complements is low; any
*              overlap prints -1
*   delay_ns   smaller of ph1 -> ph1d and ph2 -> ph2d (falling edges)
*   settle_ns  ph2's width
*   leg1_ns, leg2_ns  leg's width from ph1's rise and from ph2's rise
*   p_clk_uw   clkgen's supply power over 4 cycles, running
*   glitch     over 6 cycles: each gated phase and complement must switch exactly 3 times
*              (crossings of 0.2 vdd rising, or 0.8 vdd falling for a complement), and an X and
*              a Y phase of the same kind are never high together; the sum of the misses
*   i_off_na   clkgen's supply current with en low and the clock stopped (4.8..5.3 us)
* Log lines (not figures): outputs out of their off state while en is low; the first gated
* phases after en rises (ph1y, then ph2x).

.param tper=390.625n
Vsup vdd 0 pwl(0 0 20n {vdd})
Vic vdd vddc 0

* bench clock and run gate
Vpul pul 0 pulse(0 {vdd} 0 1n 1n {tper/2-1n} {tper})
Vrun run 0 pwl(0 {vdd} 3.8u {vdd} 3.801u 0)
XGC1 clkn pul run vdd 0 sg13g2_nand2_1
XGC2 clk clkn vdd 0 sg13g2_inv_2
* en
Ven enc 0 pwl(0 0 100n 0 101n {vdd} 3.8u {vdd} 3.801u 0)
XGE1 enn enc vdd 0 sg13g2_inv_1
XGE2 en enn vdd 0 sg13g2_inv_1

XG clk en ph1 ph1_b ph2 ph2_b ph1d ph1d_b ph2d ph2d_b ph1x ph1x_b ph1dx ph1dx_b ph2x ph2x_b
+ ph2dx ph2dx_b ph1y ph1y_b ph1dy ph1dy_b ph2y ph2y_b ph2dy ph2dy_b latch leg leg_b vddc 0 clkgen

* Loads: cap_cmim stand-ins for the switch gates and wiring of the blocks that take each phase
* (the integrator's estimates; sizes include the model's edge term):
*   ph1d, ph1d_b, ph2d, ph2d_b  0.4 pF   16.3 x 16.3 um
*   ph2, ph2_b                  0.25 pF  12.9 x 12.9 um (OTA 0.1 pF, summer 0.15 pF)
*   ph1, ph1_b                  0.1 pF    8.2 x 8.2 um
*   the gated X/Y phases and complements  0.25 pF  12.9 x 12.9 um
*   latch 50 fF, leg and leg_b 0.2 pF
XC1 ph1 0 cap_cmim w=8.2u l=8.2u
XC2 ph1_b 0 cap_cmim w=8.2u l=8.2u
XC3 ph2 0 cap_cmim w=12.9u l=12.9u
XC4 ph2_b 0 cap_cmim w=12.9u l=12.9u
XC5 ph1d 0 cap_cmim w=16.3u l=16.3u
XC6 ph1d_b 0 cap_cmim w=16.3u l=16.3u
XC7 ph2d 0 cap_cmim w=16.3u l=16.3u
XC8 ph2d_b 0 cap_cmim w=16.3u l=16.3u
XC9 ph1x 0 cap_cmim w=12.9u l=12.9u
XC10 ph1x_b 0 cap_cmim w=12.9u l=12.9u
XC11 ph1dx 0 cap_cmim w=12.9u l=12.9u
XC12 ph1dx_b 0 cap_cmim w=12.9u l=12.9u
XC13 ph2x 0 cap_cmim w=12.9u l=12.9u
XC14 ph2x_b 0 cap_cmim w=12.9u l=12.9u
XC15 ph2dx 0 cap_cmim w=12.9u l=12.9u
XC16 ph2dx_b 0 cap_cmim w=12.9u l=12.9u
XC17 ph1y 0 cap_cmim w=12.9u l=12.9u
XC18 ph1y_b 0 cap_cmim w=12.9u l=12.9u
XC19 ph1dy 0 cap_cmim w=12.9u l=12.9u
XC20 ph1dy_b 0 cap_cmim w=12.9u l=12.9u
XC21 ph2y 0 cap_cmim w=12.9u l=12.9u
XC22 ph2y_b 0 cap_cmim w=12.9u l=12.9u
XC23 ph2dy 0 cap_cmim w=12.9u l=12.9u
XC24 ph2dy_b 0 cap_cmim w=12.9u l=12.9u
XC25 latch 0 cap_cmim w=5.8u l=5.8u
XC26 leg 0 cap_cmim w=11.5u l=11.5u
XC27 leg_b 0 cap_cmim w=11.5u l=11.5u

.control
set num_threads=1
save time v(vdd) i(vic) v(clk) v(en) v(ph1) v(ph1_b) v(ph2) v(ph2_b) v(ph1d) v(ph1d_b) v(ph2d) v(ph2d_b) v(ph1x) v(ph1x_b) v(ph1dx) v(ph1dx_b) v(ph2x) v(ph2x_b) v(ph2dx) v(ph2dx_b) v(ph1y) v(ph1y_b) v(ph1dy) v(ph1dy_b) v(ph2y) v(ph2y_b) v(ph2dy) v(ph2dy_b) v(latch) v(leg) v(leg_b)
tran 0.1n 5.3u 0 0.1n uic
let vd = v(vdd)[length(time) - 1]
let vh = vd / 2
let tp = 390.625n
* window: 6 cycles from a quarter period into cycle 3 (mid-ph1)
let t0 = 3 * tp + tp / 4
let t1 = t0 + 6 * tp
let w = (time ge t0) * (time le t1)
let n = length(time)
let nm = n - 1
let nm2 = n - 2

* ---- gap: families on/off ----
let a1 = ((v(ph1) gt vh) + (v(ph1d) gt vh) + (v(ph1x) gt vh) + (v(ph1dx) gt vh) + (v(ph1y) gt vh) + (v(ph1dy) gt vh) + (v(ph1_b) lt vh) + (v(ph1d_b) lt vh) + (v(ph1x_b) lt vh) + (v(ph1dx_b) lt vh) + (v(ph1y_b) lt vh) + (v(ph1dy_b) lt vh)) gt 0
let a2 = ((v(ph2) gt vh) + (v(ph2d) gt vh) + (v(ph2x) gt vh) + (v(ph2dx) gt vh) + (v(ph2y) gt vh) + (v(ph2dy) gt vh) + (v(ph2_b) lt vh) + (v(ph2d_b) lt vh) + (v(ph2x_b) lt vh) + (v(ph2dx_b) lt vh) + (v(ph2y_b) lt vh) + (v(ph2dy_b) lt vh)) gt 0
let ovl = vecmax(a1 * a2 * w)
let g = (1 - a1) * (1 - a2) * w
* runs of g = 1 inside the window (the first and last runs may be cut by the window: skip them)
let gmin = 1
let gcount = 0
let inrun = 0
let tstart = 0
let i = 1
while i lt n
  if g[i] gt 0.5
    if inrun lt 0.5
      let inrun = 1
      let tstart = time[i]
    end
  else
    if inrun gt 0.5
      let inrun = 0
      let len = time[i] - tstart
      if tstart gt (t0 + 1n)
        let gcount = gcount + 1
        if len lt gmin
          let gmin = len
        end
      end
    end
  end
  let i = i + 1
end
echo "gaps found in the window: $&gcount (expected 12)"
if ovl gt 0.5
  echo "a ph1 and a ph2 phase overlap: gap printed as failed"
  echo "gap_ns = -1"
else
  if gcount gt 10
    let gapns = gmin * 1e9
    echo "gap_ns = $&gapns"
  end
end

* ---- delay, ph2 width, legs (cycle 5) ----
let c5 = 5 * tp
let d1 = -1
let d2 = -1
let w2 = -1
let tr1 = -1
let tr2 = -1
meas tran d1 trig v(ph1) val=$&vh fall=5 targ v(ph1d) val=$&vh fall=5
meas tran d2 trig v(ph2) val=$&vh fall=5 targ v(ph2d) val=$&vh fall=5
meas tran w2 trig v(ph2) val=$&vh rise=5 targ v(ph2) val=$&vh fall=5
meas tran tr1 when v(ph1)=$&vh rise=5
meas tran tr2 when v(ph2)=$&vh rise=5
if (d1 gt 0) * (d2 gt 0)
  let dmin = d1
  if d2 lt d1
    let dmin = d2
  end
  let dns = dmin * 1e9
  echo "delay_ns = $&dns"
end
if w2 gt 0
  let sns = w2 * 1e9
  echo "settle_ns = $&sns"
end
if (tr1 gt 0) * (tr2 gt 0)
  let ta = tr1 - 20n
  let tb = tr2 - 20n
  let lr1 = -1
  let lf1 = -1
  let lr2 = -1
  let lf2 = -1
  meas tran lr1 when v(leg)=$&vh rise=1 td=$&ta
  meas tran lf1 when v(leg)=$&vh fall=1 td=$&ta
  meas tran lr2 when v(leg)=$&vh rise=1 td=$&tb
  meas tran lf2 when v(leg)=$&vh fall=1 td=$&tb
  if (lr1 gt 0) * (lf1 gt lr1)
    let l1ns = (lf1 - tr1) * 1e9
    echo "leg1_ns = $&l1ns"
  end
  if (lr2 gt 0) * (lf2 gt lr2)
    let l2ns = (lf2 - tr2) * 1e9
    echo "leg2_ns = $&l2ns"
  end
end

* ---- power over 4 cycles, running ----
let ia = -1
let tpa = 4 * tp
let tpb = 8 * tp
meas tran ia avg i(vic) from=$&tpa to=$&tpb
if ia gt 0
  let puw = ia * vd * 1e6
  echo "p_clk_uw = $&puw"
end

* ---- glitch: crossings of each gated phase in the window ----
let lo = 0.2 * vd
let hi = 0.8 * vd
let wd = w[1,$&nm]
let miss = 0
let u = v(ph1x) gt lo
let cnt = mean(((u[1,$&nm] - u[0,$&nm2]) gt 0.5) * wd) * nm
let miss = miss + abs(cnt - 3)
let u = v(ph1dx) gt lo
let cnt = mean(((u[1,$&nm] - u[0,$&nm2]) gt 0.5) * wd) * nm
let miss = miss + abs(cnt - 3)
let u = v(ph1y) gt lo
let cnt = mean(((u[1,$&nm] - u[0,$&nm2]) gt 0.5) * wd) * nm
let miss = miss + abs(cnt - 3)
let u = v(ph1dy) gt lo
let cnt = mean(((u[1,$&nm] - u[0,$&nm2]) gt 0.5) * wd) * nm
let miss = miss + abs(cnt - 3)
let u = v(ph2x) gt lo
let cnt = mean(((u[1,$&nm] - u[0,$&nm2]) gt 0.5) * wd) * nm
let miss = miss + abs(cnt - 3)
let u = v(ph2dx) gt lo
let cnt = mean(((u[1,$&nm] - u[0,$&nm2]) gt 0.5) * wd) * nm
let miss = miss + abs(cnt - 3)
let u = v(ph2y) gt lo
let cnt = mean(((u[1,$&nm] - u[0,$&nm2]) gt 0.5) * wd) * nm
let miss = miss + abs(cnt - 3)
let u = v(ph2dy) gt lo
let cnt = mean(((u[1,$&nm] - u[0,$&nm2]) gt 0.5) * wd) * nm
let miss = miss + abs(cnt - 3)
let u = v(ph1x_b) lt hi
let cnt = mean(((u[1,$&nm] - u[0,$&nm2]) gt 0.5) * wd) * nm
let miss = miss + abs(cnt - 3)
let u = v(ph1dx_b) lt hi
let cnt = mean(((u[1,$&nm] - u[0,$&nm2]) gt 0.5) * wd) * nm
let miss = miss + abs(cnt - 3)
let u = v(ph1y_b) lt hi
let cnt = mean(((u[1,$&nm] - u[0,$&nm2]) gt 0.5) * wd) * nm
let miss = miss + abs(cnt - 3)
let u = v(ph1dy_b) lt hi
let cnt = mean(((u[1,$&nm] - u[0,$&nm2]) gt 0.5) * wd) * nm
let miss = miss + abs(cnt - 3)
let u = v(ph2x_b) lt hi
let cnt = mean(((u[1,$&nm] - u[0,$&nm2]) gt 0.5) * wd) * nm
let miss = miss + abs(cnt - 3)
let u = v(ph2dx_b) lt hi
let cnt = mean(((u[1,$&nm] - u[0,$&nm2]) gt 0.5) * wd) * nm
let miss = miss + abs(cnt - 3)
let u = v(ph2y_b) lt hi
let cnt = mean(((u[1,$&nm] - u[0,$&nm2]) gt 0.5) * wd) * nm
let miss = miss + abs(cnt - 3)
let u = v(ph2dy_b) lt hi
let cnt = mean(((u[1,$&nm] - u[0,$&nm2]) gt 0.5) * wd) * nm
let miss = miss + abs(cnt - 3)
* X and Y of one kind high together
let u = ((v(ph1x) gt lo) * (v(ph1y) gt lo)) + ((v(ph1dx) gt lo) * (v(ph1dy) gt lo)) + ((v(ph2x) gt lo) * (v(ph2y) gt lo)) + ((v(ph2dx) gt lo) * (v(ph2dy) gt lo))
let u = u gt 0.5
let cnt = mean(((u[1,$&nm] - u[0,$&nm2]) gt 0.5) * wd) * nm
let miss = miss + cnt
let gl = floor(miss + 0.5)
if gcount gt 10
  echo "glitch = $&gl"
else
  echo "too few gaps in the window: the run is not valid, glitch not printed"
end

* ---- power-down: en low, clock stopped ----
let io = -1
meas tran io avg i(vic) from=4.8u to=5.3u
if io gt -1
  let iona = io * 1e9
  echo "i_off_na = $&iona"
end
* ---- log only (not a figure): the off state with en low, at power-up and after the stop ----
* phases from the supply ramp on, complements once the supply is up
let wph = (time lt 100n) + (time gt 4.8u)
let wcp = ((time gt 25n) * (time lt 100n)) + (time gt 4.8u)
let nbad = 0
foreach nd ph1 ph2 ph1d ph2d ph1x ph1dx ph2x ph2dx ph1y ph1dy ph2y ph2dy latch leg
  let nbad = nbad + (vecmax((v($nd) gt 0.1 * vd) * wph) gt 0.5)
end
foreach nd ph1_b ph2_b ph1d_b ph2d_b ph1x_b ph1dx_b ph2x_b ph2dx_b ph1y_b ph1dy_b ph2y_b ph2dy_b leg_b
  let nbad = nbad + (vecmax((v($nd) lt 0.9 * vd) * wcp) gt 0.5)
end
echo "outputs out of their off state while en is low: $&nbad (0 expected)"
* ---- log only (not a figure): the X/Y select's state from en low is the documented one, so
* the first cycle after en rises is a Y cycle (ph1y first) with ph2x after it ----
let f1x = 1
let f1y = 1
let f2x = 1
let f2y = 1
meas tran f1x when v(ph1x)=$&vh rise=1
meas tran f1y when v(ph1y)=$&vh rise=1
meas tran f2x when v(ph2x)=$&vh rise=1
meas tran f2y when v(ph2y)=$&vh rise=1
if (f1y lt f1x) * (f2x lt f2y) * (f1y lt f2x) * (f1x lt 1) * (f2y lt 1)
  echo "first cycle after en rises: ph1y, then ph2x (as expected)"
else
  echo "first cycle after en rises: NOT ph1y then ph2x"
end
.endc
.end
