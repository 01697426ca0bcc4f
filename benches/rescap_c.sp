rescap bench: the resonator's capacitances, plate to plate, from an AC run at 1 MHz
*
* Every port of the cell `rescap` sits on its own voltage source (0.6 V DC, AC 0; vss, the
* substrate ring and the dummies, on 0 V). One source at a time gets AC 1 V; the current that
* returns through another port's source, over 2 pi f, is the capacitance between the two nets
* (the device and every wire coupling between them; the plates' capacitance to the substrate
* and the dummies returns through vss's source and is left out).
* Figures, fF unless named otherwise, per side p and n:
*   cs, ci, c1, c2a, c2b    top plate to bottom plate of Cs, CI, Ch1, Ch2a, Ch2b
*   k1                      Cs / CI
*   d1                      Ch1 - CI (fF), the a-path offset that trim code 8 works against
*   ct, cu1, cu8            Ct and the trim bank's bit 0 and bit 3 (tx to ctl, tb0, tb3)
*   tstep                   charge per volt and trim code, Ct Cu1 / C(tx), with C(tx) all of
*                           tx's capacitance (its own source's current)
*   b_err_pct               worst over both sides of |Ch2a/CI - 1| and |Ch2b/CI - 1|, in %
*   ab_err_ppm              worst over both sides of |Ch2a/Ch2b - 1|, in ppm
* Ideal sources only, each on a port (the cell has no other pin); no switch.

Xdut csl_p csr_p csl_n csr_n vgp vgn rp rn
+ c1l_p c1r_p c1l_n c1r_n c2al_p c2ar_p c2al_n c2ar_n c2bl_p c2br_p c2bl_n c2br_n
+ ctl_p tx_p ctl_n tx_n tb0_p tb1_p tb2_p tb3_p tb0_n tb1_n tb2_n tb3_n vss rescap

Vcsl_p csl_p 0 dc 0.6 ac 0
Vcsr_p csr_p 0 dc 0.6 ac 0
Vcsl_n csl_n 0 dc 0.6 ac 0
Vcsr_n csr_n 0 dc 0.6 ac 0
Vvgp vgp 0 dc 0.6 ac 0
Vvgn vgn 0 dc 0.6 ac 0
Vrp rp 0 dc 0.6 ac 0
Vrn rn 0 dc 0.6 ac 0
Vc1l_p c1l_p 0 dc 0.6 ac 0
Vc1r_p c1r_p 0 dc 0.6 ac 0
Vc1l_n c1l_n 0 dc 0.6 ac 0
Vc1r_n c1r_n 0 dc 0.6 ac 0
Vc2al_p c2al_p 0 dc 0.6 ac 0
Vc2ar_p c2ar_p 0 dc 0.6 ac 0
Vc2al_n c2al_n 0 dc 0.6 ac 0
Vc2ar_n c2ar_n 0 dc 0.6 ac 0
Vc2bl_p c2bl_p 0 dc 0.6 ac 0
Vc2br_p c2br_p 0 dc 0.6 ac 0
Vc2bl_n c2bl_n 0 dc 0.6 ac 0
Vc2br_n c2br_n 0 dc 0.6 ac 0
Vctl_p ctl_p 0 dc 0.6 ac 0
Vtx_p tx_p 0 dc 0.6 ac 0
Vctl_n ctl_n 0 dc 0.6 ac 0
Vtx_n tx_n 0 dc 0.6 ac 0
Vtb0_p tb0_p 0 dc 0.6 ac 0
Vtb1_p tb1_p 0 dc 0.6 ac 0
Vtb2_p tb2_p 0 dc 0.6 ac 0
Vtb3_p tb3_p 0 dc 0.6 ac 0
Vtb0_n tb0_n 0 dc 0.6 ac 0
Vtb1_n tb1_n 0 dc 0.6 ac 0
Vtb2_n tb2_n 0 dc 0.6 ac 0
Vtb3_n tb3_n 0 dc 0.6 ac 0
Vvss vss 0 dc 0 ac 0

