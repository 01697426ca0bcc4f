* resswitch: the single-amplifier resonator's switches (block 1c), both sides.
*
* Per side (p shown; n mirrors it with the crossed nets swapped):
*   Cs   ph1: inp -> csl (bootstrapped NMOS, opens on ph1d), csr -> vcmi (ph1)
*        ph2: csl -> vrefp if y (dp) or vrefn (dn), csr -> vgp (ph2)       : +k1 (x - y FS)
*   Ch1  ph1: rp -> c1l (ph1d), c1r -> vcmi (ph1);  ph2: c1l -> vcm (ph2d), c1r -> vgp (ph2): +r[n]
*   Ch2a ph1x: rn -> c2al (ph1dx), c2ar -> vcmi;   ph2x: c2al -> vcm (ph2dx), c2ar -> vgp : -r[n-1]
*   Ch2b the same on the y phases (ping-pong: each Ch2 holds r for one cycle)
*   trim ph1: rn -> ctl (ph1d), tx -> vcmi (ph1); ph2: ctl -> vcm (ph2d); bank node tb_k on
*        c1r (trim_k high, it then delivers with Ch1) or on vcmi (trim_k low)
*   int_rst: rp-rn and vgp-vgn shorted, which zeroes the differential charge on CI while the
*        CMFB keeps the common mode; Ch1, both Ch2 and the summer's Cd then sample r = 0.
* The virtual-ground side of every capacitor opens first (ph1, ph2), the signal side 2 to 4 ns
* later (ph1d, ph2d): bottom-plate sampling, so the charge that the opening switches inject is
* independent of the signal.
* Sizes at the slow corner (ss, 1.08 V, -40 C): a 1 um / 0.13 um transmission gate is 167 kOhm
* at mid-rail there. The mid-rail gates on 8.3 pF are 30 um NMOS + 40 um PMOS (about 2.5 kOhm at
* mid-rail, slow: tau 21 ns, 8 tau in the 170 ns of settling). Switches at vcmi or the virtual
* ground (0.30 V) are NMOS alone, with Vgs = vdd - 0.3 V.
* Junction areas: as = ad = W * 0.34 um, ps = pd = 2 (W + 0.34 um) (one finger, no sharing).
* Ports: doc/interfaces.md, section resswitch.
.subckt resswitch inp inn vrefp vrefn vcm vcmi rp rn vgp vgn
+ csl_p csr_p csl_n csr_n c1l_p c1r_p c1l_n c1r_n c2al_p c2ar_p c2al_n c2ar_n c2bl_p c2br_p c2bl_n c2br_n
+ ctl_p tx_p ctl_n tx_n tb0_p tb1_p tb2_p tb3_p tb0_n tb1_n tb2_n tb3_n
+ ph1 ph1d ph1d_b ph2 ph2d ph2d_b ph1x ph1dx ph1dx_b ph2x ph2dx ph2dx_b
+ ph1y ph1dy ph1dy_b ph2y ph2dy ph2dy_b dp dp_b dn dn_b int_rst trim0 trim1 trim2 trim3 vdd vss

