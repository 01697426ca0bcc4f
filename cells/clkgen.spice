* clkgen: non-overlapping two-phase generator with delayed phases, ping-pong gated phases,
* complements, the quantizer's latch strobe and the OTA's output-leg timing.
* 103 transistors, all hand-placed sg13_lv devices (no kit cells), plus rppd / cap_cmim timers.
*
* Ports (all logic, vdd / vss levels)
*   clk      in   bench clock, 2.56 MHz, 50 % duty
*   en       in   high = run; low (no clock edge needed) forces every phase, latch and leg low,
*                 every complement high, and sets the X/Y select to a known state
*   ph1 ph1_b ph2 ph2_b ph1d ph1d_b ph2d ph2d_b              out
*   ph1x ph1x_b ph1dx ph1dx_b ph2x ph2x_b ph2dx ph2dx_b      out
*   ph1y ph1y_b ph1dy ph1dy_b ph2y ph2y_b ph2dy ph2dy_b      out
*   latch    out  high from ph1's fall until clk rises (before the next ph1)
*   leg leg_b out leg high for ~120 ns from ph1's rise and ~40 ns from ph2's rise
*   vdd vss
* Drivers are sized for the switch-gate loads the integrator estimates: ph1d, ph1d_b, ph2d,
* ph2d_b 0.4 pF; ph2, ph2_b 0.25 pF; ph1, ph1_b 0.1 pF; each gated phase and complement
* 0.25 pF; latch 50 fF; leg, leg_b 0.2 pF.
*
* Structure (each clock edge is one chain of single gates, with two RC waits in it)
*   ph1_b = NAND3(clk, en, f1), ph1 = INV(ph1_b)
*   ph2   = NOR2(x2, g2) with x2 = NAND2(NOT clk, en), ph2_b = INV(ph2)
*   f1 = ph2d_b through an RC, g2 = ph1d through an RC: a phase rises only some 4 ns after
*   the other family's delayed phase has fallen (the gap; an RC of rppd and cap_cmim keeps it
*   nearly corner-flat and it is taken from the driven outputs, so it holds for any load).
*   Delayed phases: q1 is pulled low at once by ph1 and released through an RC towards ph1_b;
*   ph1d = INV(q1) therefore rises with ph1 and falls ~3 ns after it; ph1d_b = INV(ph1d).
*   Likewise ph2d from q2.
*   Gated phases: ph1x = ph1 AND s1 is a NOR2(ph1_b, s1b) whose series PMOS on ph1_b is
*   the ph1 inverter's own PMOS: a PMOS on s1b passes ph1 onto ph1x, an NMOS on ph1_b and an
*   NMOS on s1b pull it low (3 devices); ph1x_b = INV(ph1x). Same for every gated phase.
*   X/Y select: two set/reset latches of cross-coupled weak inverters, written by the gated
*   phases themselves: s1 (gates the ph1 family) is set by ph2x and cleared by ph2y, s2 (gates
*   the ph2 family) is set by ph1y and cleared by ph1x. So s1 moves only in ph2 and s2 only in
*   ph1, when the phases they gate are low: no gated phase can glitch. A cycle with ph1x has
*   ph2y; the next has ph1y and ph2x. en low sets s1 = 0, s2 = 1 (first cycle ph1y, ph2x).
*   latch = NOR2(x2, ph1).
*   leg = OAI22(ph1_b, e1, ph2_b, e2), leg_b = INV(leg): e1 = INV(d1), d1 an RC held at vdd
*   while ph1 is low and discharged into ph1_b while ph1 is high (falls through the detector's
*   threshold ~120 ns after ph1 rises); d2 the same from ph2_b, ~40 ns, without a precharge
*   device (its RC recovers fully in the ~200 ns that ph2 is low). The timers discharge, so a
*   lower detector threshold at the slow corner partly cancels the larger RC there.
*   Every RC capacitor that sits high while the block is off goes to vdd, so that the nodes
*   follow the supply at power-up and no phase pulses while en is low.
* Figures from the schematic, bench clk (signoff sim, corners tt / slow / fast), bench loads
* as above: gap 4.46 / 5.90 / 3.76 ns, ph1d-ph2d delay 3.18 / 4.63 / 2.34 ns, ph2 width
* 185.4 / 180.4 / 188.0 ns, leg 120.1 / 137.0 / 100.9 ns (ph1) and 40.3 / 47.7 / 33.4 ns
* (ph2), supply power 27.0 / 22.5 / 34.3 uW, no glitch, off current 3.2 / 0.4 / 129 nA.
* Scratch runs (plain ngspice, tt): with the earlier 1 pF / 0.5 pF bench loads gap 4.66 ns,
* delay 4.33 ns, ph2 width 177.6 ns, 60.1 uW (run before the 3 fF wire estimates were added);
* a transient of clkgen and its loads over 20 clocks (reltol 1e-3, .tran 10n) takes 17-19 s
* on this machine against 36-48 s for the kit-cell design it replaces.

