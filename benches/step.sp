* munsdm step bench: one clock of known input moves the resonator by k1 dx (design review C1)
*
* The resonator on transistors (ota, rescap, resswitch, through cells/resonator.spice), biased
* by the bias cell and clocked by clkgen, loaded by the summer (its Cx on the input, Cc and Cd on
* r) with 15 fF on each summing node for the quantizer's preamp. Nothing ideal sits between the
* blocks: the bench clock reaches clkgen through 200 Ohm with 1 ns edges, en reaches bias and
* clkgen through 1 kOhm, and the DAC selects for y = +1 are made from clkgen's ph2d by kit gates
* (dp = ph2d AND y, dn = ph2d AND NOT y, complements by inverters), so the DAC closes only in
* ph2d as in the modulator. Inputs through 100 Ohm, references through 20 Ohm and 20 pF as in
* the trim bench (20 pF: design note "Whole-modulator transient stopped on 'timestep too small'
* at vcm"); trim code 8 (mid-range) through 1 kOhm.
*
* Sequence (clock n rises at tc0 + n T):
*   en rises at 50 ns; int_rst (bench source, kit buffer) is high until 30 ns before clock 12
*   clocks 12-26   x = +1 FS with the DAC at y = +1 FS: u = x - y = 0, r runs nearly free
*   clock 18 (n0)  x = +0.75 FS for that clock only (changed 50 ns before its rise and restored
*                  50 ns before the next, both in ph2, when Cs sits on the references): the
*                  kick u = dx = -0.25 FS = -0.2 V
* measure/step.py (post) reads r = v(rp) - v(rn) and x = v(inp) - v(inn) at each fall of ph1
* (where Ch1 and Ch2 sample r), and
*   step.kick_err_pct  100 |K / (k1 dx) - 1|, K the kick in the second difference
*                      d2[n] = r[n+1] + a r[n] + r[n-1] at n0 above the free clocks' level.
*                      a = -2 + eps from a least-squares fit of d2 = -eps r + c over the free
*                      clocks (the clocks after the reset's first, n0 left out), as
*                      measure/trim.py fits eps; the level c is the mean d2 of the free clocks
*                      before n0, where the zero u keeps r near zero (after n0, r ramps by K a
*                      clock and the OTA's r-dependent errors would shift a level taken there).
*                      No second run: K leans on eps only through r[n0] less the mean r before
*                      it, a fraction of a mV.
*                      k1 = Cs/CI from the drawn sizes in cells/rescap.spice (0.2408). The trim
*                      (Ct sampling r, bank units switched onto Ch1's right plate) moves charge in
*                      proportion to r, so at any code it is part of a, never of k1; CI is not
*                      touched by it.
*   step.track_err     the larger of |v(csl_p) - v(inp)| and |v(csl_n) - v(inn)| at ph1d's fall
*                      of clock n0, taken where ph1d leaves its high level (0.9 vdd), in FS
*                      (0.8 V): the input switch must still follow the input when the signal side
*                      is told to open. At vdd/2 the switch's gate is already falling (clkgen's
*                      ph1d_b rises with it) and csl leaves the input within a nanosecond: there
*                      the figure read the edge, not the tracking (tt, this deck: 2.0e-5 FS at
*                      vdd/2 against 3.5e-6 at 0.9 vdd, and -0.2 V 1 ns later).
* A dead input switch (Cs then delivers y[n-1] - y[n] = 0 here) reads K = 0: a scratch copy with
* the input switches' gates held at vss read kick_err_pct 100.0 and track_err 0.27 FS (tt).
*   step.dac_err_pct   100 |c| / (k1 x): the free clocks' level before the kick, where x = y =
*                      +1 FS and u = 0, against k1 x: what the DAC's charge misses of the input's.
*                      A scratch copy with the DAC selects swapped (dp <-> dn at the resonator's
*                      switch cell) read dac_err_pct 199.3 and kick_err_pct 187.4 (tt); this deck
*                      reads 0.0015 (tt).
* Figures (signoff sim, schematic, tt / fast): kick_err_pct 0.188 / 0.035, track_err 2.0e-6 /
* 6.8e-6 FS; run time about 3 / 4 min on one thread. At slow the transient stops on "timestep
* too small" at vcm (design note "Step bench: what it met on the resonator").
.include $ROOT/cells/resonator.spice
.param T=390.625n tr=1n tc0=200n n0=18 nrel=12 nend=26
.param trel={tc0+nrel*T-30n} tk0={tc0+n0*T-50n} tk1={tc0+(n0+1)*T-50n}
Vdd vdd 0 {vdd}
Vss vss 0 0
* references: bench sources behind 20 Ohm, 20 pF decoupling
Vcms vcm_s 0 {vdd/2}
Rcm vcm_s vcm 20
Vrps vrefp_s 0 {vdd/2+0.4}
Rrp vrefp_s vrefp 20
Vrns vrefn_s 0 {vdd/2-0.4}
Rrn vrefn_s vrefn 20
Cdcm vcm 0 20p
Cdrp vrefp 0 20p
Cdrn vrefn 0 20p
* enable: low for the operating point (bias and clkgen off, clkgen's X/Y select in its reset
* state), high from 50 ns, through 1 kOhm to each block
Vens en_s 0 pwl(0 0 50n 0 {50n+tr} {vdd})
Renb en_s en_b 1k
Renc en_s en_c 1k
* bench clock through 200 Ohm
Vclk clk_s 0 pulse(0 {vdd} {tc0} {tr} {tr} {T/2-tr} {T})
Rclk clk_s clk 200
* integrator reset through a kit buffer
Vrst rst_s 0 pwl(0 {vdd} {trel} {vdd} {trel+tr} 0)
Rrst rst_s rst_i 1k
XRB int_rst rst_i vdd vss sg13g2_buf_1
* trim code 8
Rt3 trim3 vdd 1k
Rt2 trim2 vss 1k
Rt1 trim1 vss 1k
Rt0 trim0 vss 1k
* input: x = +1 FS, +0.75 FS in clock n0, 100 Ohm per side
Vinp inp_s 0 pwl(0 {vdd/2+0.4} {tk0} {vdd/2+0.4} {tk0+tr} {vdd/2+0.3} {tk1} {vdd/2+0.3} {tk1+tr} {vdd/2+0.4})
Vinn inn_s 0 pwl(0 {vdd/2-0.4} {tk0} {vdd/2-0.4} {tk0+tr} {vdd/2-0.3} {tk1} {vdd/2-0.3} {tk1+tr} {vdd/2-0.4})
Rinp inp_s inp 100
Rinn inn_s inn 100

XBIAS en_b ion_ota iop_ota ion_q vcmi bias_ok vdd vss bias
* the quantizer's ion_q diode (4/0.13 um, as in cells/quantizer.spice) and bias_ok's gate
XMQB ion_q ion_q vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XOKL ok_b bias_ok vdd vss sg13g2_inv_1

XCLK clk en_c ph1 ph1_b ph2 ph2_b ph1d ph1d_b ph2d ph2d_b
+ ph1x ph1x_b ph1dx ph1dx_b ph2x ph2x_b ph2dx ph2dx_b
+ ph1y ph1y_b ph1dy ph1dy_b ph2y ph2y_b ph2dy ph2dy_b latch leg leg_b vdd vss clkgen
* the quantizer's strobe input (50 fF, the load clkgen's latch driver is sized for)
XCLT latch vss cap_cmim w=5.7u l=5.7u

* DAC selects for y = +1: y high and y_b low through 1 kOhm; kit gates as the quantizer's
Ryh yh vdd 1k
Ryl yl vss 1k
XDP dp ph2d yh vdd vss sg13g2_and2_1
XDN dn ph2d yl vdd vss sg13g2_and2_1
XDPB dp_b dp vdd vss sg13g2_inv_1
XDNB dn_b dn vdd vss sg13g2_inv_1

XRES inp inn vrefp vrefn vcm vcmi rp rn ion_ota iop_ota
+ ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph1x ph1dx ph1dx_b ph2x ph2dx ph2dx_b
+ ph1y ph1dy ph1dy_b ph2y ph2dy ph2dy_b leg leg_b dp dp_b dn dn_b int_rst trim0 trim1 trim2 trim3 vdd vdd vss resonator
XSUM inp inn rp rn sp sn vcm ph1d ph1d_b ph1x ph1x_b ph1dx ph1dx_b ph1y ph1y_b ph1dy ph1dy_b
+ ph2 ph2_b vdd vss summer
* the quantizer's preamp input, 15 fF per summing node (its linear equivalent, quant bench)
XCQP sp vss cap_cmim w=3.1u l=3.1u
XCQN sn vss cap_cmim w=3.1u l=3.1u

* rshunt and gmin of 1e-10 S, as in the loop decks: without them this deck stopped on "timestep
* too small" at vcm at 1.29 us at the slow corner (design note "Whole-modulator transient stopped
* on 'timestep too small' at vcm"); 0.1 nA per node at 1 V, nothing against the resonator's
* charges
.option rshunt=1e10 gmin=1e-10
* Maximum step 1 ns: the phases' edges are made inside clkgen (RC timers and the non-overlap
* delays), so ngspice sets no breakpoint at them; with a larger step one Newton solve spanned
* the legs' edge at the end of their window and diverged on the kit's PSP devices, which stopped
* the run on "timestep too small" (doc/notes/sim-internal-edges.md). A smaller step only adds
* time points.
.tran 10n {tc0+nend*T+T/2+20n} 0 1n
.control
set num_threads=1
set wr_singlescale
save v(ph1) v(ph1d) v(rp) v(rn) v(inp) v(inn) v(xres.csl_p) v(xres.csl_n) v(int_rst)
run
wrdata step.dat v(ph1) v(ph1d) v(rp) v(rn) v(inp) v(inn) v(xres.csl_p) v(xres.csl_n) v(int_rst)
.endc
.end
