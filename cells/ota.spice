* ota: block 1a, the resonator's amplifier.
* Fully differential folded cascode, PMOS input pair, switched-capacitor CMFB, and output
* current legs gated by leg/leg_b that add slew current at the start of each phase.
*
* Ports
*   vip vin   inputs (the virtual ground), common mode vcmi = 0.30 V
*   vop von   outputs, common mode vcm; vop - von = +A (vip - vin): close the loop from vop
*             to vin and from von to vip
*   vsp vsn   CMFB sense inputs: wire vsp to the vop net and vsn to the von net in the parent
*             (kept apart so that a bench can break the CM loop at the outputs)
*   vcm       output common-mode reference (bench reference, vdd/2)
*   ion       ion_ota: 5 uA sourced by bias into the NMOS diode MNB (node about 0.25-0.45 V)
*   iop       iop_ota: 5 uA sunk by bias from the PMOS diode MPB (node about vdd-0.4 V)
*   ph1 ph1_b ph2 ph2_b   clock phases and complements (CMFB: Cr across Cc in ph1,
*             refreshed between vcm and vbn in ph2)
*   leg leg_b output current legs on while leg is high (first ~120 ns of ph1, ~40 ns of ph2)
*   vdd vss   supply
*
* Currents (design, tt): tail 70 uA, top sources 7.5 uA/side, sinks 42.5 uA/side; legs add
* 10 uA to the tail, 32.5 uA to each top and 37.5 uA to each sink, so that with the legs on
* each output can source and sink 40 uA (tail/2 = top = 40 uA). Bias branches: iop 5 uA,
* two cascode-bias branches 2.5 uA each. Static from vdd 95 uA legs off, 170 uA legs on.
* With ion = iop = 0 every mirror gate goes to its off rail and no branch conducts.
*
* Unit devices: PMOS current sources 6.25u/0.5u per 2.5 uA (0.2 uA/sq, vdsat about 0.11 V);
* NMOS current sources 5u/1u per 2.5 uA (0.5 uA/sq, vdsat about 0.12 V).
* Junction areas: as = ad = 0.3 um x W, ps = pd = W (shared fingers), estimated.
*
* Offset (estimate from device areas, kit Avt pmos 2.2 mV.um, nmos 3.9 mV.um):
*   input device 200u x 0.5u = 100 um^2 -> 0.22 mV; sink 85u x 1u = 85 um^2 -> 0.42 mV,
*   referred to the input by gm_sink/gm_in ~ 0.9 -> 0.38 mV; per pair sqrt(2) ->
*   sigma(Vos) ~ sqrt(2 (0.22^2 + 0.38^2)) ~ 0.62 mV (top sources add < 0.1 mV).

.subckt ota vip vin vop von vsp vsn vcm ion iop ph1 ph1_b ph2 ph2_b leg leg_b vdd vss