.control
* each ac run opens a new plot: every reading is kept in a shell variable (set), not a vector
set num_threads=1
let w = 2*3.14159265358979*1e6
alter @Vcsr_p[acmag] = 1
ac lin 1 1e6 1e6
let tmp = abs(imag(i(Vcsl_p)))/w*1e15
set cs_p = "$&tmp"
alter @Vcsr_p[acmag] = 0
alter @Vc1r_p[acmag] = 1
ac lin 1 1e6 1e6
let tmp = abs(imag(i(Vc1l_p)))/w*1e15
set c1_p = "$&tmp"
alter @Vc1r_p[acmag] = 0
alter @Vc2ar_p[acmag] = 1
ac lin 1 1e6 1e6
let tmp = abs(imag(i(Vc2al_p)))/w*1e15
set c2a_p = "$&tmp"
alter @Vc2ar_p[acmag] = 0
alter @Vc2br_p[acmag] = 1
ac lin 1 1e6 1e6
let tmp = abs(imag(i(Vc2bl_p)))/w*1e15
set c2b_p = "$&tmp"
alter @Vc2br_p[acmag] = 0
alter @Vtx_p[acmag] = 1
ac lin 1 1e6 1e6
let tmp = abs(imag(i(Vctl_p)))/w*1e15
set ct_p = "$&tmp"
let tmp = abs(imag(i(Vtb0_p)))/w*1e15
set cu1_p = "$&tmp"
let tmp = abs(imag(i(Vtb3_p)))/w*1e15
set cu8_p = "$&tmp"
let tmp = abs(imag(i(Vtx_p)))/w*1e15
set ctx_p = "$&tmp"
alter @Vtx_p[acmag] = 0
alter @Vcsr_n[acmag] = 1
ac lin 1 1e6 1e6
let tmp = abs(imag(i(Vcsl_n)))/w*1e15
set cs_n = "$&tmp"
alter @Vcsr_n[acmag] = 0
alter @Vc1r_n[acmag] = 1
ac lin 1 1e6 1e6
let tmp = abs(imag(i(Vc1l_n)))/w*1e15
set c1_n = "$&tmp"
alter @Vc1r_n[acmag] = 0
alter @Vc2ar_n[acmag] = 1
ac lin 1 1e6 1e6
let tmp = abs(imag(i(Vc2al_n)))/w*1e15
set c2a_n = "$&tmp"
alter @Vc2ar_n[acmag] = 0
alter @Vc2br_n[acmag] = 1
ac lin 1 1e6 1e6
let tmp = abs(imag(i(Vc2bl_n)))/w*1e15
set c2b_n = "$&tmp"
alter @Vc2br_n[acmag] = 0
alter @Vtx_n[acmag] = 1
ac lin 1 1e6 1e6
let tmp = abs(imag(i(Vctl_n)))/w*1e15
set ct_n = "$&tmp"
let tmp = abs(imag(i(Vtb0_n)))/w*1e15
set cu1_n = "$&tmp"
let tmp = abs(imag(i(Vtb3_n)))/w*1e15
set cu8_n = "$&tmp"
let tmp = abs(imag(i(Vtx_n)))/w*1e15
set ctx_n = "$&tmp"
alter @Vtx_n[acmag] = 0
* CI: vgp is the top plate of CI_p, vgn of CI_n
alter @Vvgp[acmag] = 1
ac lin 1 1e6 1e6
let tmp = abs(imag(i(Vrp)))/w*1e15
set ci_p = "$&tmp"
alter @Vvgp[acmag] = 0
alter @Vvgn[acmag] = 1
ac lin 1 1e6 1e6
let tmp = abs(imag(i(Vrn)))/w*1e15
set ci_n = "$&tmp"
alter @Vvgn[acmag] = 0
  let csp = $cs_p
  let csn = $cs_n
  let cip = $ci_p
  let cin = $ci_n
  let c1p = $c1_p
  let c1n = $c1_n
  let c2ap = $c2a_p
  let c2an = $c2a_n
  let c2bp = $c2b_p
  let c2bn = $c2b_n
  let k1p = csp/cip
  let k1n = csn/cin
  let d1p = c1p - cip
  let d1n = c1n - cin
  let tsp = $ct_p*$cu1_p/$ctx_p
  let tsn = $ct_n*$cu1_n/$ctx_n
  echo "cs_p = $cs_p"
  echo "ci_p = $ci_p"
  echo "c1_p = $c1_p"
  echo "c2a_p = $c2a_p"
  echo "c2b_p = $c2b_p"
  echo "k1_p = $&k1p"
  echo "d1_p = $&d1p"
  echo "ct_p = $ct_p"
  echo "cu1_p = $cu1_p"
  echo "cu8_p = $cu8_p"
  echo "tstep_p = $&tsp"
  echo "cs_n = $cs_n"
  echo "ci_n = $ci_n"
  echo "c1_n = $c1_n"
  echo "c2a_n = $c2a_n"
  echo "c2b_n = $c2b_n"
  echo "k1_n = $&k1n"
  echo "d1_n = $&d1n"
  echo "ct_n = $ct_n"
  echo "cu1_n = $cu1_n"
  echo "cu8_n = $cu8_n"
  echo "tstep_n = $&tsn"
  let m = abs(c2ap/cip - 1)
  let e = abs(c2bp/cip - 1)
  if e > m
    let m = e
  end
  let e = abs(c2an/cin - 1)
  if e > m
    let m = e
  end
  let e = abs(c2bn/cin - 1)
  if e > m
    let m = e
  end
  let b_err_pct = 100*m
  let m = abs(c2ap/c2bp - 1)
  let e = abs(c2an/c2bn - 1)
  if e > m
    let m = e
  end
  let ab_err_ppm = 1e6*m
  echo "b_err_pct = $&b_err_pct"
  echo "ab_err_ppm = $&ab_err_ppm"
.endc
.end
