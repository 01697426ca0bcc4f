* munsdm trim bench: the resonator on transistors, its coefficient a at each of the 16 codes
*
* The resonator (OTA, capacitors, switches) with its phases from bench sources (clkgen's
* timing, 1 ns edges behind 100 Ohm, the drivers' impedance) and its bias from bench current
* sources standing in for `bias` (5 uA, 5 uA and vcmi = 0.30 V behind 1 kOhm).
* One transient, one segment of 24 clocks per code (code k from segment k, k = 0..15):
*   clocks 0-2  integrator reset (int_rst high), the code changes at its start
*   clock 3     input x = +1.05 FS while the DAC gives +1 FS (y = +1): the kick
*   clocks 4-23 x = +1 FS, u = x - y = 0: r runs free, r[n+1] = -a r[n] - b r[n-1] + c
* measure/trim.py (post) fits a, b, c to r read at the end of each ph1 of clocks 4-23 and
* prints eps = a + 2 at each code and steps_up (codes whose next code has a larger a). It first
* checks at each code that the kick arrived through the input path: the second difference at
* clock 3, r[4] + a r[3] + r[2] above the free clocks' level, must be k1 x 0.05 FS (9.6 mV,
* k1 = Cs/CI) within 10 %; otherwise it fails and prints no steps_up (design review C2: charge
* injection alone moves r by tens of mV over a segment, so a moving r proves nothing).
.include $ROOT/cells/resonator.spice
.param T=390.625n tr=1n ts0={10n+5*T} seg={24*T}
Vdd vdd 0 {vdd}
Vss vss 0 0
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
Vcmis vcmi_s 0 0.3
Rcmi vcmi_s vcmi 1k
Ccmi vcmi vss 4p
Iion vdd ion 5u
Iiop iop vss 5u
* clock for the record: rising edges at 10 ns + n T
Vclk clk 0 pulse(0 {vdd} 10n {tr} {tr} {T/2-tr} {T})
* phases (doc/interfaces.md): ph1 3..189 ns after clk's rise, ph1d 3 ns longer; ph2 3 ns after
* ph1d, 186 ns, ph2d 3 ns longer; X halves: ph1x on even clocks, ph2x on odd ones; Y the reverse
.param p1={13n} w1={186n} wd={189n} p2={13n+195.3n+3n} w2={183n}
Vph1 ph1_s 0 pulse(0 {vdd} {p1} {tr} {tr} {w1} {T})
Vph1b ph1_bs 0 pulse({vdd} 0 {p1} {tr} {tr} {w1} {T})
Vph1d ph1d_s 0 pulse(0 {vdd} {p1} {tr} {tr} {wd} {T})
Vph1db ph1d_bs 0 pulse({vdd} 0 {p1} {tr} {tr} {wd} {T})
Vph2 ph2_s 0 pulse(0 {vdd} {p2} {tr} {tr} {w2} {T})
Vph2b ph2_bs 0 pulse({vdd} 0 {p2} {tr} {tr} {w2} {T})
Vph2d ph2d_s 0 pulse(0 {vdd} {p2} {tr} {tr} {w2+3n} {T})
Vph2db ph2d_bs 0 pulse({vdd} 0 {p2} {tr} {tr} {w2+3n} {T})
Vph1x ph1x_s 0 pulse(0 {vdd} {p1} {tr} {tr} {w1} {2*T})
Vph1dx ph1dx_s 0 pulse(0 {vdd} {p1} {tr} {tr} {wd} {2*T})
Vph1dxb ph1dx_bs 0 pulse({vdd} 0 {p1} {tr} {tr} {wd} {2*T})
Vph2x ph2x_s 0 pulse(0 {vdd} {p2+T} {tr} {tr} {w2} {2*T})
Vph2dx ph2dx_s 0 pulse(0 {vdd} {p2+T} {tr} {tr} {w2+3n} {2*T})
Vph2dxb ph2dx_bs 0 pulse({vdd} 0 {p2+T} {tr} {tr} {w2+3n} {2*T})
Vph1y ph1y_s 0 pulse(0 {vdd} {p1+T} {tr} {tr} {w1} {2*T})
Vph1dy ph1dy_s 0 pulse(0 {vdd} {p1+T} {tr} {tr} {wd} {2*T})
Vph1dyb ph1dy_bs 0 pulse({vdd} 0 {p1+T} {tr} {tr} {wd} {2*T})
Vph2y ph2y_s 0 pulse(0 {vdd} {p2} {tr} {tr} {w2} {2*T})
Vph2dy ph2dy_s 0 pulse(0 {vdd} {p2} {tr} {tr} {w2+3n} {2*T})
Vph2dyb ph2dy_bs 0 pulse({vdd} 0 {p2} {tr} {tr} {w2+3n} {2*T})
* leg: the first 120 ns of ph1 and 40 ns of ph2
Vleg leg_s 0 pwl(0 0 {p1} 0 {p1+tr} {vdd} {p1+120n} {vdd} {p1+120n+tr} 0 {p2} 0 {p2+tr} {vdd} {p2+40n} {vdd} {p2+40n+tr} 0 {T} 0) r=0
Vlegb leg_bs 0 pwl(0 {vdd} {p1} {vdd} {p1+tr} 0 {p1+120n} 0 {p1+120n+tr} {vdd} {p2} {vdd} {p2+tr} 0 {p2+40n} 0 {p2+40n+tr} {vdd} {T} {vdd}) r=0
Rph1 ph1_s ph1 100
Rph1b ph1_bs ph1_b 100
Rph1d ph1d_s ph1d 100
Rph1db ph1d_bs ph1d_b 100
Rph2 ph2_s ph2 100
Rph2b ph2_bs ph2_b 100
Rph2d ph2d_s ph2d 100
Rph2db ph2d_bs ph2d_b 100
Rph1x ph1x_s ph1x 100
Rph1dx ph1dx_s ph1dx 100
Rph1dxb ph1dx_bs ph1dx_b 100
Rph2x ph2x_s ph2x 100
Rph2dx ph2dx_s ph2dx 100
Rph2dxb ph2dx_bs ph2dx_b 100
Rph1y ph1y_s ph1y 100
Rph1dy ph1dy_s ph1dy 100
Rph1dyb ph1dy_bs ph1dy_b 100
Rph2y ph2y_s ph2y 100
Rph2dy ph2dy_s ph2dy 100
Rph2dyb ph2dy_bs ph2dy_b 100
Rleg leg_s leg 100
Rlegb leg_bs leg_b 100
* input x = +1 FS with the kick of +0.05 FS in clock 3 of each segment, 100 Ohm per side
Vinp inp_s 0 pwl(0 {vdd/2+0.4} {ts0} {vdd/2+0.4} {ts0+3*T-50n} {vdd/2+0.4} {ts0+3*T-49n} {vdd/2+0.42} {ts0+4*T-50n} {vdd/2+0.42} {ts0+4*T-49n} {vdd/2+0.4} {ts0+seg} {vdd/2+0.4}) r={ts0}
Vinn inn_s 0 pwl(0 {vdd/2-0.4} {ts0} {vdd/2-0.4} {ts0+3*T-50n} {vdd/2-0.4} {ts0+3*T-49n} {vdd/2-0.42} {ts0+4*T-50n} {vdd/2-0.42} {ts0+4*T-49n} {vdd/2-0.4} {ts0+seg} {vdd/2-0.4}) r={ts0}
Rinp inp_s inp 100
Rinn inn_s inn 100
* integrator reset: from before the run until clock 3 of segment 0, then clocks 0-2 of each
Vrst rst_s 0 pulse({vdd} 0 {ts0+3*T-30n} {tr} {tr} {seg-3*T} {seg})
XRB int_rst rst_s vdd vss sg13g2_buf_1
* trim code = segment number: bit k toggles every 2^k segments, at the segment's start
Vt0 t0_s 0 pulse(0 {vdd} {ts0+seg-20n} {tr} {tr} {seg-tr} {2*seg})
Vt1 t1_s 0 pulse(0 {vdd} {ts0+2*seg-20n} {tr} {tr} {2*seg-tr} {4*seg})
Vt2 t2_s 0 pulse(0 {vdd} {ts0+4*seg-20n} {tr} {tr} {4*seg-tr} {8*seg})
Vt3 t3_s 0 pulse(0 {vdd} {ts0+8*seg-20n} {tr} {tr} {8*seg-tr} {16*seg})
Rt0 t0_s trim0 1k
Rt1 t1_s trim1 1k
Rt2 t2_s trim2 1k
Rt3 t3_s trim3 1k
* DAC held at y = +1: dp follows ph2d, dn stays low
Vdn dn 0 0
Vdnb dn_b 0 {vdd}
XRES inp inn vrefp vrefn vcm vcmi rp rn ion iop
+ ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph1x ph1dx ph1dx_b ph2x ph2dx ph2dx_b
+ ph1y ph1dy ph1dy_b ph2y ph2dy ph2dy_b leg leg_b ph2d ph2d_b dn dn_b int_rst trim0 trim1 trim2 trim3 vdd vdd vss resonator
* the summer's load on r (Cc and one Cd half, 0.87 pF per side, to vcm)
XCLP rp vcm cap_cmim w=24.1u l=24.1u
XCLN rn vcm cap_cmim w=24.1u l=24.1u
.tran 10n {ts0+16*seg}
.control
set num_threads=1
set wr_singlescale
save v(rp) v(rn) v(clk)
run
wrdata trim.dat v(rp) v(rn) v(clk)
.endc
.end
