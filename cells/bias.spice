* bias: self-biased current reference
* Corner-flat, with start-up, power-down, cascode bias distribution, the VCMI buffer and the
* bias_ok detector.
* Ports and figures: doc/interfaces.md and doc/blocks.md, section bias.
*
* Reference: two self-biased loops on rppd, summed.
*   PTAT loop (beta multiplier, MN1/MN2 in weak inversion): ip = dVgs/R1, falls at ss -40 C.
*   CTAT loop (Vgs/R, MN3 sets the voltage on R2): ic = Vgs3/R2, rises at ss -40 C.
*   iref = ip + ic: the PTAT share (about 0.46 at tt) is chosen so that iref is flat from
*   ss -40 C res wcs to ff 85 C res bcs.
*   VCMI takes its own mix (PTAT share about 0.6) through R3, also rppd, so that the R
*   spread cancels and the voltage, not the current, is flat. The output is a flipped voltage
*   follower (FVF): the follower MNF runs at a fixed current and its drain drives a shunt NMOS
*   (MSH) through a resistive level shift, so a rise of vcmi turns MSH hard on (sinks ~0.2 mA
*   for a few tens of ns); a plain follower MNP sources when vcmi falls.
* Start-up: per loop, a weak pull-up against a copy of the loop's current; with the loop at
*   zero the node goes high and an NMOS pulls the loop's PMOS gate down, into a node whose
*   voltage the loop's detector sees rise with the kick's own current (PTAT: vss, and XMP2's
*   copy lifts nn; CTAT: cb, so the kick's current flows through R2). Reaches its design point
*   from supply ramps of 1 us to 1 ms with en high, and from en with the supply up (startup
*   bench, every corner).
* Power-down: en low pulls every PMOS gate to vdd and every NMOS gate to vss, and the iop_ota
*   line to vdd (so the OTA's PMOS mirrors are off); no branch keeps a path from vdd to vss
*   except through an off long PMOS or an off NMOS sink.

.subckt bias en ion_ota iop_ota ion_q vcmi bias_ok vdd vss

* en complement for the power-down switches (kit gate)
XIEN en_b en vdd vss sg13g2_inv_1

* Header: the loops, their copies and the VCMI follower run from vdl, cut from vdd while en is
* low (an off NMOS with vdd on its drain leaks 12 nA/um at L = 1 um, ff 85 C: the header stops
* that). W = 4 um: < 3 mV drop at 6 uA; off leakage ~13 nA at ff 1.32 V 85 C.
XHDR vdl en_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------- PTAT loop: ip = n Vt ln(8) / R1 (about 0.46 uA at tt) ----------------
* PMOS mirror: L = 4 um for output resistance (its Vds differ by up to 0.9 V at 1.32 V), W/L = 1.
XMP1 pp pp vdl vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 nn pp vdl vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MN1 unit and MN2 = 8 units: weak inversion at 0.46 uA (W/L = 4 per unit), ratio 8 gives ~75 mV.
XMN1 nn nn vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 pp nn s2 vss sg13_lv_nmos w=32u l=1u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u
* R1 sets ip: ~75 mV / 0.46 uA; serpentine of 14 segments
XR1 s2 vss vss rppd w=0.5u l=23.3u b=13

* ---------------- CTAT loop: ic = Vgs3 / R2 (about 0.54 uA at tt) ----------------
XMP3 cp cp vdl vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP4 ca cp vdl vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MN3 senses V(cb) = ic R2 and holds it at its own Vgs; MN4 closes the loop (follower into R2).
XMN3 ca cb vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4 cp ca cb vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* R2: ~0.24 V / 0.54 uA; serpentine of 15 segments
XR2 cb vss vss rppd w=0.5u l=56.7u b=14

* ---------------- start-up, one per loop ----------------
* Weak pull-ups (L = 40 um, on only while en is high): well below the copies at every corner.
XMUP sup en_b vdd vdd sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUC suc en_b vdd vdd sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Copies of each loop's current pull the node low while the loop runs (2x ip, 4x ic).
XMDP sup nn vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMDC suc cb vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Kick devices: pull the loop's PMOS gate down while the node is high (small: off once running).
XMKP pp sup vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* XMKC sinks into cb, not vss: its current goes through R2 and lifts cb, XMDC's gate, so the
* kick turns itself off. A kick to vss can hold cp (MN4's drain) down at cb, MN4 then carries
* nothing into R2 and the kick stays on (doc/notes/bias-ctat-kick-lockup.md).
XMKC cp suc cb vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---------------- sum: iref = ip + ic into the NMOS self-cascode reference ----------------
XMP5 an pp vdl vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP6 an cp vdl vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* RCN: 1 uA x 150 kOhm = 0.15 V, the Vds that the self-cascode leaves on the mirror devices
XRCN an vgn vss rppd w=0.5u l=20u b=14
* NMOS unit: main W/L = 1 (L = 2 um for match and ro), cascode W/L = 8 (low Vgs, L = 0.5 um)
XMNR xn vgn vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNRC vgn an xn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* iop_ota: 5 NMOS units, cascoded (consumer node down to 0.33 V at 1.08 V)
XMNO1 xo1 vgn vss vss sg13_lv_nmos w=10u l=2u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNO1C iop_ota an xo1 vss sg13_lv_nmos w=20u l=0.5u ng=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* PMOS reference feed: 1 NMOS unit, cascoded
XMNO2 xo2 vgn vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNO2C ap an xo2 vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------- PMOS self-cascode reference (1 uA) ----------------
XRCP vgp ap vss rppd w=0.5u l=20u b=14
* PMOS unit: main W/L = 2 (L = 2 um), cascode W/L = 16 (L = 0.5 um)
XMPR xp vgp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPRC vgp ap xp vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* ion_ota: 5 PMOS units, cascoded (consumer node up to 0.75 V at 1.08 V)
XMPO1 xq1 vgp vdd vdd sg13_lv_pmos w=20u l=2u ng=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMPO1C ion_ota ap xq1 vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=13.6p ad=13.6p ps=80.68u pd=80.68u
* ion_q: 2 PMOS units, cascoded
XMPO2 xq2 vgp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPO2C ion_q ap xq2 vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* ---------------- VCMI = (1.8 ip + ic) R3, then a flipped voltage follower ----------------
* 1.8 PTAT units + 1 CTAT unit (~1.37 uA): PTAT share ~0.6 makes vcmi flat over corners
* (op, plain ngspice: 0.3016 / 0.3005 / 0.3004 V at tt / slow / fast)
XMP7 vg7 pp vdl vdd sg13_lv_pmos w=7.2u l=4u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XMP8 vg7 cp vdl vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Replica follower MNF0 (2.23 units) on R3: its gate vg7 = 0.30 V + Vgs; at MNF's density
XMNF0 vg7 vg7 s3 vss sg13_lv_nmos w=8.9u l=1u ng=2 as=3.026p ad=3.026p ps=18.48u pd=18.48u
* R3: 0.30 V / 1.37 uA
XR3 s3 vss vss rppd w=0.5u l=29.4u b=14
* vg7 decoupling, 26 x 26 um = 1 pF: without it the followers' Cgs kick vg7 by a third of each
* vcmi step and the set point itself undershoots (9 mV below 0.30 V at fast, startup bench)
XCG7 vg7 vss cap_cmim w=26u l=26u
* Plain follower's own header (its current pulses must not move vdl): W = 2 um, L = 0.13 um
XHDF vdf en_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Output stage. Rest currents: Ib = 3 uA in; 2 uA through MNF, 1 uA through RLS; MNP 1 uA; MSH
* sinks MNF + MNP = 3 uA. The FVF loop (vcmi -> MNF as common gate -> vfd -> RLS/CLS -> vg2 ->
* MSH -> vcmi) holds vcmi at vg7 - Vgs(MNF at 2 uA) = s3.
* MNF: FVF device, 2 uA at the replica's density (3.25 units vs 2.23 units at 1.37 uA); its Vds
* (vfd - vcmi = 0.24 / 0.37 / 0.12 V at tt / slow / fast) is near the replica's own Vgs
XMNF vfd vg7 vcmi vss sg13_lv_nmos w=13u l=1u ng=3 as=4.42p ad=4.42p ps=26.68u pd=26.68u
* Ib: 3 PMOS units on vgp, cascoded on ap (vfd up to 0.67 V at slow). The cascode is kept
* narrow (W/L = 12): its Cgd carries vfd's 0.3 V swing into ap, the ion_* cascode gate; at
* 24 um the delivered currents rippled 2 %, at 6 um 0.7 % (1.3 % at slow) for a few ns per clock
XMPIB xib vgp vdd vdd sg13_lv_pmos w=12u l=2u ng=3 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMPIBC vfd ap xib vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* Level shift vfd -> vg2: I_ls = 1 uA on RLS (~0.24 V; 0.25 / 0.29 / 0.21 V at tt / slow /
* fast) keeps vfd near vg7, MNF saturated, while MSH's gate sits at its own Vgs. CLS (26 x 26
* um, 1 pF, 25x MSH's gate) bypasses RLS, so vg2 follows vfd at once.
XRLS vfd vg2 vss rppd w=0.5u l=30.3u b=14
XCLS vfd vg2 cap_cmim w=26u l=26u
* I_ls sink: 1 NMOS unit, its gate on a filtered copy of vgn (420 kOhm, 0.22 pF): vg2's swing
* through its Cgd would ripple iop_ota by 1 %; with the filter 0.15 %
XRFN vgn vgnf vss rppd w=0.5u l=40u b=19
XCFN vgnf vss cap_cmim w=12u l=12u
XMLSS vg2 vgnf vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Shunt sink MSH: W/L = 8: ~3 uA at rest with vg2 = 0.2..0.37 V, ~0.2 mA once vg2 is 0.75 V,
* enough to take the plates' charge (38 pF x 45 mV = 1.7 pC) in ~20 ns
XMSH vcmi vg2 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Plain follower MNP: 1 uA at rest (1.6 units at MNF's density), sources while vcmi is low
XMNP vdf vg7 vcmi vss sg13_lv_nmos w=6.5u l=1u ng=2 as=2.21p ad=2.21p ps=13.68u pd=13.68u
* On-chip decoupling: 52 x 52 um cap_cmim = 4.1 pF (kept: the FVF, not the cap, takes the
* charge; 38 pF x 50 mV would need ~150 pF to stay within 10 mV passively)
XCV vcmi vss cap_cmim w=52u l=52u

* ---------------- bias_ok: copy of iref against a weak sink ----------------
XMPOK okn vgp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Weak sink (0.1..0.3 uA, long channel, on while en is high): okn high once iref > sink
XMNOK okn en vss vss sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIOK1 okb okn vdd vss sg13g2_inv_1
XIOK2 bias_ok okb vdd vss sg13g2_inv_1

* ---------------- power-down switches ----------------
* PMOS gates to vdd while en is low
XSW1 pp en vdl vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSW2 cp en vdl vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSW3 vgp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* iop_ota to vdd while en is low. Without it the node was held only by the OTA's PMOS diode
* against this block's off iop_ota sink (XMNO1, XMNO1C), whose leakage left it 0.115 V below vdd,
* and the OTA's PMOS sources (about 33 times the diode's width) mirrored that: the OTA drew
* 0.897 uA with the macro powered down, 0.103 uA with this switch (scratch copy of the
* power-down deck with an ammeter on each block's supply, initial solution with en low, fast;
* block 1 extracted, the rest schematic; doc/notes/pd-current-split.md). The sink's own leakage
* now goes through this switch (startup bench i_off_na at fast 45.1 -> 84.2 nA). 0.3 um / 0.13 um
* as the other switches: it carries only leakage, and while en is high it is off with iop_ota
* about 0.4 V below vdd (startup bench: the delivered currents as before at every corner)
XSW4 iop_ota en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* NMOS gates, follower gate, start-up nodes, vcmi and okn to vss while en is low
XSW5 nn en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSW6 ca en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSW7 vgn en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSW8 an en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSW9 vg7 en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSW10 vcmi en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSW11 sup en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSW12 suc en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* FVF drain and shunt gate to vss while en is low (Ib is off with vgp at vdd)
XSW14 vfd en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSW15 vg2 en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSW13 okn en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends bias
