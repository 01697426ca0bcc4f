* clkgen: non-overlapping clock generator
* Two phases with delayed phases, ping-pong gated phases, complements, the quantizer's latch
* strobe and the OTA's output-leg timing.
* Ports and figures: doc/interfaces.md and doc/blocks.md, section clkgen.
* 140 transistors, all hand-placed sg13_lv devices (no kit cells), plus rppd / cap_cmim timers.
* Fully static: every output and every switched internal node is driven at all times by a
* complementary gate, an on switch from a driven node, or a resistor from a driven node; no
* gate is overpowered by another (no ratioed write); every RC timer node has a reset device
* that puts it on a rail at the start of its interval; and every timer is read by a small
* threshold gate, so that no loaded gate takes a slow input. The only nodes that can be
* isolated are the series-stack nodes of the plain gates (a1m, a1n, x2m, a2m, ltm, lgp, lgn1,
* lgn2, and s1bn, s2n while en is low), each while both of its devices are off (how far they
* move in scratch runs: doc/blocks.md, section clkgen).
*
* Drivers are sized for the switch-gate loads the integrator estimates: ph1d, ph1d_b, ph2d,
* ph2d_b 0.4 pF; ph2, ph2_b 0.25 pF; ph1, ph1_b 0.1 pF; each gated phase and complement
* 0.25 pF; latch 50 fF; leg, leg_b 0.2 pF.
*
* Structure (each clock edge is one chain of static gates, with two RC waits in it)
*   ph1_b = NAND3(clk, en, f1s), ph1 = INV(ph1_b)
*   ph2   = NOR2(x2, g2s) with x2 = NAND2(NOT clk, en), ph2_b = INV(ph2)
*   Gap: f1 follows ph2d through an RC and is read by the inverter f1s; g2 follows ph1d_b
*   through an RC and is read by g2s. A phase rises only some 5 ns (tt) after the other
*   family's delayed phase has fallen (an RC of rppd and cap_cmim keeps it nearly
*   corner-flat, and it is taken from the driven outputs, so it holds for any load). Each RC
*   node has a reset device (f1 to vdd while ph2d is high, g2 to vss while ph1d is high).
*   Delayed phases: q1 is set to vdd at once while ph1 is high and released through an RC
*   towards ph1 when ph1 falls; qn1 = INV(q1) reads it, ph1d = INV(qn1), ph1d_b = INV(ph1d):
*   ph1d rises just after ph1 and falls ~3 ns after it. Likewise ph2d from q2.
*   Gated phases: each phase has a rail driver of its own for its X and Y copies (rp1, rp1d,
*   rp2, rp2d), steered by PMOS on the static selects: ph1x = rp1 through a PMOS on s1b,
*   pulled low by NMOS on ph1_b and on s1b; ph1x_b = INV(ph1x). Same for every gated phase.
*   No gated phase loads ph1, ph2, ph1d or ph2d, and no stack node exists in them.
*   X/Y select: two NAND set/reset latches written by the gated phases' complements:
*     s1 = NAND2(ph2x_b, s1b),  s1b = NAND3(ph2y_b, s1, en)   (steers the ph1 family)
*     s2 = NAND3(ph1y_b, s2b, en),  s2b = NAND2(ph1x_b, s2)   (steers the ph2 family)
*   so s1 is set in ph2x and cleared in ph2y, s2 set in ph1y and cleared in ph1x: s1 moves only
*   in ph2 and s2 only in ph1, when the phases they steer and their rails are low, so no gated
*   phase can glitch. Set and clear are never low together (X and Y of one phase exclude each
*   other). A cycle with ph1x has ph2y; the next has ph1y and ph2x. en low drives s1 = 0,
*   s2 = 1 through the NAND3s (first cycle ph1y, ph2x), also from the supply ramp on.
*   latch = NOR2(x2, ph1).
*   lgo = AOI22(ph1, h1, ph2, h2), leg = INV(lgo), leg_b = INV(leg): h1 = INV(e1),
*   e1 = INV(d1); d1 an RC held at vdd while ph1 is low and discharged into ph1_b while ph1 is
*   high (falls through the detector's threshold ~120 ns after ph1 rises); d2 the same from
*   ph2 and ph2_b, ~40 ns. The timers discharge, so a lower detector threshold at the slow
*   corner partly cancels the larger RC there; the long-channel detector e and the inverter h
*   give the AOI22 a clean edge.
*   Every RC capacitor goes to the rail at which its node sits while the block is off (g2,
*   d1, d2 to vdd; q1, q2, f1 to vss), and each output driver's input is a lightly loaded
*   node, so that no phase pulses while the supply ramps with en low.

.subckt clkgen clk en ph1 ph1_b ph2 ph2_b ph1d ph1d_b ph2d ph2d_b ph1x ph1x_b ph1dx ph1dx_b ph2x ph2x_b ph2dx ph2dx_b ph1y ph1y_b ph1dy ph1dy_b ph2y ph2y_b ph2dy ph2dy_b latch leg leg_b vdd vss

* ---------------- clock complement and x2 = NAND2(ckb, en) ----------------
* ckb drives only x2's two gates: small
XMckp ckb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMckn ckb clk vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* x2 drives ph2's 3 um / 1.5 um gate pair and the latch NOR
XMk2pa x2 ckb vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMk2pb x2 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMk2na x2 ckb x2m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk2nb x2m en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* estimated wiring of x2 (to the ph2 and latch gates)
Cwx2 x2 vss 3f

* ---------------- ph1_b = NAND3(clk, en, f1s), ph1 = INV(ph1_b) ----------------
* ph1_b: 0.1 pF output plus the ph1 and rp1 inverters, the two gated pull-downs, q1's reset
* and the d1 resistor (~0.13 pF); PMOS 1.2 um each (one alone pulls up), NMOS 2 um each (three in
* series); f1s, the last to arrive (it starts ph1), sits next to the output
XMa1pa ph1_b clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMa1pb ph1_b en vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMa1pc ph1_b f1s vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMa1na ph1_b f1s a1m vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa1nb a1m clk a1n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa1nc a1n en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ph1: 0.1 pF output plus the latch NOR, the q1 resistor, d1's precharge and the AOI22
* (~0.12 pF): 1.6 / 0.8 um
XMp1p ph1 ph1_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMp1n ph1 ph1_b vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* ---------------- ph2 = NOR2(x2, g2s), ph2_b = INV(ph2) ----------------
* ph2: 0.25 pF output plus ph2n, the q2 resistor, d2's precharge and the AOI22 (~0.28 pF);
* two 3 um PMOS in series (3, not 4 um: the x2 PMOS is the one off while en is low, and its
* width is off current); g2s, the last to arrive, next to the output
XMa2pa a2m x2 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMa2pb ph2 g2s a2m vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMa2na ph2 x2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMa2nb ph2 g2s vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ph2_b: 0.25 pF output plus the two gated pull-downs, q2's reset and the d2 resistor
* (~0.28 pF)
XMp2p ph2_b ph2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp2n ph2_b ph2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------- latch = NOR2(x2, ph1): 50 fF load ----------------
XMltpa ltm x2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMltpb latch ph1 ltm vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMltna latch x2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMltnb latch ph1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------- delayed phases ----------------
* q1: set to vdd while ph1 is high (0.6 um PMOS on ph1_b: q1's ~0.11 pF in about 1 ns, after
* ph1's rise; 0.6 not 1 um for off current), released through R ~29 kOhm (rppd 4 x 13 um)
* towards ph1 onto 0.11 pF (8.5 x 8.5 um, to vss: q1 sits low while the block is off); with
* qn1's threshold ph1d falls ~3.3 ns after ph1 (tt)
XMq1 q1 ph1_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRq1 q1 ph1 vss rppd w=0.5u l=13u b=3
XCq1 q1 vss cap_cmim w=8.5u l=8.5u
* qn1: the threshold gate on q1; small, so that the slow ramp meets ~1.5 fF of gate only and
* the loaded drivers behind it see a clean edge; its light load lets it follow the supply at
* power-up (ph1d stays low); drives ph1d (4 um) and the rail rp1d (2.5 um)
XMqn1p qn1 q1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMqn1n qn1 q1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* ph1d = INV(qn1): 0.4 pF output; PMOS 2.5 um (its rise is not timed, and it is off with
* full voltage while en is low)
XMd1p ph1d qn1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMd1n ph1d qn1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* ph1d_b = INV(ph1d): 0.4 pF output plus the two gated pull-downs and the g2 RC; NMOS 1 um
* (its fall starts the phase, not timed; 1 um for off current)
XMd1bp ph1d_b ph1d vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMd1bn ph1d_b ph1d vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* q2, qn2, ph2d, ph2d_b: the same for ph2 (ph2d also feeds the f1 RC)
XMq2 q2 ph2_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRq2 q2 ph2 vss rppd w=0.5u l=13u b=3
XCq2 q2 vss cap_cmim w=8.5u l=8.5u
XMqn2p qn2 q2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMqn2n qn2 q2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd2p ph2d qn2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMd2n ph2d qn2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMd2bp ph2d_b ph2d vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMd2bn ph2d_b ph2d vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------- gap feedback ----------------
* f1 follows ph2d through R ~72 kOhm (6 x 22.5 um) onto 0.11 pF (to vss); set to vdd by a
* 0.5 um PMOS while ph2d is high (~2 ns on 0.11 pF), so each wait starts from the rail;
* f1s reads it (its threshold near vdd / 2 is lower than the NAND3's it replaces, hence the
* longer R): the ph2-to-ph1 gap 5.0 ns at tt (scratch run, 8 clocks)
XRf1 ph2d f1 vss rppd w=0.5u l=22.5u b=5
XCf1 f1 vss cap_cmim w=8.5u l=8.5u
XMf1r f1 ph2d_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMf1sp f1s f1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMf1sn f1s f1 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* g2 follows ph1d_b through R ~57 kOhm (6 x 18 um) onto 0.11 pF (to vdd); reset to vss by a
* 0.5 um NMOS while ph1d is high; g2s reads it: ph2 rises when g2 has risen past g2s's
* threshold, the ph1-to-ph2 gap 5.3 ns at tt (scratch run, 8 clocks)
XRg2 ph1d_b g2 vss rppd w=0.5u l=18u b=5
XCg2 g2 vdd cap_cmim w=8.5u l=8.5u
XMg2r g2 ph1d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMg2sp g2s g2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMg2sn g2s g2 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ---------------- gated phases (0.25 pF each) ----------------
* Each phase has a rail driver of its own for its X and Y copies, steered by PMOS on the
* (static) selects: ph1x = rp1 through a PMOS on s1b, ph1y = rp1 through a PMOS on s1;
* an NMOS on the phase's complement pulls both low when the phase ends, an NMOS on the select
* complement holds the deselected copy low. Every node is driven at all times (the rail by
* its inverter, the copy through its on PMOS or its on NMOS), the select switches only while
* the phase and its rail are low, and nothing else loads the phase outputs. With en low the
* rails are low, so the steering PMOS have no voltage across them (no off current).
* Rails: PMOS 1.5 um (with the 3 um steering PMOS ph1x rises within ~2 ns of ph1 at tt; the
* rise is not timed, and the rails' PMOS are off with full voltage while en is low: 1.5 um
* keeps the block's off current at the replaced cell's 129 nA at fast), NMOS 1 um (the rail
* falls with its phase). rp1 = INV(ph1_b); rp1d = INV(qn1), with ph1d;
* rp2 = INV(ph2n), ph2n = INV(ph2) (small, so rp2 stays low while the supply ramps with en
* low); rp2d = INV(qn2), with ph2d.
XMrp1p rp1 ph1_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMrp1n rp1 ph1_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrp1dp rp1d qn1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMrp1dn rp1d qn1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp2np ph2n ph2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp2nn ph2n ph2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrp2p rp2 ph2n vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMrp2n rp2 ph2n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrp2dp rp2d qn2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMrp2dn rp2d qn2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* copies: steering PMOS 3 um; pull-down on the phase's complement 1.2 um (falls with the
* phase); deselect pull-down 0.3 um (only holds a low node); complement inverter 1.6 / 0.6 um
* for 0.25 pF (its NMOS edge starts the phase, not timed; 0.6 um for off current)
XMx1p ph1x s1b rp1 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMx1n ph1x ph1_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMx1s ph1x s1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMx1bp ph1x_b ph1x vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMx1bn ph1x_b ph1x vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMy1p ph1y s1 rp1 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMy1n ph1y ph1_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMy1s ph1y s1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMy1bp ph1y_b ph1y vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMy1bn ph1y_b ph1y vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdx1p ph1dx s1b rp1d vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMdx1n ph1dx ph1d_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdx1s ph1dx s1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdx1bp ph1dx_b ph1dx vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMdx1bn ph1dx_b ph1dx vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdy1p ph1dy s1 rp1d vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMdy1n ph1dy ph1d_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdy1s ph1dy s1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdy1bp ph1dy_b ph1dy vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMdy1bn ph1dy_b ph1dy vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMx2p ph2x s2b rp2 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMx2n ph2x ph2_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMx2s ph2x s2b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMx2bp ph2x_b ph2x vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMx2bn ph2x_b ph2x vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMy2p ph2y s2 rp2 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMy2n ph2y ph2_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMy2s ph2y s2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMy2bp ph2y_b ph2y vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMy2bn ph2y_b ph2y vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdx2p ph2dx s2b rp2d vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMdx2n ph2dx ph2d_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdx2s ph2dx s2b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdx2bp ph2dx_b ph2dx vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMdx2bn ph2dx_b ph2dx vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdy2p ph2dy s2 rp2d vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMdy2n ph2dy ph2d_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdy2s ph2dy s2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdy2bp ph2dy_b ph2dy vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMdy2bn ph2dy_b ph2dy vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---------------- X/Y select latches (NAND set/reset, static) ----------------
* Each select net drives two 3 um steering PMOS, two deselect NMOS and one latch gate,
* ~12 fF with its wiring: PMOS 0.5 um (0.3 um in the NAND2s, whose outputs are low while en is
* low: off current), series NMOS 0.6 um (two) and 0.8 um (three) settle it in about 1 ns
* against the ~190 ns it has. In each NMOS stack the write input (a gated phase's
* complement) sits at vss and the latch's own input at the output, and a 0.3 um PMOS on the
* write input ties the inner node to vdd while the write input is low: the inner node is the
* output of an inverter of the write input, driven at every moment (without it the node was
* left isolated after a write and kicked to -0.12 V, scratch run, tt)
* s1 = NAND2(ph2x_b, s1b): set in ph2x
XMs1pa s1 ph2x_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1pb s1 s1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1na s1 s1b s1m vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs1nb s1m ph2x_b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs1nc s1m ph2x_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* s1b = NAND3(ph2y_b, s1, en): cleared in ph2y, and s1 = 0 while en is low
XMs1bpa s1b ph2y_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs1bpb s1b s1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs1bpc s1b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs1bna s1b s1 s1bm vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMs1bnb s1bm ph2y_b s1bn vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMs1bnd s1bm ph2y_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1bnc s1bn en vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* s2 = NAND3(ph1y_b, s2b, en): set in ph1y, and s2 = 1 while en is low
XMs2pa s2 ph1y_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2pb s2 s2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2pc s2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2na s2 s2b s2m vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMs2nb s2m ph1y_b s2n vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMs2nd s2m ph1y_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2nc s2n en vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* s2b = NAND2(ph1x_b, s2): cleared in ph1x
XMs2bpa s2b ph1x_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2bpb s2b s2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2bna s2b s2 s2bm vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs2bnb s2bm ph1x_b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs2bnc s2bm ph1x_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* estimated wiring of the select nets (each runs to two steering PMOS, two deselect NMOS and
* a latch gate)
Cws1 s1 vss 3f
Cws1b s1b vss 3f
Cws2 s2 vss 3f
Cws2b s2b vss 3f

* ---------------- leg: ~120 ns from ph1's rise, ~40 ns from ph2's rise ----------------
* lgo = AOI22(ph1, h1, ph2, h2), internal: it drives only leg's inverter (3.6 um), so it
* follows the supply at power-up and leg stays low; PMOS 0.8 um (two in series), NMOS
* 0.6 um (two in series); the phases next to the output (they arrive last at leg's rise)
XMlgpa lgp ph1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMlgpb lgp h1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMlgpc lgo ph2 lgp vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMlgpd lgo h2 lgp vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMlgna lgo ph1 lgn1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlgnb lgn1 h1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlgnc lgo ph2 lgn2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlgnd lgn2 h2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* leg = INV(lgo): 0.2 pF plus leg_b's inverter; 1.6 / 0.8 um (its PMOS is off while en is
* low)
XMlp leg lgo vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMln leg lgo vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* leg_b = INV(leg): 0.2 pF
XMlbp leg_b leg vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMlbn leg_b leg vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* detectors: long channel for gain on the slow ramp and a small through current
XMe1p e1 d1 vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMe1n e1 d1 vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMe2p e2 d2 vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMe2n e2 d2 vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* h1, h2: second gain stage, so the AOI22 sees a clean edge; drive 2.8 um of gate
XMh1p h1 e1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMh1n h1 e1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMh2p h2 e2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMh2n h2 e2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* timer 1: d1 held at vdd while ph1 is low (0.5 um: recharges 0.5 pF well within ph2),
* discharged into ph1_b through R ~255 kOhm (rppd 24 x 20 um) onto 0.5 pF (18.3 um)
XMd1r d1 ph1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRd1 d1 ph1_b vss rppd w=0.5u l=20u b=23
XCd1 d1 vdd cap_cmim w=18.3u l=18.3u
* timer 2: d2 held at vdd while ph2 is low (0.5 um PMOS, as timer 1), discharged into
* ph2_b through R ~153 kOhm (16 x 18 um) onto 0.25 pF (13 um): tau ~38 ns
XMd2r d2 ph2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRd2 d2 ph2_b vss rppd w=0.5u l=18u b=15
XCd2 d2 vdd cap_cmim w=13u l=13u

.ends clkgen
