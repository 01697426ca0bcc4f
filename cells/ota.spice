* ota: block 1a, the resonator's amplifier.
* Fully differential folded cascode, PMOS input pair, gain-boosted NMOS cascodes,
* switched-capacitor CMFB, and output current legs gated by leg/leg_b that add slew current
* at the start of each phase.
*
* Ports and figures: doc/interfaces.md and doc/blocks.md, section ota.
* The modulator's benches simulate the drawn cell (layout/ota.tcl) as its C-only extraction;
* this schematic is its LVS reference and the netlist of the model's own check.
*
* Currents (design): tail 60 uA, top sources 5 uA/side, sinks 35 uA/side (= 30 + 5);
* the legs add 20 uA to the tail, 35 uA into each output and 45 uA to each sink, so that
* with the legs on each output can source and sink 40 uA (tail/2 = 40 uA, top + leg =
* 40 uA). The top legs feed the outputs directly, so the PMOS cascodes carry 5 uA at all
* times and their bias holds. Bias branches: iop 5 uA, vref 1.25 uA, vbpc ~1.5 uA,
* boosters 2 x 1.25 uA.
* Output legs: each leg is a current source with its source on the rail and a switch in its
* drain (the switch of the tail and top legs a PMOS on leg_b, of the sink legs an NMOS on
* leg). While a leg is off, its drain node (tls, tpsp, tpsn, nlsp, nlsn) is held at the rail
* by the leg's own channel (in triode at Vds = 0, its gate still biased), so no node of the
* legs is left floating in either state. The first cut switched the legs' sources instead;
* those nodes were then held only by leakage and junction capacitance while the leg was off
* and slammed to the rail at each leg edge, where the whole-modulator transients' failed
* Newton steps started (design note "ota: floating nodes of the output legs"). The legs'
* gates sit on their own lines (vblp, vbln), RC-filtered copies of iop/ion, so that their
* edges do not kick the core's bias lines.
* With ion = iop = 0 every mirror gate goes to its off rail (the leg lines follow through
* their 100 kOhm): all PMOS sources, NMOS sinks and bias branches are cut (power-down
* current not yet measured).
*
* Unit devices: PMOS current sources 6.25u/0.5u per 2.5 uA (0.2 uA/sq, vdsat ~0.12 V);
* NMOS current sources 5u/1u per 2.5 uA (0.5 uA/sq, vdsat ~0.12 V).
* Junction areas: as = ad = 0.3 um x W, ps = pd = W (shared fingers), estimated; the
* single-finger leg switches as = ad = 0.34 um x W, ps = pd = 2 (W + 0.34 um).
*
* Offset (estimate from device areas, kit Avt pmos 2.2 mV.um, nmos 3.9 mV.um):
*   input device 400u x 0.5u = 200 um^2 -> 0.16 mV; sink 70u x 1u = 70 um^2 -> 0.47 mV,
*   referred to the input by gm_sink/gm_in ~ 0.9 -> 0.42 mV; per pair sqrt(2) ->
*   sigma(Vos) ~ sqrt(2 (0.16^2 + 0.42^2)) ~ 0.64 mV (tops and boosters add < 0.1 mV).
*   The sink legs (90 um^2) add a DC error only while the legs are on.
*
.subckt ota vip vin vop von vsp vsn vcm ion iop ph1 ph1_b ph2 ph2_b leg leg_b vdd vss

