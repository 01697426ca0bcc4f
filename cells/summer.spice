* summer: passive switched-capacitor summer ahead of the quantizer.
*
* Per side it forms, by charge sharing on the floating summing node sp (sn),
*   v = x + c r[n] + d r[n-1],  c = 2, d = -1  (FS units, r = OTA output / k1, k1 = 0.24)
* with Cx : Cc : Cd = 70 : 583 : 292 fF  (Cc/Cx = c/k1, Cd/Cx = |d|/k1).
*
* ph2 (reset): both plates of Cx and Cc and the summing node go to vcm, so Cx and Cc
*   hold no charge. Reset level = vcm (the preamp's NMOS pair works with its input at
*   mid-rail at every corner).
* ph1 (signal-side switches on ph1d): Cx's bottom plate goes to x, Cc's to r[n]. Cd is two
*   halves, X and Y. In ph1x the X half samples r[n] (plate a on rp through ph1dx, plate b
*   on vcm through ph1x, which opens first); in the next cycle's ph1 (ph1y) plate a goes to
*   vcm and plate b onto the summing node of the same side. The flip gives the minus sign:
*     (sp - vcm)(Cx + Cc + Cd + Cpar) = Cx (xp - vcm) + Cc (rp[n] - vcm) - Cd (rp[n-1] - vcm)
*   so sp - sn = (Cx x + Cc r[n] - Cd r[n-1]) / Ctot in volts: the sum, attenuated by
*   Ctot = 945 fF plus the preamp's input; only its sign is used, every ratio is kept.
*   The Y half does the same one cycle later. Plate a is always driven and plate b sits at
*   vcm whenever it is off the summing node, so no plate parasitic shifts d (an earlier
*   version, which carried Cd's sampled plate over to the other summing node, had d
*   high: doc/notes/summer-cd-parasitic.md).
* End of ph1: the quantizer strobes at ph1's fall; ph1x (ph1y) then opens only plate b's
*   vcm switch (signal-free charge), and every switch that touches a summing node or an
*   input opens 2-4 ns later on ph1d, ph1dx, ph1dy, so v is held at the strobe.
*
* Switches: transmission gates (NMOS gate on the phase, PMOS on its complement), all
* mid-rail, sized for the slow corner (ss, 1.08 V, -40 C), where a 1 um / 0.13 um gate is
* about 167 kOhm. Junction areas as the kit's standard cells draw them (0.34 um
* diffusion; with ng=2 the cap-side drain is the shared middle strip).
* Capacitors: cap_cmim; sizes include the model's 0.04 fF/um edge term. Top plate (plus)
* on the summing-node side, bottom plate (minus, the larger parasitic in layout) on the
* driven side.
*
* Loading on rp (rn) during ph1, per side: Cc into the summing node (Cc in series with
* Cx + Cd + the preamp, about 0.24 pF) and one Cd half (0.292 pF to vcm). Both start each
* ph1 at vcm, so the charge drawn is differential: at most about
* 0.53 pF x 0.31 V = 0.17 pC per side with |r| = 3.2 FS units.
*
* The quant bench's sum error is the preamp input's nonlinear capacitance
* (doc/notes/quantizer-input-capacitance.md); Cc = 19.67 um square brings c to 2.000 by the
* sizes.
* Ports and figures: doc/interfaces.md and doc/blocks.md, section summer.
.subckt summer xp xn rp rn sp sn vcm ph1d ph1d_b ph1x ph1x_b ph1dx ph1dx_b ph1y ph1y_b ph1dy ph1dy_b
+ ph2 ph2_b vdd vss

* ---- capacitors (per side) ----
* Cx 70 fF: 6.78 um square, 1.5 fF/um^2 x 45.97 um^2 + 0.04 fF/um x 27.1 um
XCxp sp txp cap_cmim w=6.78u l=6.78u
XCxn sn txn cap_cmim w=6.78u l=6.78u
* Cc 583.7 fF = (c/k1) x 70.04 fF: 19.67 um square
XCcp sp tcp cap_cmim w=19.67u l=19.67u
XCcn sn tcn cap_cmim w=19.67u l=19.67u
* Cd 292 fF = (|d|/k1) Cx: 13.90 um square; plus (top) on plate b, which joins the
* summing node, minus (bottom, the larger parasitic in layout) on plate a, always driven
XCdxp bxp axp cap_cmim w=13.90u l=13.90u
XCdxn bxn axn cap_cmim w=13.90u l=13.90u
XCdyp byp ayp cap_cmim w=13.90u l=13.90u
XCdyn byn ayn cap_cmim w=13.90u l=13.90u

