* rescap: the single-amplifier resonator's capacitors (block 1b), one side each of p and n.
*
* r[n+1] = r[n] + (Ch1_eff/CI) r[n] - (Ch2/CI) r[n-1] + (Cs/CI) (x[n] - y[n] FS)
*        = (2 - eps) r[n] - r[n-1] + k1 u[n],  i.e. a = -2 + eps, b = 1.
* CI = Ch2a = Ch2b = 8.3 pF (b = Ch2/CI = 1: same drawn size), Cs = 2 pF (k1 = Cs/CI = 0.24:
* the resonator's peak of 3.2 FS units at -6 dBFS stays within +-0.32 V per side).
* Ch1 = CI + 15.6 fF: each trim code subtracts about 2.1 fF (dA = 2.5e-4), and code 8 sits at
* eps = 8e-4 (architecture, eps budget). With Ch1 = CI + 10 fF the trim bench gave eps = 1.47e-3
* at code 8 (tt, schematic, with the first-cut OTA: finite gain and ph2 settling add about
* 1.3e-3 to the capacitors' own -1.2e-3 + 8 x 2.5e-4); 5.6 fF more moves it by -6.7e-4.
* Trim path (series divider): Ct samples the opposite side's r (crossed, so it subtracts) onto
* node tx; the bank units Cu (1, 2, 4, 8 of them for trim bits 0..3) join tx to either the
* Ch1 right plate (selected, bit high) or vcmi (bit low), so the bank's total on tx never
* changes and the delivered charge is Ct*Csel/(Ct + 15 Cu + Cp) per volt: linear in the code,
* hence monotonic. Ct = 37 fF, Cu = 20 fF: 37*20/(37+300+20) = 2.07 fF per code.
* Top plate (PLUS, Metal3) on the virtual-ground side of every capacitor, bottom plate (MINUS,
* the one with substrate parasitic) on the driven side, so the virtual ground carries the
* smaller parasitic.
* cap_cmim: C = 1.5 fF/um^2 * w*l + 0.04 fF/um * 2(w+l).
* Schematic first cut: each capacitor is one instance; the layout splits them into units in
* common centroid.
* vss (last port): the substrate tap ring round the arrays, and every dummy unit, both of whose
* plates the layout ties to it (layout/rescap.tcl: 42 dummies in the main array, 20 in each
* trim array). A dummy with both plates on one net is dropped by LVS, so none is listed here.
* In the extracted netlist vss also takes the bottom plates' capacitance to the substrate.
.subckt rescap csl_p csr_p csl_n csr_n vgp vgn rp rn
+ c1l_p c1r_p c1l_n c1r_n c2al_p c2ar_p c2al_n c2ar_n c2bl_p c2br_p c2bl_n c2br_n
+ ctl_p tx_p ctl_n tx_n tb0_p tb1_p tb2_p tb3_p tb0_n tb1_n tb2_n tb3_n vss
* Cs, 2.0 pF: 36.5 um square (1998 fF + 6 fF perimeter)
XCSP csr_p csl_p cap_cmim w=36.46u l=36.46u
XCSN csr_n csl_n cap_cmim w=36.46u l=36.46u
* CI, 8.3 pF: 74.36 um square (8294 + 12 fF)
XCIP vgp rp cap_cmim w=74.36u l=74.36u
XCIN vgn rn cap_cmim w=74.36u l=74.36u
* Ch1 = CI + 15.6 fF: 0.14 um longer (111.6 fF per um of l)
XC1P c1r_p c1l_p cap_cmim w=74.36u l=74.50u
XC1N c1r_n c1l_n cap_cmim w=74.36u l=74.50u
* Ch2a, Ch2b = CI (b = 1): drawn identical to CI
XC2AP c2ar_p c2al_p cap_cmim w=74.36u l=74.36u
XC2AN c2ar_n c2al_n cap_cmim w=74.36u l=74.36u
XC2BP c2br_p c2bl_p cap_cmim w=74.36u l=74.36u
XC2BN c2br_n c2bl_n cap_cmim w=74.36u l=74.36u
* Ct, 37 fF: 4.91 um square (series divider's input capacitor)
XCTP tx_p ctl_p cap_cmim w=4.91u l=4.91u
XCTN tx_n ctl_n cap_cmim w=4.91u l=4.91u
* bank units Cu = 20 fF (3.6 um square), 2^k units on bit k, one instance each
XU0P tx_p tb0_p cap_cmim w=3.6u l=3.6u
XU1P1 tx_p tb1_p cap_cmim w=3.6u l=3.6u
XU1P2 tx_p tb1_p cap_cmim w=3.6u l=3.6u
XU2P1 tx_p tb2_p cap_cmim w=3.6u l=3.6u
XU2P2 tx_p tb2_p cap_cmim w=3.6u l=3.6u
XU2P3 tx_p tb2_p cap_cmim w=3.6u l=3.6u
XU2P4 tx_p tb2_p cap_cmim w=3.6u l=3.6u
XU3P1 tx_p tb3_p cap_cmim w=3.6u l=3.6u
XU3P2 tx_p tb3_p cap_cmim w=3.6u l=3.6u
XU3P3 tx_p tb3_p cap_cmim w=3.6u l=3.6u
XU3P4 tx_p tb3_p cap_cmim w=3.6u l=3.6u
XU3P5 tx_p tb3_p cap_cmim w=3.6u l=3.6u
XU3P6 tx_p tb3_p cap_cmim w=3.6u l=3.6u
XU3P7 tx_p tb3_p cap_cmim w=3.6u l=3.6u
XU3P8 tx_p tb3_p cap_cmim w=3.6u l=3.6u
XU0N tx_n tb0_n cap_cmim w=3.6u l=3.6u
XU1N1 tx_n tb1_n cap_cmim w=3.6u l=3.6u
XU1N2 tx_n tb1_n cap_cmim w=3.6u l=3.6u
XU2N1 tx_n tb2_n cap_cmim w=3.6u l=3.6u
XU2N2 tx_n tb2_n cap_cmim w=3.6u l=3.6u
XU2N3 tx_n tb2_n cap_cmim w=3.6u l=3.6u
XU2N4 tx_n tb2_n cap_cmim w=3.6u l=3.6u
XU3N1 tx_n tb3_n cap_cmim w=3.6u l=3.6u
XU3N2 tx_n tb3_n cap_cmim w=3.6u l=3.6u
XU3N3 tx_n tb3_n cap_cmim w=3.6u l=3.6u
XU3N4 tx_n tb3_n cap_cmim w=3.6u l=3.6u
XU3N5 tx_n tb3_n cap_cmim w=3.6u l=3.6u
XU3N6 tx_n tb3_n cap_cmim w=3.6u l=3.6u
XU3N7 tx_n tb3_n cap_cmim w=3.6u l=3.6u
XU3N8 tx_n tb3_n cap_cmim w=3.6u l=3.6u
.ends rescap
