* quantizer: single-bit comparator of the summer's output v = sp - sn.
*
* Two-stage preamplifier (NMOS pairs, diode plus cross-coupled PMOS loads), a regenerative
* (strong-arm) latch strobed by `latch`, decision gates that give the DAC selects
*   dp = ph2d AND y,  dn = ph2d AND NOT y  (and complements; each held to ph2d's fall),
* and a NOR RS latch holding dout = y (y = 1 when sp > sn).
*
* The latch outputs lp, ln and its inner nodes xa, xb, lt are all precharged high while
* latch is low. The decision signals are taken from lp, ln, not from the RS latch:
*   yp = (lp low) AND (ln high),  yn = (ln low) AND (lp high),
* both through identical inverters, so yp and yn are both low in reset and while the latch
* is still unresolved (both outputs on the same side of the inverter threshold), and never
* both high: no DAC level is selected before the decision, and never a wrong one.
* The logic after the latch is hand-placed and static, with no kit cells: every stack node
* is the output of an inverter of the stack's other input (a NOR2 is a PMOS on B fed from
* NOT A; an OAI21's NMOS stack node is pulled to vdd while its series input is low), so no
* node of the latch, the decision gates, the select drivers or the RS latch is ever left
* isolated, and no gate is overpowered by another.
*
* Bias: ion_q (2 uA sourced by `bias`) into the diode Mb; each preamp tail mirrors it 1:1.
* With ion_q at zero, the tails are off and the logic is static: leakage only.
*
* Ports and figures: doc/interfaces.md and doc/blocks.md, section quantizer.
.subckt quantizer sp sn latch ph2d ion_q dp dp_b dn dn_b dout vdd vss

* ---- bias ----
* diode 4/0.13 um: wide, so the tails need little Vds (stage 1's tail node is only about
* 0.2 V at slow, vcm 0.54 V); short, because at ff 85 C an off 0.13 um NMOS leaks about
* 1 nA/um against 8 nA/um at 0.5-1 um (Vds 0.5 V), and with ion_q at zero the tails still
* have the input pair's drop across them
XMb ion_q ion_q vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- preamp stage 1: gain about 4 to 5, 1 uA a side (both stages: 22 at slow) ----
* tail 2 uA, copy of the diode
XMt1 t1 ion_q vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* input pair 2/0.5 um: its gate and Miller capacitance loads the summing node and is
* nonlinear (the pair steers fully for large v), which bends v against the ideal sum;
* at 4/0.5 um the quant bench's sum error was 1.9 %, at 2/0.5 um 1.0 % (tt, schematic).
* Cost: 1 um^2 gives about 5.5 mV sigma of pair offset (3.9 mV um a device), i.e.
* 0.1 FS at the summing node, which the loop's DC gain (1/eps) suppresses.
XM1 o1n sp t1 vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 o1p sn t1 vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* loads: diode 3/0.5 um and cross-coupled 2/0.5 um: the cross pair cancels two thirds of
* the diode's conductance, gain about (Wd+Wx)/(Wd-Wx) = 5 set by a width ratio
XM3 o1n o1n vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4 o1p o1p vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM5 o1n o1p vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 o1p o1n vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- preamp stage 2: same gain, 1 uA a side ----
XMt2 t2 ion_q vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* input pair 4/0.5 um: its offset is divided by stage 1's gain
XM7 o2n o1p t2 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM8 o2p o1n t2 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM9 o2n o2n vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM10 o2p o2p vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM11 o2n o2p vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM12 o2p o2n vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* sp > sn: o1n falls, o1p rises; then o2n falls, o2p rises

* ---- regenerative latch (strong-arm), strobed by latch ----
* tail 2/0.13 um: fast first discharge at slow corner; no static current
XL0 lt latch vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair 1/0.13 um: small, its offset and kickback are divided by the preamp gain
XL1 xa o2p lt vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2 xb o2n lt vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cross-coupled inverters, 1 um NMOS and PMOS: regeneration time constant C/gm ~ 0.1 ns
XL3 lp ln xa vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL4 ln lp xb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL5 lp ln vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL6 ln lp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* precharge to vdd while latch is low: outputs and the inner nodes (no memory of the
* last decision); 0.5 um PMOS, a few ns to precharge at slow
XL7 lp latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL8 ln latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL9 xa latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL10 xb latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the tail node too: without it lt is held only by the input pair's subthreshold current
* while latch is low (it drifted to ~1.04 V, set by the preamp's output level); 0.5 um as
* the others. With lt at vdd the input pair carries no current in reset
XL11 lt latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* sp > sn: o2p > o2n, xa and lp fall: lp low = y high

* ---- decision gates: one identical inverter on each latch output ----
* a = NOT lp, b = NOT ln; sizes of a minimum kit inverter (0.74 / 1.12 um), the same on
* both outputs so that they load the latch equally
XIap a lp vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XIan a lp vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIbp b ln vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XIbn b ln vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* ab = NOT a, bb = NOT b
XIabp ab a vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XIabn ab a vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XIbbp bb b vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XIbbn bb b vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* yp = a AND NOT b = NOR(ab, b);  yn = b AND NOT a = NOR(bb, a)
* NOR2 whose stack node is driven: the vdd-side PMOS and an NMOS on the same input form an
* inverter (ypm = NOT ab), so the node is never isolated; kit nor2_1 sizes (1.12 / 0.74 um),
* stack-node NMOS 0.3 um (it only holds the node low)
XNyp1 ypm ab vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XNyp2 ypm ab vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNyp3 yp b ypm vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XNyp4 yp ab vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XNyp5 yp b vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XNyn1 ynm bb vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XNyn2 ynm bb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNyn3 yn a ynm vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XNyn4 yn bb vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XNyn5 yn a vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

* ---- DAC selects: dp = ph2d AND (yp OR dp), dn = ph2d AND (yn OR dn); 0.2 pF each ----
* The select rises with ph2d and the decision, then holds itself until ph2d falls, so the
* DAC switch opens on ph2d's edge even if the latch is reset earlier (the clock generator
* ends latch at clk's rise, before ph2d falls). yp and yn are never both high and each
* select can only be set by its own, so dp and dn are never both high.
* gp = NOT dp's next value = OAI21(yp, dp; ph2d): NMOS (yp || dp) in series with ph2d,
* 1.44 um each (the decision edge: gp falls, dp rises); PMOS on ph2d 2.24 um (ph2d's fall
* opens the switch); PMOS dp and yp in series, 0.6 um (they only hold gp high between ph2d's
* rise and the decision). Both stack nodes are driven: gpm = NOT dp through an NMOS on dp
* (0.3 um), gnk = vdd through a PMOS on ph2d (0.3 um) while ph2d is low
XGp1 gp ph2d vdd vdd sg13_lv_pmos w=2.24u l=0.13u as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XGp2 gpm dp vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XGp3 gp yp gpm vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XGp4 gpm dp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGp5 gp yp gpk vss sg13_lv_nmos w=1.44u l=0.13u as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
XGp6 gp dp gpk vss sg13_lv_nmos w=1.44u l=0.13u as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
XGp7 gpk ph2d vss vss sg13_lv_nmos w=1.44u l=0.13u as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
XGp8 gpk ph2d vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGn1 gn ph2d vdd vdd sg13_lv_pmos w=2.24u l=0.13u as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XGn2 gnm dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XGn3 gn yn gnm vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XGn4 gnm dn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGn5 gn yn gnk vss sg13_lv_nmos w=1.44u l=0.13u as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
XGn6 gn dn gnk vss sg13_lv_nmos w=1.44u l=0.13u as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
XGn7 gnk ph2d vss vss sg13_lv_nmos w=1.44u l=0.13u as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
XGn8 gnk ph2d vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* dp, dn = NOT gp, NOT gn into 0.2 pF: kit inv_4 sizes (4.48 / 2.96 um; not 8.96 / 5.92:
* half the off current when powered down)
XDpp dp gp vdd vdd sg13_lv_pmos w=4.48u l=0.13u as=1.523p ad=1.523p ps=9.64u pd=9.64u
XDpn dp gp vss vss sg13_lv_nmos w=2.96u l=0.13u as=1.006p ad=1.006p ps=6.6u pd=6.6u
XDnp dn gn vdd vdd sg13_lv_pmos w=4.48u l=0.13u as=1.523p ad=1.523p ps=9.64u pd=9.64u
XDnn dn gn vss vss sg13_lv_nmos w=2.96u l=0.13u as=1.006p ad=1.006p ps=6.6u pd=6.6u
* complements: two inverters from gp, in parallel with dp (not behind it); kit buf_4 sizes
* (first stage 1.68 / 0.74 um, output 4.48 / 2.96 um)
XEp1p gpi gp vdd vdd sg13_lv_pmos w=1.68u l=0.13u as=0.5712p ad=0.5712p ps=4.04u pd=4.04u
XEp1n gpi gp vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XEp2p dp_b gpi vdd vdd sg13_lv_pmos w=4.48u l=0.13u as=1.523p ad=1.523p ps=9.64u pd=9.64u
XEp2n dp_b gpi vss vss sg13_lv_nmos w=2.96u l=0.13u as=1.006p ad=1.006p ps=6.6u pd=6.6u
XEn1p gni gn vdd vdd sg13_lv_pmos w=1.68u l=0.13u as=0.5712p ad=0.5712p ps=4.04u pd=4.04u
XEn1n gni gn vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XEn2p dn_b gni vdd vdd sg13_lv_pmos w=4.48u l=0.13u as=1.523p ad=1.523p ps=9.64u pd=9.64u
XEn2n dn_b gni vss vss sg13_lv_nmos w=2.96u l=0.13u as=1.006p ad=1.006p ps=6.6u pd=6.6u

* ---- RS latch holding y: q = NOR(yn, qb), qb = NOR(yp, q) ----
* kit nor2_1 sizes; each stack node driven as in yp (qm = NOT yn, qbm = NOT yp)
XRq1 qm yn vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XRq2 qm yn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRq3 q qb qm vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XRq4 q yn vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XRq5 q qb vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XRqb1 qbm yp vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XRqb2 qbm yp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRqb3 qb q qbm vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XRqb4 qb yp vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XRqb5 qb q vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* dout = NOT qb: kit inv_1 sizes
XOp dout qb vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XOn dout qb vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

* estimated wire loads on the latch outputs (short, but they set the regeneration)
Cwlp lp vss 1f
Cwln ln vss 1f
.ends quantizer