* ---- ph1d: top plates to the signals ----
* Cx to x: 2 um gate, 84 kOhm x about 70 fF = 6 ns at slow
XMxp1 txp ph1d xp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMxp2 txp ph1d_b xp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMxn1 txn ph1d xn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMxn2 txn ph1d_b xn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Cc to r: 6 um gate, 28 kOhm x about 0.3 pF = 8 ns at slow
XMcp1 tcp ph1d rp vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMcp2 tcp ph1d_b rp vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMcn1 tcn ph1d rn vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMcn2 tcn ph1d_b rn vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u

* ---- ph2: reset to vcm ----
* Cx top: 2 um gate (70 fF)
XRxp1 txp ph2 vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRxp2 txp ph2_b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRxn1 txn ph2 vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRxn2 txn ph2_b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Cc top: 8 um gate; with the summing-node gate in series, 42 kOhm x 0.4 pF = 17 ns
* at slow, 10 time constants in ph2 (residue < 0.1 mV of a 0.3 V step)
XRcp1 tcp ph2 vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XRcp2 tcp ph2_b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XRcn1 tcn ph2 vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XRcn2 tcn ph2_b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
* summing node: 8 um gate (same reason)
XRsp1 sp ph2 vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XRsp2 sp ph2_b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XRsn1 sn ph2 vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XRsn2 sn ph2_b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

* ---- Cd halves: flipped, parasitic-insensitive ----
* Sampling (half X in ph1x/ph1dx): plate a on r (signal side, ph1dx), plate b on vcm
*   (ph1x, opens first: bottom-plate sampling, the signal-side gate's charge goes to r).
* Delivery (half X in ph1y/ph1dy, the next cycle): plate a to vcm, plate b onto the
*   summing node of the SAME side: the flip gives the minus sign,
*     charge on plate b = Cd (vcm - rp[n-1])  ->  - Cd (rp[n-1] - vcm) on sp.
* Plate a is driven in both phases and plate b sits at vcm (signal-free) whenever it is
* not on the summing node, so neither plate's parasitic shifts d (it only attenuates).
* All gates 4 um: 42 kOhm x 0.29 pF = 12 ns at slow, 15 time constants in ph1.
* half X, p side
XSxp1 axp ph1dx rp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSxp2 axp ph1dx_b rp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBxp1 bxp ph1x vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBxp2 bxp ph1x_b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAxp1 axp ph1dy vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAxp2 axp ph1dy_b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDxp1 bxp ph1dy sp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDxp2 bxp ph1dy_b sp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* half X, n side
XSxn1 axn ph1dx rn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSxn2 axn ph1dx_b rn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBxn1 bxn ph1x vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBxn2 bxn ph1x_b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAxn1 axn ph1dy vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAxn2 axn ph1dy_b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDxn1 bxn ph1dy sn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDxn2 bxn ph1dy_b sn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* half Y, p side (samples in ph1y/ph1dy, delivers in ph1dx)
XSyp1 ayp ph1dy rp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSyp2 ayp ph1dy_b rp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XByp1 byp ph1y vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XByp2 byp ph1y_b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAyp1 ayp ph1dx vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAyp2 ayp ph1dx_b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDyp1 byp ph1dx sp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDyp2 byp ph1dx_b sp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* half Y, n side
XSyn1 ayn ph1dy rn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSyn2 ayn ph1dy_b rn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XByn1 byn ph1y vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XByn2 byn ph1y_b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAyn1 ayn ph1dx vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAyn2 ayn ph1dx_b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDyn1 byn ph1dx sn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDyn2 byn ph1dx_b sn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* estimated wire load of each summing node (runs to the quantizer): 3 fF
Cwsp sp vss 3f
Cwsn sn vss 3f
.ends summer