* ---- bias: diodes for the two input currents, cascode gate biases ----
* ion diode: 2 NMOS units (5 uA); its gate vbn = node ion feeds the leg sinks and the
* vbpc branch, and is the CMFB reference for the sinks' gate.
XMNB  ion ion vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3p ad=3p ps=10u pd=10u
* iop diode: 2 PMOS units (5 uA); its gate vbp = node iop feeds all PMOS current sources.
XMPB  iop iop vdd vdd sg13_lv_pmos w=12.5u l=0.5u ng=2 as=3.75p ad=3.75p ps=12.5u pd=12.5u
* bias decoupling, 2 pF each (36.5u x 36.5u): the leg switches kick the mirror gates through
* the legs' gate-source capacitance at every phase start; this holds the kick to a few mV.
XCDP  iop vdd cap_cmim w=36.5u l=36.5u
XCDN  ion vss cap_cmim w=36.5u l=36.5u
* vref: 1 PMOS unit (2.5 uA) into RBN sets the fold-node level that the cascode boosters
* hold: 2.5 uA x 56 kOhm ~ 0.14 V, just above the sinks' vdsat (0.12 V).
XMPBC vref iop vdd vdd sg13_lv_pmos w=3.125u l=0.5u ng=1 as=0.94p ad=0.94p ps=3.125u pd=3.125u
* RBN 56 kOhm: 0.5 um x 108 um rppd (216 sq x 260 Ohm)
XRBN  vref vss vss rppd w=0.5u l=215u b=0
* vbpc: 1 NMOS unit (2.5 uA) from a PMOS replica of the top cascode (32u/0.5u at 2.5 uA =
* 96u/0.5u at 7.5 uA) under RBP: the top nodes sit 2.5 uA x RBP ~ 0.13 V below vdd.
XMNBC vbpc ion vss vss sg13_lv_nmos w=2.5u l=1u ng=1 as=0.75p ad=0.75p ps=2.5u pd=2.5u
XMPRC vbpc vbpc prc vdd sg13_lv_pmos w=32u l=0.5u ng=2 as=9.6p ad=9.6p ps=32u pd=32u
* RBP 40 kOhm: 0.5 um x 77 um rppd (154 sq x 260 Ohm); the branch runs ~3 uA (the NMOS
* unit sits at 0.65 V against its diode's 0.26 V), so the drop is ~0.12 V.
XRBP  vdd prc vss rppd w=0.5u l=216u b=0

* ---- input stage ----
* tail: 28 PMOS units = 70 uA (35 uA per input device, gm ~ 1 mS)
XMPT  tail iop vdd vdd sg13_lv_pmos w=150u l=0.5u ng=24 as=45p ad=45p ps=150u pd=150u
* tail leg: 4 units = +10 uA while leg is high (tail 80 uA -> 40 uA per side slew); its
* switch sits at the source so the leg's drain stays on the tail node.
XMPTL tail iop tls vdd sg13_lv_pmos w=50u l=0.5u ng=8 as=15p ad=15p ps=50u pd=50u
XMPTS tls leg_b vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=9.6p ad=9.6p ps=32u pd=32u
* input pair: 200u/0.5u = 100 um^2 each for offset; at 0.09 uA/sq (weak inversion)
* gm/I ~ 29/V -> gm ~ 1.0 mS. Bulk tied to the tail (own well): no body effect at the
* 0.30 V input common mode, which keeps the tail's headroom at 1.08 V.
* vip drives the fold node of the von side (vip up -> less current into foldn -> von down).
XMP1  foldn vip tail tail sg13_lv_pmos w=400u l=0.5u ng=40 as=120p ad=120p ps=400u pd=400u
XMP2  foldp vin tail tail sg13_lv_pmos w=400u l=0.5u ng=40 as=120p ad=120p ps=400u pd=400u
* wire load estimate on the tail net (spans both 200 um devices)
Cwt   tail vss 10f

* ---- folding sinks (CMFB-controlled) and their legs ----
* sinks: 17 NMOS units = 42.5 uA (= 35 + 7.5), L = 1 um for output resistance and matching;
* their gate is the CMFB control node vctl (about vbn).
XMN1  foldp vctl vss vss sg13_lv_nmos w=70u l=1u ng=14 as=21p ad=21p ps=70u pd=70u
XMN2  foldn vctl vss vss sg13_lv_nmos w=70u l=1u ng=14 as=21p ad=21p ps=70u pd=70u
* sink legs: 15 units = +37.5 uA each while leg is high (32.5 top leg + 5 tail leg share),
* gate on vbn (not in the CM loop); source switch 4u/0.13u (a few mV at 37.5 uA).
XMNL1 foldp ion nlsp vss sg13_lv_nmos w=90u l=1u ng=18 as=27p ad=27p ps=90u pd=90u
XMNS1 nlsp leg vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=4.8p ad=4.8p ps=16u pd=16u
XMNL2 foldn ion nlsn vss sg13_lv_nmos w=90u l=1u ng=18 as=27p ad=27p ps=90u pd=90u
XMNS2 nlsn leg vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=4.8p ad=4.8p ps=16u pd=16u
* wire load estimate on the CMFB control net (runs under both sink arrays)
Cwc   vctl vss 10f

* ---- output cascodes ----
* NMOS cascodes, gain-boosted. The kit's lv NMOS has an Early voltage of only ~1 V even
* at L = 1-2 um (gm/gds ~ 25-35), so a plain NMOS cascode over a 42.5 uA sink gives
* ~55 dB in all (ota bench, first try, tt); a booster per side multiplies the NMOS-side
* output resistance by its gain (~25).
* Cascode 48u/0.5u: weak inversion at 7.5 uA, under 0.4 uA/sq at 40 uA with the legs on.
XMNC1 vop gcp foldp vss sg13_lv_nmos w=48u l=0.5u ng=6 as=14.4p ad=14.4p ps=48u pd=48u
XMNC2 von gcn foldn vss sg13_lv_nmos w=48u l=0.5u ng=6 as=14.4p ad=14.4p ps=48u pd=48u
* Boosters: a 5-transistor amplifier per side that holds the fold node at vref and drives
* the cascode gate (inverting from the fold node). Tail 1 PMOS unit (2.5 uA); PMOS pair
* 10u/0.5u at 1.25 uA (gm ~ 34 uS), bulk at vdd so that their sources sit high enough
* above the cascode gate (pair vsd ~ 0.15 V); NMOS mirror 2.5u/1u.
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
* PMOS cascodes: 96u/0.5u, 0.2 uA/sq at 40 uA with the legs on.
XMPC1 vop vbpc topp vdd sg13_lv_pmos w=96u l=0.5u ng=6 as=28.8p ad=28.8p ps=96u pd=96u
XMPC2 von vbpc topn vdd sg13_lv_pmos w=96u l=0.5u ng=6 as=28.8p ad=28.8p ps=96u pd=96u
* top sources: 3 PMOS units = 7.5 uA per side (class-A output current, low for gain and
* power; the legs carry the slew)
XMPS1 topp iop vdd vdd sg13_lv_pmos w=12.5u l=0.5u ng=2 as=3.75p ad=3.75p ps=12.5u pd=12.5u
XMPS2 topn iop vdd vdd sg13_lv_pmos w=12.5u l=0.5u ng=2 as=3.75p ad=3.75p ps=12.5u pd=12.5u
* top legs: 13 units = +32.5 uA per side while leg is high; source switch 8u/0.13u.
XMPL1 vop iop tpsp vdd sg13_lv_pmos w=87.5u l=0.5u ng=14 as=26.3p ad=26.3p ps=87.5u pd=87.5u
XMPW1 tpsp leg_b vdd vdd sg13_lv_pmos w=48u l=0.13u ng=4 as=14.4p ad=14.4p ps=48u pd=48u
XMPL2 von iop tpsn vdd sg13_lv_pmos w=87.5u l=0.5u ng=14 as=26.3p ad=26.3p ps=87.5u pd=87.5u
XMPW2 tpsn leg_b vdd vdd sg13_lv_pmos w=48u l=0.13u ng=4 as=14.4p ad=14.4p ps=48u pd=48u

* ---- switched-capacitor CMFB ----
* Cc (1 pF each, 25.8u x 25.8u) couple the outputs to vctl; with ~0.8 pF of sink gates
* on vctl the CM sense gain is ~0.65. Cr (0.25 pF, 12.9u x 12.9u) hold vcm - vbn: in
* ph2 they are charged between vcm and vbn, in ph1 they are put across Cc, so that in
* steady state vctl - vbn = vocm - vcm.
XCCP  vctl vsp cap_cmim w=25.8u l=25.8u
XCCN  vctl vsn cap_cmim w=25.8u l=25.8u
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
