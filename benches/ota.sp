ota bench: open-loop gain, loop gain in the integrating and hold networks (Middlebrook), CM loop, slew and supply current
*
* Instances of the cell `ota`, each with its own supply source (for its current) and its own
* `bias` cell (ion_ota, iop_ota and vcmi; en tied high through 10 kOhm; ion_q into a stand-in
* of the quantizer's diode):
*   xa  integrating-phase network (ph2 static): CI = 8.3 pF from each output to the opposite
*       input; at each input Cs = 2 pF (right plate to the input through a 4 um NMOS, left
*       plate to vrefp through an 8 um PMOS on the p side and to vrefn through a 4 um NMOS on
*       the n side, the DAC at y = 1) and Ch1 = Ch2 = 8.3 pF (right plate to the input through
*       a 10 um NMOS, left plate to vcm through a 30 um NMOS + 40 um PMOS transmission gate).
*   xb  hold-phase network (ph1 static): CI alone in feedback; each output charges Ch1 and Ch2
*       (8.3 pF each; left plate on the output through a 30 um + 40 um gate, right plate to
*       vcmi through a 10 um NMOS) and the summer's Cc 0.58 pF and Cd 0.29 pF (6 um + 6 um and
*       4 um + 4 um gates, as in the summer; their other plate to vcm).
*   xc  open loop, legs off: DC gain (DC feedback through 1 MOhm; benches/ota_open.inc, shared
*       with benches/ota_swing.sp, which sweeps the output swing).
*   xd  as xc with the legs on: supply current with the legs on.
*   xe, xg  outputs shorted together through an ammeter (their common mode left to the CMFB),
*       inputs overdriven by +-0.1 V about vcmi: slew current per side, legs on / off.
*   xh  outputs shorted as in xe: transconductance.
* Every output carries a 0.3 pF wire load (Cw, estimated); each virtual ground 50 fF (wires
* and the junctions of the switches that are open in that phase, estimated). Capacitors of the
* loop networks are cap_cmim; every closed switch is a kit sg13_lv device sized as in the
* resonator's switch cell (L = 0.13 um), its gate held by the instance's DC phase levels.
* Phase, leg and switch-gate levels are DC through 1 kOhm. vcm, vrefp and vrefn are the bench
* references (vdd/2, vcm +- 0.4 V).
* Loop gain: a series voltage probe and a shunt current probe at each output (between the
* cell's output pin and its net, which holds the CMFB sense pin), injected in antiphase (DM)
* or in phase (CM); T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(driver)/v(load),
* Ti = i(into driver)/i(into load). The CM loop broken at the outputs holds the CMFB loop.
* Bench-only DC definitions: the inputs, held only by capacitors in a static phase, get
* their DC from each output through a resistor (10 MOhm in xa/xb; 1 MOhm in xc/xd, where it
* ends at a gate and carries no signal current) and a (vcm - vcmi) level shift (a unity VCVS
* from vcm and that instance's vcmi); the CMFB control node, held only by Cc/Cr, gets its DC
* from each output through a large resistor (10 MOhm in xa/xb, 1 GOhm elsewhere) and a
* battery of (vcm - vbn) (a unity VCVS from vcm and that instance's vbn), the steady state
* of the switched-capacitor CMFB: vctl - vbn = vocm - vcm. Their corners
* (< 2 kHz) are far below the unity-gain frequencies; xc/xd use 1 GOhm on the CMFB node so
* that the open-loop gain is not loaded.
* Supply current: each instance's vdd pin plus the ion_ota current that its bias cell sources
* into it (an ammeter in the ion line), i.e. both 5 uA bias inputs are counted in the OTA.
* op_ok is 0 (and no loop, gain or current figure is printed) unless every bias cell delivers
* ion_ota within 25 % of 5 uA and the output and input common modes are within 30 mV of vcm
* and vcmi.

vcmsrc vcm 0 {vdd/2}
vrpsrc vrefp 0 {vdd/2+0.4}
vrnsrc vrefn 0 {vdd/2-0.4}
vhi hi 0 {vdd}
* the bias cells' supply and enable (one for all)
vbsup vbias 0 {vdd}
ren vbias en 10k

* ------------------------------------------------------------------ A: integrating network
vdda vdda 0 {vdd}
xbia en iona0 iopa ionqa vcmia boka vbias 0 bias
vmiona iona0 iona 0
xlqa ionqa ionqa 0 0 sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
ra1 0 ph1a 1k
ra2 hi ph1ba 1k
ra3 hi ph2a 1k
ra4 0 ph2ba 1k
ra5 0 lega 1k
ra6 hi legba 1k
xa vgpa vgna opa ona rpa rna vcm iona iopa ph1a ph1ba ph2a ph2ba lega legba vdda 0 ota
vmpa opa apa dc 0
vinjpa apa rpa dc 0 ac 0
iinjpa 0 apa dc 0 ac 0
vmna ona ana dc 0
vinjna ana rna dc 0 ac 0 180
iinjna 0 ana dc 0 ac 0 180
cwpa rpa 0 0.3p
cwna rna 0 0.3p
xcipa vgna rpa cap_cmim w=74.4u l=74.4u
xcina vgpa rna cap_cmim w=74.4u l=74.4u
* Cs (2 pF): right plate to the virtual ground (4 um NMOS), left plate to the DAC reference
xcspa csrpa cslpa cap_cmim w=36.5u l=36.5u
xmcspa1 csrpa ph2a vgpa 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcspa2 cslpa ph2ba vrefp hi sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcsna csrna cslna cap_cmim w=36.5u l=36.5u
xmcsna1 csrna ph2a vgna 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcsna2 cslna ph2a vrefn 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Ch1, Ch2 (8.3 pF): right plate to the virtual ground (10 um NMOS), left plate to vcm (gate)
xh1pa h1rpa h1lpa cap_cmim w=74.4u l=74.4u
xmh1pa1 h1rpa ph2a vgpa 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmh1pa2 h1lpa ph2a vcm 0 sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xmh1pa3 h1lpa ph2ba vcm hi sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xh2pa h2rpa h2lpa cap_cmim w=74.4u l=74.4u
xmh2pa1 h2rpa ph2a vgpa 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmh2pa2 h2lpa ph2a vcm 0 sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xmh2pa3 h2lpa ph2ba vcm hi sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xh1na h1rna h1lna cap_cmim w=74.4u l=74.4u
xmh1na1 h1rna ph2a vgna 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmh1na2 h1lna ph2a vcm 0 sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xmh1na3 h1lna ph2ba vcm hi sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xh2na h2rna h2lna cap_cmim w=74.4u l=74.4u
xmh2na1 h2rna ph2a vgna 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmh2na2 h2lna ph2a vcm 0 sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xmh2na3 h2lna ph2ba vcm hi sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
* wires and open switches at the virtual ground (estimated)
cwgpa vgpa 0 50f
cwgna vgna 0 50f
rdpa rpa dpa 10meg
elpa dpa vgna vcm vcmia 1
rdna rna dna 10meg
elna dna vgpa vcm vcmia 1
rbpa rpa bpa 10meg
ebpa bpa xa.vctl vcm iona 1
rbna rna bna 10meg
ebna bna xa.vctl vcm iona 1

* ------------------------------------------------------------------ B: hold network
vddb vddb 0 {vdd}
xbib en ionb0 iopb ionqb vcmib bokb vbias 0 bias
vmionb ionb0 ionb 0
xlqb ionqb ionqb 0 0 sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
rb1 hi ph1b 1k
rb2 0 ph1bb 1k
rb3 0 ph2b 1k
rb4 hi ph2bb 1k
rb5 0 legb 1k
rb6 hi legbb 1k
xb vgpb vgnb opb onb rpb rnb vcm ionb iopb ph1b ph1bb ph2b ph2bb legb legbb vddb 0 ota
vmpb opb apb dc 0
vinjpb apb rpb dc 0 ac 0
iinjpb 0 apb dc 0 ac 0
vmnb onb anb dc 0
vinjnb anb rnb dc 0 ac 0 180
iinjnb 0 anb dc 0 ac 0 180
cwpb rpb 0 0.3p
cwnb rnb 0 0.3p
xcipb vgnb rpb cap_cmim w=74.4u l=74.4u
xcinb vgpb rnb cap_cmim w=74.4u l=74.4u
cwgpb vgpb 0 50f
cwgnb vgnb 0 50f
* Ch1, Ch2 sampling r: left plate on the output (30 um + 40 um gate), right plate to vcmi (10 um)
xh1pb h1lpb h1rpb cap_cmim w=74.4u l=74.4u
xmh1pb1 rpb ph1b h1lpb 0 sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xmh1pb2 rpb ph1bb h1lpb hi sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmh1pb3 h1rpb ph1b vcmib 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xh2pb h2lpb h2rpb cap_cmim w=74.4u l=74.4u
xmh2pb1 rpb ph1b h2lpb 0 sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xmh2pb2 rpb ph1bb h2lpb hi sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmh2pb3 h2rpb ph1b vcmib 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xh1nb h1lnb h1rnb cap_cmim w=74.4u l=74.4u
xmh1nb1 rnb ph1b h1lnb 0 sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xmh1nb2 rnb ph1bb h1lnb hi sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmh1nb3 h1rnb ph1b vcmib 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xh2nb h2lnb h2rnb cap_cmim w=74.4u l=74.4u
xmh2nb1 rnb ph1b h2lnb 0 sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xmh2nb2 rnb ph1bb h2lnb hi sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmh2nb3 h2rnb ph1b vcmib 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* summer's Cc (0.58 pF, 6 um + 6 um gate) and Cd (0.29 pF, 4 um + 4 um gate) taking r
xscpb scpb vcm cap_cmim w=19.66u l=19.66u
xmscpb1 rpb ph1b scpb 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmscpb2 rpb ph1bb scpb hi sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsdpb sdpb vcm cap_cmim w=13.9u l=13.9u
xmsdpb1 rpb ph1b sdpb 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsdpb2 rpb ph1bb sdpb hi sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xscnb scnb vcm cap_cmim w=19.66u l=19.66u
xmscnb1 rnb ph1b scnb 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmscnb2 rnb ph1bb scnb hi sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsdnb sdnb vcm cap_cmim w=13.9u l=13.9u
xmsdnb1 rnb ph1b sdnb 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsdnb2 rnb ph1bb sdnb hi sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
rdpb rpb dpb 10meg
elpb dpb vgnb vcm vcmib 1
rdnb rnb dnb 10meg
elnb dnb vgpb vcm vcmib 1
rbpb rpb bpb 10meg
ebpb bpb xb.vctl vcm ionb 1
rbnb rnb bnb 10meg
ebnb bnb xb.vctl vcm ionb 1

* ------------------------------------------------------------------ C: open loop, legs off
.include $ROOT/benches/ota_open.inc

* ------------------------------------------------------------------ D: as C, legs on
vddd vddd 0 {vdd}
xbid en iond0 iopd ionqd vcmid bokd vbias 0 bias
vmiond iond0 iond 0
xlqd ionqd ionqd 0 0 sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
rd1 0 ph1d 1k
rd2 hi ph1bd 1k
rd3 hi ph2d 1k
rd4 0 ph2bd 1k
rd5 hi legd 1k
rd6 0 legbd 1k
xd vgpd vgnd opd ond opd ond vcm iond iopd ph1d ph1bd ph2d ph2bd legd legbd vddd 0 ota
cwpd opd 0 0.3p
cwnd ond 0 0.3p
rfpd opd fpd 1meg
elpd fpd vgnd vcm vcmid 1
rfnd ond fnd 1meg
elnd fnd vgpd vcm vcmid 1
rbpd opd bpd 1g
ebpd bpd xd.vctl vcm iond 1
rbnd ond bnd 1g
ebnd bnd xd.vctl vcm iond 1

* ------------------------------------------------------------------ E: slew current, legs on
vdde vdde 0 {vdd}
xbie en ione0 iope ionqe vcmie boke vbias 0 bias
vmione ione0 ione 0
xlqe ionqe ionqe 0 0 sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
re1 0 ph1e 1k
re2 hi ph1be 1k
re3 hi ph2e 1k
re4 0 ph2be 1k
re5 hi lege 1k
re6 0 legbe 1k
xe vipe vine ope one ope one vcm ione iope ph1e ph1be ph2e ph2be lege legbe vdde 0 ota
vshe ope one dc 0
cwpe ope 0 0.3p
cwne one 0 0.3p
* inputs at vcmi +- 0.1 V through 1 kOhm
esie sie 0 vcmie 0 1
vsipe sipe sie dc 0.1
rsipe sipe vipe 1k
vsine sine sie dc -0.1
rsine sine vine 1k
rbpe ope bpe 1g
ebpe bpe xe.vctl vcm ione 1
rbne one bne 1g
ebne bne xe.vctl vcm ione 1

* ------------------------------------------------------------------ G: slew current, legs off
vddg vddg 0 {vdd}
xbig en iong0 iopg ionqg vcmig bokg vbias 0 bias
vmiong iong0 iong 0
xlqg ionqg ionqg 0 0 sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
rg1 0 ph1g 1k
rg2 hi ph1bg 1k
rg3 hi ph2g 1k
rg4 0 ph2bg 1k
rg5 0 legg 1k
rg6 hi legbg 1k
xg vipg ving opg ong opg ong vcm iong iopg ph1g ph1bg ph2g ph2bg legg legbg vddg 0 ota
vshg opg ong dc 0
cwpg opg 0 0.3p
cwng ong 0 0.3p
esig sig 0 vcmig 0 1
vsipg sipg sig dc 0.1
rsipg sipg vipg 1k
vsing sing sig dc -0.1
rsing sing ving 1k
rbpg opg bpg 1g
ebpg bpg xg.vctl vcm iong 1
rbng ong bng 1g
ebng bng xg.vctl vcm iong 1

* ------------------------------------------------------------------ H: transconductance
vddh vddh 0 {vdd}
xbih en ionh0 ioph ionqh vcmih bokh vbias 0 bias
vmionh ionh0 ionh 0
xlqh ionqh ionqh 0 0 sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
rh1 0 ph1h 1k
rh2 hi ph1bh 1k
rh3 hi ph2h 1k
rh4 0 ph2bh 1k
rh5 0 legh 1k
rh6 hi legbh 1k
xh viph vinh oph onh oph onh vcm ionh ioph ph1h ph1bh ph2h ph2bh legh legbh vddh 0 ota
vshh oph onh dc 0
cwph oph 0 0.3p
cwnh onh 0 0.3p
esih sih 0 vcmih 0 1
vsiph siph sih dc 0 ac 0.5
rsiph siph viph 1k
vsinh sinh sih dc 0 ac 0.5 180
rsinh sinh vinh 1k
rbph oph bph 1g
ebph bph xh.vctl vcm ionh 1
rbnh onh bnh 1g
ebnh bnh xh.vctl vcm ionh 1

* the live state of each bias cell's two loops, for the operating point
.nodeset v(xbia.nn)=0.2 v(xbia.cb)=0.25 v(xbia.pp)={vdd-0.45} v(xbia.cp)={vdd-0.45} v(xbia.ca)=0.5
.nodeset v(xbib.nn)=0.2 v(xbib.cb)=0.25 v(xbib.pp)={vdd-0.45} v(xbib.cp)={vdd-0.45} v(xbib.ca)=0.5
.nodeset v(xbic.nn)=0.2 v(xbic.cb)=0.25 v(xbic.pp)={vdd-0.45} v(xbic.cp)={vdd-0.45} v(xbic.ca)=0.5
.nodeset v(xbid.nn)=0.2 v(xbid.cb)=0.25 v(xbid.pp)={vdd-0.45} v(xbid.cp)={vdd-0.45} v(xbid.ca)=0.5
.nodeset v(xbie.nn)=0.2 v(xbie.cb)=0.25 v(xbie.pp)={vdd-0.45} v(xbie.cp)={vdd-0.45} v(xbie.ca)=0.5
.nodeset v(xbig.nn)=0.2 v(xbig.cb)=0.25 v(xbig.pp)={vdd-0.45} v(xbig.cp)={vdd-0.45} v(xbig.ca)=0.5
.nodeset v(xbih.nn)=0.2 v(xbih.cb)=0.25 v(xbih.pp)={vdd-0.45} v(xbih.cp)={vdd-0.45} v(xbih.ca)=0.5

.control
set num_threads=1
* scalars and vectors used across analyses live in the const plot (visible from every plot)
setplot const
let vddv = 0
let vcmv = 0
let vcmiv = 0
let tv_a = 0
let tv_b = 0
let ti_a = 0
let ti_b = 0
let tvc_a = 0
let tvc_b = 0
let gain_db = 0
let gm_ms = 0
let opok = 0
* ---- operating point
op
let vddv = v(hi)
let vcmv = v(vcm)
let vcmiv = v(vcmia)
* supply current: the vdd pin and the ion_ota input
let i_off_ua = 1e6 * (i(vmionc) - i(vddc))
let i_on_ua = 1e6 * (i(vmiond) - i(vddd))
* legs on for 120 ns of ph1 and 40 ns of ph2 in a 390.625 ns clock
let duty = 160 / 390.625
let i_ota_ua = i_off_ua + duty * (i_on_ua - i_off_ua)
* slew current per side: the current through the short between the outputs, which one
* output sources and the other sinks
let islew_ua = 1e6 * abs(i(vshe))
let islew_off_ua = 1e6 * abs(i(vshg))
let vocm_a_mv = 1e3 * ((v(opa) + v(ona)) / 2 - vcmv)
let vocm_b_mv = 1e3 * ((v(opb) + v(onb)) / 2 - vcmv)
let vicm_a = (v(vgpa) + v(vgna)) / 2
* operating-point check: a DC solution that fell back to a transient one (or a wrong state)
* shows as an output or input common mode off its target, or as a bias cell that does not
* deliver its current; then no loop figure is printed
let vocm_c_mv = 1e3 * ((v(opc) + v(onc)) / 2 - vcmv)
let opok = 1
if abs(vocm_a_mv) gt 30
  let opok = 0
end
if abs(vocm_b_mv) gt 30
  let opok = 0
end
if abs(vocm_c_mv) gt 30
  let opok = 0
end
if abs(vicm_a - vcmiv) gt 0.03
  let opok = 0
end
foreach bx a b c d e g h
  let ib = i(vmion$bx)
  if abs(ib / 5u - 1) gt 0.25
    let opok = 0
  end
end
let ion_ua = 1e6 * i(vmiona)
echo "op_ok = $&opok"
if opok eq 1
  echo "ion_bias_ua = $&ion_ua"
  echo "vcmi_v = $&vcmiv"
  echo "i_ota_ua = $&i_ota_ua"
  echo "i_off_ua = $&i_off_ua"
  echo "i_on_ua = $&i_on_ua"
  echo "islew_ua = $&islew_ua"
  echo "islew_off_ua = $&islew_off_ua"
  echo "vocm_err_int_mv = $&vocm_a_mv"
  echo "vocm_err_hold_mv = $&vocm_b_mv"
  echo "vicm_int_v = $&vicm_a"
end

* ---- four AC runs: DM voltage, DM current, CM voltage, CM current injection
alter vinjpa acmag = 1
alter vinjna acmag = 1
alter vinjpb acmag = 1
alter vinjnb acmag = 1
ac dec 20 1 1g
let tv_a = -(v(apa) - v(ana)) / (v(rpa) - v(rna))
let tv_b = -(v(apb) - v(anb)) / (v(rpb) - v(rnb))
* open-loop gain of xc and transconductance of xh at 1 Hz (gm of one input device: the
* short between the outputs carries gm vid / 2)
let a0 = (v(opc) - v(onc)) / (v(vgpc) - v(vgnc))
let gm0 = 2 * i(vshh) / (v(viph) - v(vinh))
let gain_db = db(a0[0])
let gm_ms = 1e3 * mag(gm0[0])
alter vinjpa acmag = 0
alter vinjna acmag = 0
alter vinjpb acmag = 0
alter vinjnb acmag = 0
alter iinjpa acmag = 1
alter iinjna acmag = 1
alter iinjpb acmag = 1
alter iinjnb acmag = 1
ac dec 20 1 1g
let ti_a = (-i(vmpa) + i(vmna)) / (i(vinjpa) - i(vinjna))
let ti_b = (-i(vmpb) + i(vmnb)) / (i(vinjpb) - i(vinjnb))
alter iinjpa acmag = 0
alter iinjna acmag = 0
alter iinjpb acmag = 0
alter iinjnb acmag = 0
alter vinjpa acmag = 1
alter vinjna acmag = 1
alter vinjna acphase = 0
alter vinjpb acmag = 1
alter vinjnb acmag = 1
alter vinjnb acphase = 0
ac dec 20 1 1g
let tvc_a = -(v(apa) + v(ana)) / (v(rpa) + v(rna))
let tvc_b = -(v(apb) + v(anb)) / (v(rpb) + v(rnb))
alter vinjpa acmag = 0
alter vinjna acmag = 0
alter vinjpb acmag = 0
alter vinjnb acmag = 0
alter iinjpa acmag = 1
alter iinjna acmag = 1
alter iinjna acphase = 0
alter iinjpb acmag = 1
alter iinjnb acmag = 1
alter iinjnb acphase = 0
ac dec 20 1 1g
let tic_a = (-i(vmpa) - i(vmna)) / (i(vinjpa) + i(vinjna))
let tic_b = (-i(vmpb) - i(vmnb)) / (i(vinjpb) + i(vinjnb))
* combine in this plot (same frequency scale)
let t_1 = (tv_a * ti_a - 1) / (tv_a + ti_a + 2)
let t_2 = (tv_b * ti_b - 1) / (tv_b + ti_b + 2)
let t_3 = (tvc_a * tic_a - 1) / (tvc_a + tic_a + 2)
let t_4 = (tvc_b * tic_b - 1) / (tvc_b + tic_b + 2)
let f = frequency
let nf = length(f)
* unity crossing (first fall of |T| through 1) and phase margin, per loop; -1 = none found
let ugf = vector(4)
let pm = vector(4)
let lt0 = vector(4)
foreach kk 1 2 3 4
  let tt = t_$kk
  let mg = mag(tt)
  let ph = 180 / pi * cph(tt)
  let ix = $kk - 1
  let ugf[ix] = -1
  let pm[ix] = -1
  let lt0[ix] = db(mg[0])
  let k = 0
  let done = 0
  while k lt nf - 1
    if done = 0
      if mg[k] ge 1
        if mg[k+1] lt 1
          let x0 = log10(real(f[k]))
          let x1 = log10(real(f[k+1]))
          let y0 = log10(mg[k])
          let y1 = log10(mg[k+1])
          let fr = y0 / (y0 - y1)
          let ugf[ix] = 10^(x0 + fr * (x1 - x0))
          let pm[ix] = 180 + ph[k] + fr * (ph[k+1] - ph[k])
          let done = 1
        end
      end
    end
    let k = k + 1
  end
end
let ph_dc = 180 / pi * cph(t_1)
let ph1hz_int = ph_dc[0]
let lt_int = lt0[0]
let lt_hold = lt0[1]
echo "loop_dc_db_int = $&lt_int"
echo "loop_dc_db_hold = $&lt_hold"
echo "loop_phase_1hz_int_deg = $&ph1hz_int"
if opok * ugf[0] gt 0
  let ugf_mhz = ugf[0] / 1e6
  let pm_deg = pm[0]
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
end
if opok * ugf[1] gt 0
  let ugf_hold_mhz = ugf[1] / 1e6
  let pm_hold_deg = pm[1]
  echo "ugf_hold_mhz = $&ugf_hold_mhz"
  echo "pm_hold_deg = $&pm_hold_deg"
end
if opok * ugf[2] gt 0
  if ugf[3] gt 0
    let ugf_cm_int_mhz = ugf[2] / 1e6
    let ugf_cm_hold_mhz = ugf[3] / 1e6
    let pm_cm_int_deg = pm[2]
    let pm_cm_hold_deg = pm[3]
    let pm_cm_deg = (pm[2] + pm[3] - abs(pm[2] - pm[3])) / 2
    echo "ugf_cm_int_mhz = $&ugf_cm_int_mhz"
    echo "ugf_cm_hold_mhz = $&ugf_cm_hold_mhz"
    echo "pm_cm_int_deg = $&pm_cm_int_deg"
    echo "pm_cm_hold_deg = $&pm_cm_hold_deg"
    echo "pm_cm_deg = $&pm_cm_deg"
  end
end
if opok eq 1
  echo "gain_db = $&gain_db"
  echo "gm_ms = $&gm_ms"
end

.endc
.end
