ota_drawn bench: open-loop differential DC gain of the cell `ota` alone (as drawn, extracted)
*
* One instance of `ota`, legs off, in the open-loop network of the ota bench's instance xc,
* but with no bias cell (the configuration of the drawn block holds the OTA alone):
*   ion   5 uA from a bench current source out of vdd, behind 100 MOhm (a source's output
*         resistance), into the cell's NMOS diode
*   iop   5 uA sunk by a bench current source to ground, behind 100 MOhm, from its PMOS diode
*   vcmi  0.30 V (the bias cell's input common mode), a bench source
* Phases and legs are DC through 1 kOhm: ph2 high (ph1 low), so the CMFB's Cr sit between
* vcm and vbn; legs off (leg low, leg_b high). The CMFB sense pins are wired to the outputs.
* Each output carries 0.3 pF.
* DC feedback with level shift: each output reaches the opposite input through 1 MOhm and a
* (vcm - vcmi) VCVS; the 1 MOhm ends at a gate, so the AC drive (0.5 V in antiphase in series
* with each path) reaches the gates, and the gain is the ratio of the output to the input
* difference measured at the pins: A0 = (vop - von) / (vip - vin) at 1 Hz.
* The CMFB control node, held only by Cc and Cr in a static phase, gets its DC from each
* output through 1 GOhm and a (vcm - vbn) battery (the switched-capacitor CMFB's steady
* state, vctl - vbn = vocm - vcm); its corner lies far below 1 Hz's loop and does not load
* the gain.
* Figures:
*   op_ok          1 if the output common mode is within 30 mV of vcm and the input common
*                  mode within 30 mV of vcmi; otherwise 0 and no other figure is printed
*   gain_db        differential DC gain at 1 Hz, dB
*   i_vdd_ua       current from the vdd pin plus the ion input, legs off, uA

vsup vdd 0 {vdd}
vcmsrc vcm 0 {vdd/2}
vcmisrc vcmi 0 0.30
* bias inputs: current sources behind 100 MOhm
vmion vdd ionv 0
iion ionv ion 5u
rion ionv ion 100meg
iiop iop 0 5u
riop iop 0 100meg
* phases and legs, DC through 1 kOhm
r1 0 ph1 1k
r2 vdd ph1b 1k
r3 vdd ph2 1k
r4 0 ph2b 1k
r5 0 leg 1k
r6 vdd legb 1k
vmdd vdd vddo 0
xc vgp vgn op on op on vcm ion iop ph1 ph1b ph2 ph2b leg legb vddo 0 ota
cwp op 0 0.3p
cwn on 0 0.3p
rfp op fp 1meg
elp fp lp vcm vcmi 1
vlp lp vgn dc 0 ac 0.5
rfn on fn 1meg
eln fn ln vcm vcmi 1
vln ln vgp dc 0 ac 0.5 180
rbp op bp 1g
ebp bp xc.vctl vcm ion 1
rbn on bn 1g
ebn bn xc.vctl vcm ion 1

.control
set num_threads=1
op
let vocm_mv = 1e3 * ((v(op) + v(on)) / 2 - v(vcm))
let vicm_v = (v(vgp) + v(vgn)) / 2
let i_vdd_ua = 1e6 * (i(vmion) + i(vmdd))
let opok = 1
if abs(vocm_mv) gt 30
  let opok = 0
end
if abs(vicm_v - 0.30) gt 0.03
  let opok = 0
end
echo "op_ok = $&opok"
if opok eq 1
  echo "i_vdd_ua = $&i_vdd_ua"
  ac dec 10 1 10
  let a0 = (v(op) - v(on)) / (v(vgp) - v(vgn))
  let gain_db = db(a0[0])
  echo "gain_db = $&gain_db"
end
.endc
.end
