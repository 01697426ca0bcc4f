ota swing: the OTA's output swing per side at which its incremental open-loop gain falls to 60 dB
*
* The OTA open loop with its legs off and its own bias cell (network C of the ota bench,
* benches/ota_open.inc: DC feedback through 1 MOhm with a (vcm - vcmi) level shift, CMFB node
* held by its steady-state battery), alone in this deck so that each of the sweep's operating
* points solves one OTA and one bias cell.
* Figures:
*   gain_db   open-loop differential gain at 1 Hz with the outputs at vcm (as the ota bench's)
*   swing_v   the output offset s per side (vop = vcm + s, von = vcm - s) at which that gain
*             falls to 60 dB; the model clips r there (model/fit.py)
* op_ok is 0 (and nothing else is printed) unless the bias cell delivers ion_ota within 25 % of
* 5 uA and the output common mode is within 30 mV of vcm.

vcmsrc vcm 0 {vdd/2}
vhi hi 0 {vdd}
* the bias cell's supply and enable
vbsup vbias 0 {vdd}
ren vbias en 10k

.include $ROOT/benches/ota_open.inc

* the live state of the bias cell's two loops, for the operating point
.nodeset v(xbic.nn)=0.2 v(xbic.cb)=0.25 v(xbic.pp)={vdd-0.45} v(xbic.cp)={vdd-0.45} v(xbic.ca)=0.5

.control
set num_threads=1
* scalars used across analyses live in the const plot (visible from every plot)
setplot const
let gain_db = 0
let s = 0
let slo = 0
let glo = 0
let shi = -1
let ghi = 0
let nb = 0
let swing = -1
let g1 = 0
let bad = 0
let opok = 0
op
let vcmv = v(vcm)
let vocm_c_mv = 1e3 * ((v(opc) + v(onc)) / 2 - vcmv)
let ib = i(vmionc)
let opok = 1
if abs(vocm_c_mv) gt 30
  let opok = 0
end
if abs(ib / 5u - 1) gt 0.25
  let opok = 0
end
echo "op_ok = $&opok"
ac lin 3 1 3
let gs = db((v(opc) - v(onc)) / (v(vgpc) - v(vgnc)))
let gain_db = gs[0]
if opok eq 1
  echo "gain_db = $&gain_db"
end

* ---- swing: set the output per side to s (vop = vcm + s, von = vcm - s) and find where
* the incremental differential gain (at 1 Hz) falls to 60 dB: steps of 50 mV to bracket the
* crossing, then four bisections and a linear interpolation in dB. A step whose gain can't
* be evaluated ends the search and prints nothing.
let slo = 0
let glo = gain_db
let shi = -1
let ghi = 0
let s = 0
while s lt 0.55
  let s = s + 0.05
  let vln = -s
  alter vlpc dc = s
  alter vlnc dc = vln
  op
  ac lin 3 1 3
  let g1 = -999
  let gs = db((v(opc) - v(onc)) / (v(vgpc) - v(vgnc)))
  let g1 = gs[0]
  if g1 eq -999
    let bad = 1
    let s = 1
  end
  if bad eq 0
    if g1 lt 60
      let shi = s
      let ghi = g1
      let s = 1
    else
      let slo = s
      let glo = g1
    end
  end
end
if shi gt 0
  let nb = 0
  while nb lt 4
    let s = (slo + shi) / 2
    let vln = -s
    alter vlpc dc = s
    alter vlnc dc = vln
    op
    ac lin 3 1 3
    let g1 = -999
    let gs = db((v(opc) - v(onc)) / (v(vgpc) - v(vgnc)))
    let g1 = gs[0]
    if g1 eq -999
      let bad = 1
      let nb = 9
    end
    if bad eq 0
      if g1 lt 60
        let shi = s
        let ghi = g1
      else
        let slo = s
        let glo = g1
      end
    end
    let nb = nb + 1
  end
  let swing = slo + (shi - slo) * (glo - 60) / (glo - ghi)
end
if bad + 1 - opok eq 0
  if swing gt 0
    echo "swing_v = $&swing"
  end
end
.endc
.end