* ---- bias: diodes for the two input currents, cascode gate biases ----
* ion diode: 2 NMOS units (5 uA); its gate vbn = node ion feeds the leg sinks (through
* vbln) and the vbpc branch, and is the CMFB reference for the sinks' gate.
XMNB  ion ion vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3p ad=3p ps=10u pd=10u
* iop diode: 2 PMOS units (5 uA); its gate vbp = node iop feeds all PMOS current sources.
XMPB  iop iop vdd vdd sg13_lv_pmos w=12.5u l=0.5u ng=2 as=3.75p ad=3.75p ps=12.5u pd=12.5u
* bias decoupling, 2 pF each (36.5u x 36.5u): holds the core's bias lines against what the
* phase edges couple in (the CMFB's Cr joins ion in ph2; the tail and top sources' drains
* jump at each phase start).
XCDP  iop vdd cap_cmim w=36.5u l=36.5u
XCDN  ion vss cap_cmim w=36.5u l=36.5u
* leg gate lines: vblp = iop and vbln = ion through 100 kOhm (0.5 um x 192 um rppd, 384 sq x
* 260 Ohm; no DC current flows, so the legs mirror exactly as before) with 1 pF to the rail
* (25.8u x 25.8u; with the legs' own gates ~2.5 pF, tau ~250 ns). At each leg edge the legs'
* drains swing by up to 0.5 V and move their gates' charge by some 50-70 fC: straight on
* ion/iop that kicked them by 8.5-20 mV (hold transient, tt, legs drain-switched but unfiltered);
* through this filter ion/iop stay within a few mV (doc/blocks.md, section ota).
XRLP  iop vblp vss rppd w=0.5u l=192u b=0
XCLP  vblp vdd cap_cmim w=25.8u l=25.8u
XRLN  ion vbln vss rppd w=0.5u l=192u b=0
XCLN  vbln vss cap_cmim w=25.8u l=25.8u
* kick compensation: leg rises when the legs turn on, while the drains' swing pulls vblp down
* and vbln up; 58 fF from leg onto vblp (6.22u x 6.22u) and 38 fF from leg_b onto vbln
* (5.03u x 5.03u) return about that charge, so the leg lines stay within a few mV of their
* DC level (without them the leg lines moved 30-35 mV / 15-18 mV and the legs ran some 20 %
* over their current while on: 134.5 uA average in the hold transient at tt against 117.8 uA,
* both with the first 8u/0.13u top switches).
XCKP  leg vblp cap_cmim w=6.22u l=6.22u
XCKN  leg_b vbln cap_cmim w=5.03u l=5.03u
* vref: half a PMOS unit (1.25 uA) into RBN sets the fold-node level that the cascode
* boosters hold: 1.25 uA x 112 kOhm ~ 0.15 V (0.16 V slow), just above the sinks' vdsat.
XMPBC vref iop vdd vdd sg13_lv_pmos w=3.125u l=0.5u ng=1 as=0.94p ad=0.94p ps=3.125u pd=3.125u
* RBN 112 kOhm: 0.5 um x 215 um rppd (430 sq x 260 Ohm)
XRBN  vref vss vss rppd w=0.5u l=215u b=0
* vbpc: half an NMOS unit (~1.5 uA with its drain at 0.6 V) from a PMOS replica of the top
* cascode (32u/0.5u, about the cascode's 96u/0.5u current density at 5 uA) under RBP: the
* top nodes sit ~1.5 uA x RBP ~ 0.12-0.16 V below vdd, above the top sources' vdsat.
XMNBC vbpc ion vss vss sg13_lv_nmos w=2.5u l=1u ng=1 as=0.75p ad=0.75p ps=2.5u pd=2.5u
XMPRC vbpc vbpc prc vdd sg13_lv_pmos w=32u l=0.5u ng=2 as=9.6p ad=9.6p ps=32u pd=32u
* RBP 112 kOhm: 0.5 um x 216 um rppd (432 sq x 260 Ohm). A shorter RBP (77 um) left the
* top sources at vds 0.08 V < vdsat at the slow corner and the swing at 0.16 V.
XRBP  vdd prc vss rppd w=0.5u l=216u b=0

* ---- input stage ----
* tail: 24 PMOS units = 60 uA (30 uA per input device; gm 0.83 mS tt, ota bench)
XMPT  tail iop vdd vdd sg13_lv_pmos w=150u l=0.5u ng=24 as=45p ad=45p ps=150u pd=150u
* tail leg: 8 units = +20 uA while leg is high (tail 80 uA -> 40 uA per side slew). Its switch
* XMPTS is in the drain, between tls and the tail node: a drop there only eats the leg's
* vsd headroom (>= 0.15 V at slow), it does not cut the current as a drop at the source of a
* weak-inversion leg does, so 8u/0.13u (< 10 mV at 20 uA) is enough. Off, tls sits at vdd
* through the leg's channel.
XMPTL tls vblp vdd vdd sg13_lv_pmos w=50u l=0.5u ng=8 as=15p ad=15p ps=50u pd=50u
XMPTS tail leg_b tls vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* input pair: 400u/0.5u = 200 um^2 each: at 0.04 uA/sq (weak inversion) gm/I ~ 27/V, so
* 30 uA gives gm ~ 0.8 mS; the area also sets the offset. Bulk tied to the tail (own
* well): no body effect at the 0.30 V input common mode, which keeps the tail's headroom.
* vip drives the fold node of the von side (vip up -> less current into foldn -> von down).
XMP1  foldn vip tail tail sg13_lv_pmos w=400u l=0.5u ng=40 as=120p ad=120p ps=400u pd=400u
XMP2  foldp vin tail tail sg13_lv_pmos w=400u l=0.5u ng=40 as=120p ad=120p ps=400u pd=400u

* ---- folding sinks (CMFB-controlled) and their legs ----
* sinks: 14 NMOS units = 35 uA (= 30 + 5), L = 1 um for output resistance and matching;
* their gate is the CMFB control node vctl (about vbn).
XMN1  foldp vctl vss vss sg13_lv_nmos w=70u l=1u ng=14 as=21p ad=21p ps=70u pd=70u
XMN2  foldn vctl vss vss sg13_lv_nmos w=70u l=1u ng=14 as=21p ad=21p ps=70u pd=70u
* sink legs: 18 units = +45 uA each while leg is high (35 top leg + 10 tail leg share),
* gate on vbln (a copy of vbn, not in the CM loop). Drain switch 8u/0.13u between nlsp and
* the fold node: Vgs ~0.9 V even at slow, < 10 mV at 45 uA out of the fold node's 0.15 V
* (the leg needs ~0.1 V); its junction adds ~3 fF to the fold node. Off, nlsp sits at vss
* through the leg's channel.
XMNL1 nlsp vbln vss vss sg13_lv_nmos w=90u l=1u ng=18 as=27p ad=27p ps=90u pd=90u
XMNS1 foldp leg nlsp vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNL2 nlsn vbln vss vss sg13_lv_nmos w=90u l=1u ng=18 as=27p ad=27p ps=90u pd=90u
XMNS2 foldn leg nlsn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---- output cascodes ----
* NMOS cascodes, gain-boosted. The kit's lv NMOS has an Early voltage of only ~1 V even
* at L = 1-2 um (gm/gds ~ 25-35), so a plain NMOS cascode over a 40 uA sink gives about
* 53-55 dB in all (first-try operating point, tt); a booster per side multiplies the
* NMOS-side output resistance by its gain (~20): 81 dB (ota bench, tt, schematic).
* Cascode 48u/0.5u: weak inversion at 5 uA, under 0.9 uA/sq at 80 uA while slewing.
XMNC1 vop gcp foldp vss sg13_lv_nmos w=48u l=0.5u ng=6 as=14.4p ad=14.4p ps=48u pd=48u
XMNC2 von gcn foldn vss sg13_lv_nmos w=48u l=0.5u ng=6 as=14.4p ad=14.4p ps=48u pd=48u
* Boosters: a 5-transistor amplifier per side that holds the fold node at vref and drives
* the cascode gate (inverting from the fold node). Tail half a PMOS unit (1.25 uA); PMOS
* pair 10u/0.5u at 0.63 uA (gm ~ 17 uS, gain ~ 20, unity gain ~ 25 MHz on the cascode gate,
* above the main loop's 5-6 MHz), bulk at vdd so that their sources sit high enough above
* the cascode gate (pair vsd ~ 0.18 V); NMOS mirror 2.5u/1u.
XMBT1 btp iop vdd vdd sg13_lv_pmos w=3.125u l=0.5u ng=1 as=0.94p ad=0.94p ps=3.125u pd=3.125u
XMBA1 gcp foldp btp vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3p ad=3p ps=10u pd=10u
XMBB1 bdp vref btp vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3p ad=3p ps=10u pd=10u
XMBD1 bdp bdp vss vss sg13_lv_nmos w=2.5u l=1u ng=1 as=0.75p ad=0.75p ps=2.5u pd=2.5u
XMBO1 gcp bdp vss vss sg13_lv_nmos w=2.5u l=1u ng=1 as=0.75p ad=0.75p ps=2.5u pd=2.5u
XMBT2 btn iop vdd vdd sg13_lv_pmos w=3.125u l=0.5u ng=1 as=0.94p ad=0.94p ps=3.125u pd=3.125u
XMBA2 gcn foldn btn vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3p ad=3p ps=10u pd=10u
XMBB2 bdn vref btn vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3p ad=3p ps=10u pd=10u
XMBD2 bdn bdn vss vss sg13_lv_nmos w=2.5u l=1u ng=1 as=0.75p ad=0.75p ps=2.5u pd=2.5u
XMBO2 gcn bdn vss vss sg13_lv_nmos w=2.5u l=1u ng=1 as=0.75p ad=0.75p ps=2.5u pd=2.5u
* PMOS cascodes: 96u/0.5u, deep weak inversion at 5 uA (vdsat ~0.1 V).
XMPC1 vop vbpc topp vdd sg13_lv_pmos w=96u l=0.5u ng=6 as=28.8p ad=28.8p ps=96u pd=96u
XMPC2 von vbpc topn vdd sg13_lv_pmos w=96u l=0.5u ng=6 as=28.8p ad=28.8p ps=96u pd=96u
* top sources: 2 PMOS units = 5 uA per side (class-A output current, low for gain and
* power; the legs carry the slew)
XMPS1 topp iop vdd vdd sg13_lv_pmos w=12.5u l=0.5u ng=2 as=3.75p ad=3.75p ps=12.5u pd=12.5u
XMPS2 topn iop vdd vdd sg13_lv_pmos w=12.5u l=0.5u ng=2 as=3.75p ad=3.75p ps=12.5u pd=12.5u
* top legs: 14 units = +35 uA into each output while leg is high. They feed the output, not
* the top node: through the PMOS cascode, 40 uA would need 70 mV more of its vsg and push
* the top sources into triode (first try: 25 uA of slew instead of 40). Drain switch
* 12u/0.3u between tpsp and the output, gate on leg_b (0 V while on): with the output high
* (0.86 V at slow) it is a ~0.7 kOhm switch (~25 mV at 35 uA, the leg keeps ~0.2 V of vsd);
* with the output low it works as a cascode whose source settles at its own vsg (~0.6 V),
* so the leg stays saturated over the whole swing. L = 0.3 um because the off switch is the
* one device between a rail-held node and the output: at 8u/0.13u its leakage (fast, 85 C)
* loaded the outputs and cost 1 dB of gain (76.46 against 77.48 dB, ota bench, fast).
* Off, tpsp sits at vdd through the leg's channel.
XMPL1 tpsp vblp vdd vdd sg13_lv_pmos w=87.5u l=0.5u ng=14 as=26.3p ad=26.3p ps=87.5u pd=87.5u
XMPW1 vop leg_b tpsp vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMPL2 tpsn vblp vdd vdd sg13_lv_pmos w=87.5u l=0.5u ng=14 as=26.3p ad=26.3p ps=87.5u pd=87.5u
XMPW2 von leg_b tpsn vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* ---- switched-capacitor CMFB ----
* Cc (0.5 pF each, 18.26u x 18.26u) couple the outputs to vctl; against the sinks' gates on
* vctl (0.66 pF, XMN1 + XMN2 at 35 uA and vds 0.15 V, tt, a plain ngspice AC run) the CM sense
* gain is ~0.6 (~0.7 in ph1, with Cr across Cc). Cr (0.25 pF, 12.9u x 12.9u) hold vcm - vbn:
* in ph2 they are charged between vcm and vbn, in ph1 they are put across Cc, so that in
* steady state vctl - vbn = vocm - vcm.
* The CM error left after each clock from power-up is about Cc/(Cc + Cr), less with the sinks'
* gates on vctl: 0.54-0.63 per clock here, 0.72-0.77 with the first cut's 1 pF (wake deck at
* fast, first wake). At the valid flag the output common mode was 2.78 / 4.72 / 2.06 mV off its
* settled value (tt / slow / fast) against 9.59 / 6.47 / 15.62 mV with 1 pF (wake bench, signoff
* sim --samples 0, drawn cell extracted; design note "Wake: output common mode at the valid
* flag"). Cc also loads the outputs: with 0.5 pF the ota bench at tt (extracted) reads ugf
* 5.50 MHz (5.13 with 1 pF), CM ugf 9.57 MHz and pm_cm 73.3 deg (12.23 MHz, 69.4 deg).
* Against it, with r held at 3.2 FS units the hold bench's output common mode sits 8-10 mV
* further from vcm (39.2 against 29.9 mV at tt) and its recharge error is 0.1-0.2 % of r worse.
* Cc, not Cr, was made smaller (a larger Cr was not run): a larger Cr would add to the charge
* that the outputs deliver in ph1 (Cr x r/2 per side) and to the kick on ion in ph2.
XCCP  vctl vsp cap_cmim w=18.26u l=18.26u
XCCN  vctl vsn cap_cmim w=18.26u l=18.26u
XCRP  crpa crpb cap_cmim w=12.9u l=12.9u
XCRN  crna crnb cap_cmim w=12.9u l=12.9u
* transmission gates 2u/0.13u NMOS + 4u/0.13u PMOS: ~80 kOhm at mid-rail at the slow corner,
* 2 x 80k x 0.25 pF = 40 ns against ~190 ns phases.
* ph1: Cr across Cc
XS1N  crpa ph1 vctl vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2u pd=2u
XS1P  crpa ph1_b vctl vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4u pd=4u
XS2N  crpb ph1 vsp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2u pd=2u
XS2P  crpb ph1_b vsp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4u pd=4u
XS3N  crna ph1 vctl vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2u pd=2u
XS3P  crna ph1_b vctl vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4u pd=4u
XS4N  crnb ph1 vsn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2u pd=2u
XS4P  crnb ph1_b vsn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4u pd=4u
* ph2: Cr between vbn (the sinks' reference gate voltage) and vcm
XS5N  crpa ph2 ion vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2u pd=2u
XS5P  crpa ph2_b ion vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4u pd=4u
XS6N  crpb ph2 vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2u pd=2u
XS6P  crpb ph2_b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4u pd=4u
XS7N  crna ph2 ion vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2u pd=2u
XS7P  crna ph2_b ion vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4u pd=4u
XS8N  crnb ph2 vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2u pd=2u
XS8P  crnb ph2_b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4u pd=4u

.ends ota