.subckt clkgen clk en ph1 ph1_b ph2 ph2_b ph1d ph1d_b ph2d ph2d_b ph1x ph1x_b ph1dx ph1dx_b ph2x ph2x_b ph2dx ph2dx_b ph1y ph1y_b ph1dy ph1dy_b ph2y ph2y_b ph2dy ph2dy_b latch leg leg_b vdd vss

* ---------------- clock complement and x2 = NAND2(ckb, en) ----------------
* ckb drives only x2's two gates: small
XMckp ckb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMckn ckb clk vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* x2 drives ph2's 6 um / 1.5 um gate pair and the latch NOR (clk to x2 0.13 ns, bench clk tt)
XMk2pa x2 ckb vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMk2pb x2 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMk2na x2 ckb x2m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk2nb x2m en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* estimated wiring of x2 (to the ph2 and latch gates)
Cwx2 x2 vss 3f

* ---------------- ph1_b = NAND3(clk, en, f1), ph1 = INV(ph1_b) ----------------
* ph1_b: 0.1 pF output plus the ph1 inverter, two gated pull-downs and the timer gates
* (~0.13 pF); PMOS 1.2 um each (one alone pulls up), NMOS 2 um each (three in series);
* f1, the last to arrive (it starts ph1), sits next to the output
XMa1pa ph1_b clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMa1pb ph1_b en vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMa1pc ph1_b f1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMa1na ph1_b f1 a1m vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa1nb a1m clk a1n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa1nc a1n en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ph1: 0.1 pF output and, through the pass PMOS, ph1x or ph1y (0.25 pF): ~0.4 pF
XMp1p ph1 ph1_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp1n ph1 ph1_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---------------- ph2 = NOR2(x2, g2), ph2_b = INV(ph2) ----------------
* ph2: 0.25 pF output plus ph2x or ph2y (0.25 pF) through the pass PMOS: ~0.55 pF; two
* 6 um PMOS in series (off together while en is low: stacked, low leakage); g2, the last
* to arrive, next to the output; its gate area is part of g2's RC
XMa2pa a2m x2 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMa2pb ph2 g2 a2m vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMa2na ph2 x2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMa2nb ph2 g2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* ph2_b: 0.25 pF output plus two gated pull-downs and the leg gates
XMp2p ph2_b ph2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMp2n ph2_b ph2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------- latch = NOR2(x2, ph1): 50 fF load ----------------
XMltpa ltm x2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMltpb latch ph1 ltm vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMltna latch x2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMltnb latch ph1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------- delayed phases ----------------
* q1: pulled low by ph1 (1 um: q1's ~0.12 pF in well under 1 ns), released through
* R ~18 kOhm (rppd 4 x 8 um) towards ph1_b onto 0.11 pF (8.5 x 8.5 um, to vdd): with the
* inverter's threshold ph1d falls ~3.2 ns after ph1 (tt)
XMq1 q1 ph1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRq1 q1 ph1_b vss rppd w=0.5u l=8u b=3
XCq1 q1 vdd cap_cmim w=8.5u l=8.5u
* ph1d: 0.4 pF output plus ph1dx or ph1dy (0.25 pF) through the pass PMOS: ~0.7 pF
XMd1p ph1d q1 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMd1n ph1d q1 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* ph1d_b: 0.4 pF output plus two gated pull-downs and the f-side RC
XMd1bp ph1d_b ph1d vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMd1bn ph1d_b ph1d vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* q2, ph2d, ph2d_b: the same for ph2
XMq2 q2 ph2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRq2 q2 ph2_b vss rppd w=0.5u l=8u b=3
XCq2 q2 vdd cap_cmim w=8.5u l=8.5u
XMd2p ph2d q2 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMd2n ph2d q2 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMd2bp ph2d_b ph2d vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMd2bn ph2d_b ph2d vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---------------- gap feedback ----------------
* f1 = ph2d_b through R ~51 kOhm (6 x 16 um) onto 0.11 pF: ph1 rises some 4.5 ns after the
* ph2 family is off (tt); the NAND3's threshold is high, so this R is the shorter one
XRf1 ph2d_b f1 vss rppd w=0.5u l=16u b=5
XCf1 f1 vdd cap_cmim w=8.5u l=8.5u
* g2 = ph1d through R ~57 kOhm (6 x 18 um) onto 0.11 pF plus ph2's 7.5 um of gate
XRg2 ph1d g2 vss rppd w=0.5u l=18u b=5
XCg2 g2 vss cap_cmim w=8.5u l=8.5u

* ---------------- gated phases (0.25 pF each) ----------------
* pass PMOS 3 um (in series with the phase driver's PMOS: ph1x rises within ~1 ns of ph1 at
* tt); pull-down on the phase's complement 1.2 um (falls with the phase); deselect pull-down
* 0.3 um (only holds a low node); complement inverter 1.6 / 0.8 um for 0.25 pF
XMx1p ph1x s1b ph1 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMx1n ph1x ph1_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMx1s ph1x s1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMx1bp ph1x_b ph1x vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMx1bn ph1x_b ph1x vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMy1p ph1y s1 ph1 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMy1n ph1y ph1_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMy1s ph1y s1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMy1bp ph1y_b ph1y vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMy1bn ph1y_b ph1y vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMdx1p ph1dx s1b ph1d vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMdx1n ph1dx ph1d_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdx1s ph1dx s1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdx1bp ph1dx_b ph1dx vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMdx1bn ph1dx_b ph1dx vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMdy1p ph1dy s1 ph1d vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMdy1n ph1dy ph1d_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdy1s ph1dy s1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdy1bp ph1dy_b ph1dy vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMdy1bn ph1dy_b ph1dy vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMx2p ph2x s2b ph2 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMx2n ph2x ph2_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMx2s ph2x s2b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMx2bp ph2x_b ph2x vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMx2bn ph2x_b ph2x vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMy2p ph2y s2 ph2 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMy2n ph2y ph2_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMy2s ph2y s2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMy2bp ph2y_b ph2y vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMy2bn ph2y_b ph2y vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMdx2p ph2dx s2b ph2d vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMdx2n ph2dx ph2d_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdx2s ph2dx s2b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdx2bp ph2dx_b ph2dx vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMdx2bn ph2dx_b ph2dx vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMdy2p ph2dy s2 ph2d vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMdy2n ph2dy ph2d_b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdy2s ph2dy s2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdy2bp ph2dy_b ph2dy vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMdy2bn ph2dy_b ph2dy vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* ---------------- X/Y select latches ----------------
* cross-coupled inverters 0.22 / 0.5 um: weak, so that a 0.5 / 0.13 um write NMOS (driven
* by a full-swing phase) or the 0.5 / 0.13 um en PMOS overrides them at every corner; still
* strong enough to move ~10 fF (4 gates + wiring) in a few ns, against ~190 ns available
XMs1p s1 s1b vdd vdd sg13_lv_pmos w=0.22u l=0.5u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMs1n s1 s1b vss vss sg13_lv_nmos w=0.22u l=0.5u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMs1bp s1b s1 vdd vdd sg13_lv_pmos w=0.22u l=0.5u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMs1bn s1b s1 vss vss sg13_lv_nmos w=0.22u l=0.5u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
* s1 := 1 in ph2x, s1 := 0 in ph2y, s1 := 0 while en is low
XMs1set s1b ph2x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs1clr s1 ph2y vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs1rst s1b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2p s2 s2b vdd vdd sg13_lv_pmos w=0.22u l=0.5u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMs2n s2 s2b vss vss sg13_lv_nmos w=0.22u l=0.5u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMs2bp s2b s2 vdd vdd sg13_lv_pmos w=0.22u l=0.5u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMs2bn s2b s2 vss vss sg13_lv_nmos w=0.22u l=0.5u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
* s2 := 1 in ph1y, s2 := 0 in ph1x, s2 := 1 while en is low
XMs2set s2b ph1y vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2clr s2 ph1x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2rst s2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* estimated wiring of the select nets (each runs to four gated-phase gates and a write gate)
Cws1 s1 vss 3f
Cws1b s1b vss 3f
Cws2 s2 vss 3f
Cws2b s2b vss 3f

* ---------------- leg: ~120 ns from ph1's rise, ~40 ns from ph2's rise ----------------
* leg = OAI22(ph1_b, e1, ph2_b, e2): 0.2 pF plus leg_b's inverter; PMOS 1.2 um (two in
* series), NMOS 0.8 um
XMlgpa leg ph1_b lgp1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMlgpb lgp1 e1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMlgpc leg ph2_b lgp2 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMlgpd lgp2 e2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMlgna leg ph1_b lgn vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMlgnb leg e1 lgn vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMlgnc lgn ph2_b vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMlgnd lgn e2 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* leg_b: 0.2 pF
XMlbp leg_b leg vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMlbn leg_b leg vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* detectors: long channel for gain on the slow ramp and a small through current
XMe1p e1 d1 vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMe1n e1 d1 vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMe2p e2 d2 vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMe2n e2 d2 vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* timer 1: d1 held at vdd while ph1 is low (0.5 um: recharges 0.5 pF well within ph2),
* discharged into ph1_b through R ~250 kOhm (rppd 24 x 19.6 um) onto 0.5 pF (18.3 um)
XMd1r d1 ph1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRd1 d1 ph1_b vss rppd w=0.5u l=19.6u b=23
XCd1 d1 vdd cap_cmim w=18.3u l=18.3u
* timer 2: d2 follows ph2_b through R ~147 kOhm (16 x 17.2 um) onto 0.25 pF (13 um):
* tau ~38 ns, back within 1 % of vdd before the next ph2
XRd2 d2 ph2_b vss rppd w=0.5u l=17.2u b=15
XCd2 d2 vdd cap_cmim w=13u l=13u

.ends clkgen
