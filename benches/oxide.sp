* munsdm oxide bench: gate-oxide voltages of the bootstrapped input switches at full-scale input
*
* The specification's devices are sg13_lv (1.08 to 1.32 V): no gate oxide may carry more than
* 1.32 V. The bootstrapped Cs input switches (resswitch, devices XMB1-XMB10 and XMS on each side)
* lift their gates above vdd, so this bench reads, for every device of both, the largest |Vgs|
* and |Vgd| over the whole record, from the enable through the loop's clocks.
*
* The circuit is the step bench's: the resonator on transistors (ota, rescap, resswitch, through
* cells/resonator.spice), biased by the bias cell and clocked by clkgen, loaded by the summer,
* with 15 fF on each summing node for the quantizer's preamp. The bench clock reaches clkgen
* through 200 Ohm with 1 ns edges, en reaches bias and clkgen through 1 kOhm, the DAC selects are
* made from clkgen's ph2d by kit gates. Inputs through 100 Ohm, references through 20 Ohm and
* 20 pF; trim code 8 through 1 kOhm.
*
* Sequence (clock n rises at tc0 + n T):
*   en rises at 50 ns; int_rst (bench source, kit buffer) is high until 30 ns before clock 8
*   clocks 0-13    x = +1 FS (inp = vcm + 0.4 V, inn = vcm - 0.4 V: full scale is 0.8 V peak
*                  differential), the DAC at y = +1 FS, so u = x - y = 0 and r stays near zero
*   clocks 14-25   x = -1 FS and y = -1 FS (both changed 50 ns before clock 14's rise, in ph2,
*                  when Cs sits on the references)
* Each input side thus sits at vcm + 0.4 V and at vcm - 0.4 V, the ends of its range, through
* whole clocks. measure/oxide.py (post) takes the bootstrapped switches' devices and their nets
* from cells/resswitch.spice (every MOS with a terminal on a bp_ or bn_ net) and prints
*   oxide.vox_max       the largest level of |Vgs| or |Vgd| that any of them holds for 10 ns or
*                       more over the record, in V (the row switch_oxide)
*   oxide.vox_<device>  each device's own held level
*   oxide.vox_peak      the largest instantaneous |Vgs| or |Vgd|, edges included: printed, not
*                       held to the row. At the fast corner's 1.32 V supply the devices whose
*                       gates swing rail to rail hold 1.32 V, and the edges (charge injection,
*                       clkgen's overshoot as en rises) lift them above it for under a ns.
* A net that a device names and this deck does not save is an error, not a skipped device.
.include $ROOT/cells/resonator.spice
.param T=390.625n tr=1n tc0=200n nrel=8 nflip=14 nend=26
.param trel={tc0+nrel*T-30n} tk={tc0+nflip*T-50n}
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
* enable: low for the operating point, high from 50 ns, through 1 kOhm to each block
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
* input: x = +1 FS, then -1 FS from clock 14, 100 Ohm per side
Vinp inp_s 0 pwl(0 {vdd/2+0.4} {tk} {vdd/2+0.4} {tk+tr} {vdd/2-0.4})
Vinn inn_s 0 pwl(0 {vdd/2-0.4} {tk} {vdd/2-0.4} {tk+tr} {vdd/2+0.4})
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

* DAC selects: y = +1 (yh high, yl low) until clock 14, then y = -1, through 1 kOhm; kit gates
* as the quantizer's
Vyh yh_s 0 pwl(0 {vdd} {tk} {vdd} {tk+tr} 0)
Ryh yh_s yh 1k
Vyl yl_s 0 pwl(0 0 {tk} 0 {tk+tr} {vdd})
Ryl yl_s yl 1k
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

* rshunt and gmin of 1e-10 S and the 1 ns maximum step, as in the step bench and the loop decks
* (design notes "Whole-modulator transient stopped on 'timestep too small' at vcm" and
* doc/notes/sim-internal-edges.md)
.option rshunt=1e10 gmin=1e-10
.tran 10n {tc0+nend*T+T/2+20n} 0 1n
.control
set num_threads=1
set wr_singlescale
save v(xres.xsw.bp_t) v(xres.xsw.bp_b) v(xres.xsw.bp_g) v(xres.xsw.bp_x) v(xres.xsw.bp_k) v(xres.xsw.bp_m) v(xres.xsw.bn_t) v(xres.xsw.bn_b) v(xres.xsw.bn_g) v(xres.xsw.bn_x) v(xres.xsw.bn_k) v(xres.xsw.bn_m) v(inp) v(inn) v(xres.csl_p) v(xres.csl_n) v(ph1d) v(ph1d_b) v(vdd)
run
wrdata oxide.dat v(xres.xsw.bp_t) v(xres.xsw.bp_b) v(xres.xsw.bp_g) v(xres.xsw.bp_x) v(xres.xsw.bp_k) v(xres.xsw.bp_m) v(xres.xsw.bn_t) v(xres.xsw.bn_b) v(xres.xsw.bn_g) v(xres.xsw.bn_x) v(xres.xsw.bn_k) v(xres.xsw.bn_m) v(inp) v(inn) v(xres.csl_p) v(xres.csl_n) v(ph1d) v(ph1d_b) v(vdd)
.endc
.end
