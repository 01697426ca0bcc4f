* bias: corner-flat self-biased current reference, start-up, power-down, cascode bias
* distribution, VCMI buffer and bias_ok detector.
*
* Ports
*   en       in   logic, high = on; low turns every branch off with no clock
*   ion_ota  out  5 uA sourced from vdd into the OTA's diode-connected NMOS (0.35..0.75 V)
*   iop_ota  out  5 uA sunk from the OTA's diode-connected PMOS (vdd-0.75..vdd-0.35 V)
*   ion_q    out  2 uA sourced from vdd into the quantizer's diode-connected NMOS
*   vcmi     out  0.30 V, OTA input common mode, low impedance, 4 pF on-chip decoupling
*   bias_ok  out  logic, high once the reference current is up
*   vdd vss       supply
*
* Reference: two self-biased loops on rppd, summed.
*   PTAT loop (beta multiplier, MN1/MN2 in weak inversion): ip = dVgs/R1, falls at ss -40 C.
*   CTAT loop (Vgs/R, MN3 sets the voltage on R2): ic = Vgs3/R2, rises at ss -40 C.
*   iref = ip + ic: the PTAT share (about 0.46 at tt) is chosen so that iref is flat from
*   ss -40 C res wcs to ff 85 C res bcs.
*   VCMI takes its own mix (PTAT share about 0.58) through R3, also rppd, so that the R
*   spread cancels and the voltage, not the current, is flat.
* Start-up: per loop, a weak pull-up against a copy of the loop's current; with the loop at
*   zero the node goes high and an NMOS pulls the loop's PMOS gate down.
* Power-down: en low pulls every PMOS gate to vdd and every NMOS gate to vss; no branch keeps a
*   path from vdd to vss except through an off long PMOS.

* Figures from the schematic, bench startup (signoff sim, corners tt / slow / fast):
*   ion_ota 5.000 / 4.973 / 4.996 uA, iop_ota 4.987 / 4.965 / 4.984 uA, ion_q 2.000 / 1.989 /
*   1.998 uA; vcmi 0.299 / 0.297 / 0.299 V; own current 8.19 / 8.01 / 8.33 uA;
*   off current (en low) 9.2 / 0.26 / 44 nA; settle_us 0.39 / 0.49 / 0.28 from the supply ramp.
*   Delivered currents vary < 1 % over the consumers' node ranges (0.35..0.75 V, DC sweep in a
*   plain ngspice run, not a bench).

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
XMKC cp suc vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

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

* ---------------- VCMI = (1.5 ip + ic) R3, then an NMOS follower ----------------
* 1.5 PTAT units + 1 CTAT unit (~1.23 uA): PTAT share ~0.58 makes (i R3) flat over corners
XMP7 vg7 pp vdl vdd sg13_lv_pmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMP8 vg7 cp vdl vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Replica follower MNF0 (2 units) on R3: its gate vg7 = 0.30 V + Vgs
XMNF0 vg7 vg7 s3 vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* R3: 0.30 V / 1.23 uA
XR3 s3 vss vss rppd w=0.5u l=30.3u b=14
* Follower's own header (its current pulses must not move vdl): W = 2 um, L = 0.13 um
XHDF vdf en_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Output follower: 2 uA sink at the replica's density (3.25 units vs 2 units at 1.23 uA)
XMNF vdf vg7 vcmi vss sg13_lv_nmos w=13u l=1u ng=3 as=4.42p ad=4.42p ps=26.68u pd=26.68u
* Follower sink: 2 NMOS units (Vds 0.3 V, no cascode room)
XMNS vcmi vgn vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* On-chip decoupling: 52 x 52 um cap_cmim = 4.1 pF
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
* NMOS gates, follower gate, start-up nodes, vcmi and okn to vss while en is low
XSW5 nn en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSW6 ca en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSW7 vgn en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSW8 an en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSW9 vg7 en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSW10 vcmi en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSW11 sup en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSW12 suc en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSW13 okn en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends bias
