* clkgen: non-overlapping two-phase generator with delayed phases, ping-pong gated phases,
* complements, the quantizer's latch strobe and the OTA's output-leg timing.
*
* Ports (all logic, vdd / vss levels)
*   clk      in   bench clock, 2.56 MHz, 50 % duty
*   en       in   high = run; low (no clock edge needed) forces every phase, latch and leg low,
*                 every complement high, and resets the X/Y divide-by-two
*   ph1 ph1_b ph2 ph2_b ph1d ph1d_b ph2d ph2d_b              out, 1 pF loads
*   ph1x ph1x_b ph1dx ph1dx_b ph2x ph2x_b ph2dx ph2dx_b      out, 0.5 pF loads
*   ph1y ph1y_b ph1dy ph1dy_b ph2y ph2y_b ph2dy ph2dy_b      out, 0.5 pF loads
*   latch    out  high from ph1's fall until clk rises (before the next ph1), 50 fF
*   leg leg_b out high for ~120 ns from ph1's rise and ~40 ns from ph2's rise, 0.2 pF
*   vdd vss
*
* Structure
*   p1 = clk AND fb1 AND en, p2 = clkb AND fb2 AND en (logic-level phases). fb1 is high only
*   when ph2d, ph2dx and ph2dy are all low (a NOR of the driven outputs), fb2 likewise for
*   the ph1d family: each phase rises only after every delayed phase of the other is low.
*   p1d, p2d: p1, p2 delayed by an rppd / cap_cmim RC (2-4 ns, nearly corner-flat).
*   Each output pair: phase_b = NAND2(p, select) and phase = INV(phase_b), so phase_b rises
*   before phase falls and the feedback, taken from the true phase, covers both.
*   X/Y select: two kit D latches in a ring, s2 <- not s1 while p1 is high, s1 <- s2 while
*   p2 is high. s1 gates the ph1 family (ph1x = ph1 s1), s2 the ph2 family (ph2x = ph2 s2):
*   s1 moves only while p2 is high (the ph1 family is then low), s2 only while p1 is high,
*   so no gated phase can glitch. A cycle with ph1x has ph2y; the next has ph1y and ph2x.
*   leg: two RC timers (rppd + cap_cmim, discharged from vdd from p's rise, recharged at
*   once by a PMOS while p is low) read by a long-channel inverter.
* Figures from the schematic, bench clk (signoff sim, corners tt / slow / fast):
*   gap 5.07 / 8.60 / 3.70 ns, ph1d-ph2d delay 3.60 / 4.99 / 2.86 ns, ph2 width 184.1 / 177.0 /
*   187.3 ns, leg 122.6 / 137.5 / 103.3 ns (ph1) and 41.9 / 45.6 / 35.8 ns (ph2), supply power
*   59.3 / 50.7 / 71.3 uW with the bench loads, no glitch, off current 6.5 / 0.9 / 205 nA.

.subckt clkgen clk en ph1 ph1_b ph2 ph2_b ph1d ph1d_b ph2d ph2d_b ph1x ph1x_b ph1dx ph1dx_b ph2x ph2x_b ph2dx ph2dx_b ph1y ph1y_b ph1dy ph1dy_b ph2y ph2y_b ph2dy ph2dy_b latch leg leg_b vdd vss
* input buffering and en complement (kit gates, minimum size: light loads)
XIEN enb en vdd vss sg13g2_inv_1
XIC1 ckb clk vdd vss sg13g2_inv_1
XIC2 ck ckb vdd vss sg13g2_inv_1

* ---------------- non-overlap core ----------------
XA1 a1 ck fb1 en vdd vss sg13g2_nand3_1
XA2 a2 ckb fb2 en vdd vss sg13g2_nand3_1
* p1, p2 fan out to 8 gate inputs and two RC drivers: inv_2
XP1 p1 a1 vdd vss sg13g2_inv_2
XP2 p2 a2 vdd vss sg13g2_inv_2
* estimated wiring on the p nets (fan-out across the block)
Cwp1 p1 vss 5f
Cwp2 p2 vss 5f
* feedback: high only when every delayed phase of the other family is low
XF1 fb1r ph2d ph2dx ph2dy vdd vss sg13g2_nor3_1
XF2 fb2r ph1d ph1dx ph1dy vdd vss sg13g2_nor3_1
* feedback RC (~1 ns, rppd / cap_cmim, nearly corner-flat): sets the gap >= 3 ns at fast
XRF1 fb1r fb1 vss rppd w=0.5u l=8u b=3
XCF1 fb1 vss cap_cmim w=8.5u l=8.5u
XRF2 fb2r fb2 vss rppd w=0.5u l=8u b=3
XCF2 fb2 vss cap_cmim w=8.5u l=8.5u

* ---------------- delayed phases: RC of ~3 ns, rppd and cap_cmim (corner spread ~ +-20 %) ----
XD1A p1n p1 vdd vss sg13g2_inv_1
XRD1 p1n q1 vss rppd w=0.5u l=8u b=3
XCD1 q1 vss cap_cmim w=12u l=12u
XD1B p1d q1 vdd vss sg13g2_inv_2
XD2A p2n p2 vdd vss sg13g2_inv_1
XRD2 p2n q2 vss rppd w=0.5u l=8u b=3
XCD2 q2 vss cap_cmim w=12u l=12u
XD2B p2d q2 vdd vss sg13g2_inv_2

