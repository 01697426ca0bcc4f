* quantizer: single-bit comparator of the summer's output v = sp - sn.
*
* Two-stage preamplifier (NMOS pairs, diode plus cross-coupled PMOS loads), a regenerative
* (strong-arm) latch strobed by `latch`, decision gates that give the DAC selects
*   dp = ph2d AND y,  dn = ph2d AND NOT y  (and complements; each held to ph2d's fall),
* and a NOR RS latch holding dout = y (y = 1 when sp > sn).
*
* The latch outputs lp, ln are both precharged high while latch is low. The decision
* signals are taken from them, not from the RS latch:
*   yp = (lp low) AND (ln high),  yn = (ln low) AND (lp high),
* both through identical inverters, so yp and yn are both low in reset and while the latch
* is still unresolved (both outputs on the same side of the inverter threshold), and never
* both high: no DAC level is selected before the decision, and never a wrong one.
*
* Bias: ion_q (2 uA sourced by `bias`) into the diode Mb; each preamp tail mirrors it 1:1.
* With ion_q at zero, the tails are off and the logic is static: leakage only.
*
* Figures (schematic; quant bench, i.e. summer + quantizer, bench clock phases):
*                       tt       slow      fast
*   decide_ns          6.33      6.51      6.24   (strobe to dp/dn, |v| = 0.95 mV; ph2d
*                                                  itself rises 6 ns after the strobe)
*   i_q_ua             5.98      4.07      8.43   (own vdd pin, 0.2 pF on each DAC select)
*   offset_mv          0.05      0.05      0.05   (below the ramp's 0.18 mV step)
* Scratch runs (copies of the quant deck): the latch's own decision (strobe to yp) 1.7 ns
* at slow for 0.95 mV, both preamp stages a gain of about 22 there; with ion_q = 0 and
* every phase low, 2.5 nA at tt and 123 nA at fast, almost all kit-cell leakage (run
* before the two hold gates hp, hn were added).
*
* Ports
*   sp sn     input (summer's summing nodes), common mode near vcm
*   latch     strobe: high = regenerate (from ph1's fall to just before the next ph1)
*   ph2d      delayed ph2: the DAC-select window
*   ion_q     bias current input, 2 uA into a diode-connected NMOS
*   dp dp_b dn dn_b   DAC selects, full swing, each drives about 0.2 pF
*   dout      y, set after the decision, held through the next rising clk
*   vdd vss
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
* sp > sn: o2p > o2n, xa and lp fall: lp low = y high

* ---- decision gates (kit cells), one identical inverter on each latch output ----
XIa a lp vdd vss sg13g2_inv_1
XIb b ln vdd vss sg13g2_inv_1
XIab ab a vdd vss sg13g2_inv_1
XIbb bb b vdd vss sg13g2_inv_1
* yp = a AND NOT b = NOR(ab, b);  yn = b AND NOT a = NOR(bb, a)
XNyp yp ab b vdd vss sg13g2_nor2_1
XNyn yn bb a vdd vss sg13g2_nor2_1

* ---- DAC selects: dp = ph2d AND (yp OR dp), dn = ph2d AND (yn OR dn); 0.2 pF each ----
* The select rises with ph2d and the decision, then holds itself until ph2d falls, so the
* DAC switch opens on ph2d's edge even if the latch is reset earlier (the clock generator
* ends latch at clk's rise, before ph2d falls). yp and yn are never both high and each
* select can only be set by its own, so dp and dn are never both high.
XHp hp yp dp vdd vss sg13g2_nor2_1
XHn hn yn dn vdd vss sg13g2_nor2_1
* gp = NAND(NOT hp, ph2d)
XGp gp hp ph2d vdd vss sg13g2_nand2b_2
XGn gn hn ph2d vdd vss sg13g2_nand2b_2
* dp, dn: inv_4 into 0.2 pF (inv_4, not _8: half the leakage when powered down)
XDp dp gp vdd vss sg13g2_inv_4
XDn dn gn vdd vss sg13g2_inv_4
* complements: buffered copy of the NAND output, in parallel with dp (not behind it)
XDpb dp_b gp vdd vss sg13g2_buf_4
XDnb dn_b gn vdd vss sg13g2_buf_4

* ---- RS latch holding y: q = NOR(yn, qb), qb = NOR(yp, q) ----
XRq q yn qb vdd vss sg13g2_nor2_1
XRqb qb yp q vdd vss sg13g2_nor2_1
XDo dout qb vdd vss sg13g2_inv_1

* estimated wire loads on the latch outputs (short, but they set the regeneration)
Cwlp lp vss 1f
Cwln ln vss 1f
.ends quantizer