* ---- Cs input switches: bootstrapped NMOS, Vgs 0.8 to 0.9 vdd whatever the input (0.14..1.06 V).
* Nodes per side (p shown as bp_*): t, b the boost capacitor's plates, g the switch gate, x the
* gate of the PMOS that joins t to g, k the middle node of the stack from x to b, m the middle
* node of g's pull-down.
* Off (ph1d low): b to vss (XMB1), t to vdd (XMB2, its gate g at vss), g to vss (XMB6 + XMB7),
*   x held at t (XMB4), so the boost capacitor charges to vdd and XMB3 is off.
* On (ph1d high): XMB9 pulls x through XMB5 to b, which XMB1 has just let go at vss; XMB3 then
*   joins t to g, g rises, XMB8 joins b to the input and t rides to vin plus the boost. XMB10,
*   gated by g, then holds x at b at any input: t, g, x and b all follow the input, and no oxide
*   carries more than the boost capacitor's voltage, which is at most vdd.
*   The turn-on rests on no fight and no floating node: at ph1d's rise b holds vss on its own
*   capacitance, x's charge shares onto it, and the keeper XMB4 (a 0.3 um / 0.5 um PMOS) is weak
*   against the kick stack (0.3 um / 0.13 um and 2 um / 0.13 um NMOS) and turns off as g rises.
* Turn-off (ph1d falls): XMB9 opens, XMB1 takes b to vss and XMB6 + XMB7 take g down; XMB4
*   takes x back up to t as g falls, and XMB10 lets go. XMB5 (gate at vdd) keeps k below
*   vdd - Vt while x rides up with t.
* Largest gate-oxide voltage, |Vgs| or |Vgd| of any device of both bootstraps and switches held
*   for 10 ns or more: the supply, 1.200 / 1.080 / 1.320 V at tt / slow / fast, with the input at
*   +1 FS and -1 FS; the edges add spikes of up to 1.48 V (fast, XMB5 at the turn-on) that last
*   under 0.3 ns (oxide bench, row switch_oxide; signoff sim, schematic, corners tt / slow / fast).
* Sizes: boost cap 0.2 pF (11.5 um square), ten times the gate node's load (the switch's 5 um
*   gate, XMB8, XMB2, XMB4 and the junctions), so g rises to 0.8 to 0.9 vdd above the input;
*   the switch 5 um / 0.13 um, about 150 Ohm at Vgs ~1 V at tt: tau 0.3 ns with Cs = 2 pF;
*   XMB3 2 um so that g is halfway up within 0.8 ns of ph1d's rise; XMB9 0.3 um: as ph1d falls it returns its channel
*   charge to b and, through XMB8, to the input, so it is no larger than the kick needs; XMB10
*   0.3 um / 2 um, weak against XMB4 at the turn-off; the rest 1 um (XMB5 2 um).
* p side
XCBP bp_t bp_b cap_cmim w=11.5u l=11.5u
XMB1P bp_b ph1d_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2P bp_t bp_g vdd bp_t sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB3P bp_g bp_x bp_t bp_t sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB4P bp_x bp_g bp_t bp_t sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB5P bp_x vdd bp_k vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB9P bp_k ph1d bp_b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB10P bp_x bp_g bp_b vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB6P bp_g vdd bp_m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB7P bp_m ph1d_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB8P bp_b bp_g inp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP csl_p bp_g inp vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* n side (the same devices on inn)
XCBN bn_t bn_b cap_cmim w=11.5u l=11.5u
XMB1N bn_b ph1d_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2N bn_t bn_g vdd bn_t sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB3N bn_g bn_x bn_t bn_t sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB4N bn_x bn_g bn_t bn_t sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB5N bn_x vdd bn_k vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB9N bn_k ph1d bn_b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB10N bn_x bn_g bn_b vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB6N bn_g vdd bn_m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB7N bn_m ph1d_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB8N bn_b bn_g inn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN csl_n bn_g inn vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---- Cs right plates: vcmi in ph1, virtual ground in ph2 (0.3 V nodes: NMOS alone; 4 um is
* about 250 Ohm at slow, tau 0.5 ns on 2 pF) ----
XMSRP1 csr_p ph1 vcmi vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSRP2 csr_p ph2 vgp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSRN1 csr_n ph1 vcmi vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSRN2 csr_n ph2 vgn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- DAC: Cs left plates to the references in ph2 (dp = ph2d and y, dn = ph2d and not y).
* vrefp (0.94..1.06 V) through a PMOS alone, vrefn (0.14..0.26 V) through an NMOS alone: each
* has over 0.5 V of overdrive at the slow corner; 8 um PMOS / 4 um NMOS, tau < 1 ns on 2 pF ----
XMDP1 csl_p dp_b vrefp vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMDP2 csl_p dn vrefn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDN1 csl_n dn_b vrefp vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMDN2 csl_n dp vrefn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- Ch1 (a path, +r[n]): mid-rail transmission gates on 8.3 pF, 30 um NMOS + 40 um PMOS
* (the PMOS carries the upper half of the 0.22..0.86 V swing at 1.08 V); right plate NMOS 10 um
* (about 100 Ohm at 0.3 V, slow) ----
XM1SP1 rp ph1d c1l_p vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM1SP2 rp ph1d_b c1l_p vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM1SP3 c1r_p ph1 vcmi vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1DP1 c1l_p ph2d vcm vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM1DP2 c1l_p ph2d_b vcm vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM1DP3 c1r_p ph2 vgp vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1SN1 rn ph1d c1l_n vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM1SN2 rn ph1d_b c1l_n vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM1SN3 c1r_n ph1 vcmi vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1DN1 c1l_n ph2d vcm vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM1DN2 c1l_n ph2d_b vcm vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM1DN3 c1r_n ph2 vgn vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---- Ch2a (b path, half X, -r[n-1]): samples the opposite side's r (crossed) on ph1x, delivers
* on the next cycle's ph2x; sizes as Ch1 ----
XM2ASP1 rn ph1dx c2al_p vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM2ASP2 rn ph1dx_b c2al_p vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM2ASP3 c2ar_p ph1x vcmi vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2ADP1 c2al_p ph2dx vcm vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM2ADP2 c2al_p ph2dx_b vcm vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM2ADP3 c2ar_p ph2x vgp vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2ASN1 rp ph1dx c2al_n vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM2ASN2 rp ph1dx_b c2al_n vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM2ASN3 c2ar_n ph1x vcmi vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2ADN1 c2al_n ph2dx vcm vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM2ADN2 c2al_n ph2dx_b vcm vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM2ADN3 c2ar_n ph2x vgn vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---- Ch2b (half Y): as Ch2a on the y phases ----
XM2BSP1 rn ph1dy c2bl_p vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM2BSP2 rn ph1dy_b c2bl_p vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM2BSP3 c2br_p ph1y vcmi vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2BDP1 c2bl_p ph2dy vcm vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM2BDP2 c2bl_p ph2dy_b vcm vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM2BDP3 c2br_p ph2y vgp vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2BSN1 rp ph1dy c2bl_n vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM2BSN2 rp ph1dy_b c2bl_n vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM2BSN3 c2br_n ph1y vcmi vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2BDN1 c2bl_n ph2dy vcm vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM2BDN2 c2bl_n ph2dy_b vcm vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XM2BDN3 c2br_n ph2y vgn vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---- trim: Ct (37 fF) samples the opposite side's r and returns to vcm, through small
* transmission gates (1 um NMOS + 1.5 um PMOS: 100 kOhm at mid-rail, slow; tau 4 ns on Ct);
* tx reset to vcmi in ph1 ----
XMTSP1 rn ph1d ctl_p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTSP2 rn ph1d_b ctl_p vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMTDP1 ctl_p ph2d vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTDP2 ctl_p ph2d_b vcm vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMTXP tx_p ph1 vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTSN1 rp ph1d ctl_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTSN2 rp ph1d_b ctl_n vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMTDN1 ctl_n ph2d vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTDN2 ctl_n ph2d_b vcm vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMTXN tx_n ph1 vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bank nodes: on the Ch1 right plate when the bit is high, on vcmi when low (static, 0.3 V nodes:
* 1 um NMOS, at most 160 fF on a bit: tau under 1 ns)
XTI0 trim0_b trim0 vdd vss sg13g2_inv_1
XTI1 trim1_b trim1 vdd vss sg13g2_inv_1
XTI2 trim2_b trim2 vdd vss sg13g2_inv_1
XTI3 trim3_b trim3 vdd vss sg13g2_inv_1
XMK0P tb0_p trim0 c1r_p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJ0P tb0_p trim0_b vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK1P tb1_p trim1 c1r_p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJ1P tb1_p trim1_b vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK2P tb2_p trim2 c1r_p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJ2P tb2_p trim2_b vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK3P tb3_p trim3 c1r_p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJ3P tb3_p trim3_b vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK0N tb0_n trim0 c1r_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJ0N tb0_n trim0_b vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK1N tb1_n trim1 c1r_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJ1N tb1_n trim1_b vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK2N tb2_n trim2 c1r_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJ2N tb2_n trim2_b vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK3N tb3_n trim3 c1r_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJ3N tb3_n trim3_b vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- integrator reset: outputs shorted by a 10 um / 14 um gate (about 1 kOhm at mid-rail, slow:
* clears 8.3 pF in a few tens of ns), virtual grounds by a 2 um NMOS ----
XIRI int_rst_b int_rst vdd vss sg13g2_inv_1
XMR1 rp int_rst rn vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMR2 rp int_rst_b rn vdd sg13_lv_pmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMR3 vgp int_rst vgn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- estimated wire loads (schematic only; the layout's extraction replaces them) ----
* virtual grounds: about 300 um of Metal2 across the capacitor array, 30 fF each
Cwvgp vgp vss 30f
Cwvgn vgn vss 30f
* OTA outputs: about 600 um of Metal2 to the switches and the summer, 60 fF each
Cwrp rp vss 60f
Cwrn rn vss 60f
.ends resswitch