* ---------------- X/Y select: divide-by-two of two latches, reset by en ----------------
XL1 s1 s2 p2 en vdd vss sg13g2_dlhrq_1
XL2 s2 s1b p1 en vdd vss sg13g2_dlhrq_1
XS1 s1b s1 vdd vss sg13g2_inv_1
XS2 s2b s2 vdd vss sg13g2_inv_1
* ---------------- output pairs ----------------
* phase_b: kit NAND2 (its NMOS stack is off while en is low: low leakage with phase_b high).
* phase: an inverter whose PMOS is in series with one gated by enb, so that with en low (phase
* low) two off PMOS are stacked: ~2.5 nA instead of ~15 nA at ff 1.32 V 85 C.
* 1 pF: nand2_2 and PMOS 6u + 6u, NMOS 3u (edges ~2 ns at tt); 0.5 pF: nand2_1, 3u + 3u, 1.5u.
XNph1 ph1_b p1 en vdd vss sg13g2_nand2_2
XMAph1 hph1 enb vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMBph1 ph1 ph1_b hph1 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNph1 ph1 ph1_b vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNph1d ph1d_b p1d en vdd vss sg13g2_nand2_2
XMAph1d hph1d enb vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMBph1d ph1d ph1d_b hph1d vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNph1d ph1d ph1d_b vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNph2 ph2_b p2 en vdd vss sg13g2_nand2_2
XMAph2 hph2 enb vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMBph2 ph2 ph2_b hph2 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNph2 ph2 ph2_b vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNph2d ph2d_b p2d en vdd vss sg13g2_nand2_2
XMAph2d hph2d enb vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMBph2d ph2d ph2d_b hph2d vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNph2d ph2d ph2d_b vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNph1x ph1x_b p1 s1 vdd vss sg13g2_nand2_1
XMAph1x hph1x enb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMBph1x ph1x ph1x_b hph1x vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNph1x ph1x ph1x_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNph1dx ph1dx_b p1d s1 vdd vss sg13g2_nand2_1
XMAph1dx hph1dx enb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMBph1dx ph1dx ph1dx_b hph1dx vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNph1dx ph1dx ph1dx_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNph1y ph1y_b p1 s1b vdd vss sg13g2_nand2_1
XMAph1y hph1y enb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMBph1y ph1y ph1y_b hph1y vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNph1y ph1y ph1y_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNph1dy ph1dy_b p1d s1b vdd vss sg13g2_nand2_1
XMAph1dy hph1dy enb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMBph1dy ph1dy ph1dy_b hph1dy vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNph1dy ph1dy ph1dy_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNph2x ph2x_b p2 s2 vdd vss sg13g2_nand2_1
XMAph2x hph2x enb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMBph2x ph2x ph2x_b hph2x vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNph2x ph2x ph2x_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNph2dx ph2dx_b p2d s2 vdd vss sg13g2_nand2_1
XMAph2dx hph2dx enb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMBph2dx ph2dx ph2dx_b hph2dx vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNph2dx ph2dx ph2dx_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNph2y ph2y_b p2 s2b vdd vss sg13g2_nand2_1
XMAph2y hph2y enb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMBph2y ph2y ph2y_b hph2y vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNph2y ph2y ph2y_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNph2dy ph2dy_b p2d s2b vdd vss sg13g2_nand2_1
XMAph2dy hph2dy enb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMBph2dy ph2dy ph2dy_b hph2dy vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNph2dy ph2dy ph2dy_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---------------- latch strobe: NOR(ck, ph1, enb), 50 fF load ----------------
XLT latch ck ph1 enb vdd vss sg13g2_nor3_1

* ---------------- leg: ~120 ns from ph1's rise, ~40 ns from ph2's rise ----------------
* timer 1: r1 held at vdd while p1 is low (XMR1), discharged through XRT1 into t1a = not p1
XT1 t1a p1 vdd vss sg13g2_inv_1
XMR1 r1 p1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* R = ~135 kOhm (14 x 18.4 um serpentine), C = 1.0 pF: ~120 ns with the detector's threshold
XRT1 r1 t1a vss rppd w=0.5u l=18.4u b=13
XCT1 r1 vss cap_cmim w=26u l=26u
* detector: long channel to limit its through current on the slow ramp
XMT1P t1m r1 vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMT1N t1m r1 vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT1B t1n t1m vdd vss sg13g2_inv_1
XL1N l1 p1 t1n vdd vss sg13g2_nand2_1
* timer 2: same, ~40 ns (R ~ 95 kOhm, 14 x 13 um; C = 0.5 pF)
XT2 t2a p2 vdd vss sg13g2_inv_1
XMR2 r2 p2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRT2 r2 t2a vss rppd w=0.5u l=13u b=13
XCT2 r2 vss cap_cmim w=18u l=18u
XMT2P t2m r2 vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMT2N t2m r2 vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT2B t2n t2m vdd vss sg13g2_inv_1
XL2N l2 p2 t2n vdd vss sg13g2_nand2_1
* leg = either timer window open; 0.2 pF loads
XLEG leg l1 l2 vdd vss sg13g2_nand2_2
XLEGB leg_b leg vdd vss sg13g2_inv_2

.ends clkgen
