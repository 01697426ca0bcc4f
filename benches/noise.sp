noise bench: in-band input-referred noise of the resonator's sampled loop, a .noise estimate
*
* Every figure of this bench is a .noise estimate on the schematic: ngspice has no periodic
* noise analysis, so each phase of the switched-capacitor loop is a static network whose
* switches are held on by DC gate levels, and the noise that the loop holds at the end of that
* phase is the output noise of the static network integrated over 1 Hz..10 GHz (far above
* every pole, so the white noise that sampling folds into the band is all counted). The
* chopper of the OTA is not built yet: its 1/f noise is counted unchopped, and no chopper
* residual is counted.
*
* Networks (each with its own `ota`, its own `bias` cell for ion_ota, iop_ota and vcmi, its own
* supply and its own bench references; legs off, as at the end of each phase, where the loop
* samples). Sizes and wiring as in the ota bench's phase networks, capacitors at the drawn
* sizes of the resonator's capacitor cell, switches as in the resonator's switch cell:
*   A  integrating phase (ph2 high): CI = 8.3 pF from each output to the opposite input; at
*      each input Cs = 2 pF (right plate to the virtual ground through a 4 um NMOS, left plate
*      on the DAC reference, vrefp through an 8 um PMOS on one side and vrefn through a 4 um
*      NMOS on the other, y = 1) and Ch1 = Ch2 = 8.3 pF (right plate to the virtual ground
*      through a 10 um NMOS, left plate to vcm through a 30 um NMOS + 40 um PMOS gate).
*   B  sampling / hold phase (ph1 high): CI alone in feedback; each output recharges Ch1 of
*      its own side and Ch2 of the other side (left plate on r through a 30 um + 40 um gate,
*      right plate to vcmi through a 10 um NMOS: the crossing that gives -r[n-1]) and the
*      summer's Cc (0.58 pF) and Cd (0.29 pF) through their gates; Cs samples the input: left
*      plate on inp through the bootstrapped 5 um NMOS, its gate held at vcm + 0.9 vdd (the
*      boosted level at x = 0), right plate to vcmi through a 4 um NMOS.
*   C  the OTA open loop with DC feedback (as the ota bench's xc): its input-referred noise
*      density, for the in-band 1/f term.
*   K  a lone 4 um / 0.13 um NMOS switch sampling a 1 pF cap_cmim from the source: the kT/C
*      check (the post refuses every figure unless it reads within 10 % of kT/C).
* Every output carries 0.3 pF of wire (estimated) and each virtual ground 50 fF, as in the ota
* bench. Not modelled: the trim bank units on Ch1's right plate (37 fF-scale, code 8) and the
* summer's Cx on the input (70 fF on the source).
* Bench-only parts are noiseless (noisy=0): the gate-level and enable resistors, the source
* impedances of the input and of the references, and the DC-definition paths of the ota bench
* (10 MOhm from each output to the opposite input with a (vcm - vcmi) level shift; 10 MOhm /
* 1 GOhm onto the CMFB node with a (vcm - vbn) battery). The sources' own noise is not the
* modulator's, and the DC paths do not exist in the loop. The input and the references sit
* behind 1 Ohm, not the 100 Ohm / 20 Ohm of the transient benches: a noiseless resistance in
* series with a switch widens its noise band without adding noise and so reads less than kT/C
* (K behind 100 Ohm: doc/blocks.md, section noise bench); behind 1 Ohm each capacitor's
* switches are the whole resistance in its path and give their full kT/C, the modulator's own
* noise from a stiff source.
*
* Outputs (.noise, one per analysis; measuring elements that load no node: unity VCVS sums in
* B, 0 V ammeters with CCCS copies onto a measuring capacitor in A):
*   A: q_a = the differential charge that Cs, Ch1 and Ch2 have delivered to the virtual ground
*      when ph2 opens, over Cs, i.e. input-referred (x reaches r through k1 = Cs/CI): the
*      charge that the isolated virtual-ground node then holds (on CI and on the node's own
*      capacitance: the OTA's input, wires, junctions), which sets r in the next phase. (CI's
*      charge alone, (rp - vgn) - (rn - vgp), would also count the node's own capacitance as
*      if it were switched: its OTA noise gain (Cs + Ch1 + Ch2 + Cp)/Cs instead of the
*      switched capacitors' 9.3; both outputs against network C: doc/blocks.md, section
*      noise bench.)
*   B: q_b = [Cs v(Cs) + Ch1 v(Ch1) + Ch2 v(Ch2)] / Cs, v() the differential voltage across
*      each capacitor (left - right plate) when ph1 opens: the charges that each delivers to
*      the virtual ground in the next ph2, input-referred. Ch1 (own side, +r[n]) and Ch2
*      (other side, -r[n-1], delivered a clock later) take the OTA's output noise with opposite
*      signs at the same instant, so in the loop that part enters r as e[n] - e[n-1]: shaped
*      out of the band. In band (z^-1 ~ 1) the sum at one instant is what counts; the
*      switches' noise on the three capacitors is independent and adds.
*   B1: Ch1 alone, (Ch1/Cs) v(Ch1): what the OTA's hold noise would give if Ch1 and Ch2 held
*      independent samples (printed for comparison only; not in the sum).
*   C: v(op) - v(on) against the source in series with one input: inoise = the OTA's
*      differential input-referred density.
*   K: the voltage on the 1 pF.
* Each run writes its density plot (per device and generator) and its integrated plot as
* binary raw files; measure/noise.py (post) integrates them, splits by device group
* (the capacitors' switches, the OTA with its bias cell, the summer's loads) and prints the
* figures (its docstring has the definitions): white sampled noise from A and B, spread over
* fs/2 (in band = variance / OSR); flicker and leakage-shot generators only above fs/2 there;
* the OTA's 1/f in band (20 Hz..20 kHz) from C times ((Cs + Ch1 + Ch2)/Cs)^2. The switches are
* counted as what they are: n_cs and n_ch are the noise of each capacitor's own switches
* (kT/C in ph1; in ph2 the part of it that reaches the virtual ground within the OTA's
* bandwidth), and the post prints how far their sum is from the ideal kT/C value (n_sw).
* sndr_ceiling_db adds the ideal loop's quantization noise from an SQNR given to the post (the
* architecture's budget figure at the design eps); this bench simulates no loop. noise_op.txt carries the corner's temperature and capacitance
* values and the operating-point check; its last line `end = 1` is written only once every
* analysis has run.

* ------------------------------------------------------------------ A: integrating network
vhia a_hi 0 {vdd}
vdda a_vdd 0 {vdd}
va_cm a_cms 0 {vdd/2}
ra_cm a_cms a_vcm 1 noisy=0
* vrefp carries the AC unit of this network's .noise (the input source that .noise names;
* only the output noise is used)
va_rp a_rps 0 dc {vdd/2+0.4} ac 1
ra_rp a_rps a_vrefp 1 noisy=0
va_rn a_rns 0 {vdd/2-0.4}
ra_rn a_rns a_vrefn 1 noisy=0
ra_en a_hi a_en 10k noisy=0
xa_bias a_en a_ion0 a_iop a_ionq a_vcmi a_bok a_vdd 0 bias
vmiona a_ion0 a_ion 0
xa_lq a_ionq a_ionq 0 0 sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
ra1 0 a_ph1 1k noisy=0
ra2 a_hi a_ph1b 1k noisy=0
ra3 a_hi a_ph2 1k noisy=0
ra4 0 a_ph2b 1k noisy=0
ra5 0 a_leg 1k noisy=0
ra6 a_hi a_legb 1k noisy=0
xa_ota a_vgp a_vgn a_rp a_rn a_rp a_rn a_vcm a_ion a_iop a_ph1 a_ph1b a_ph2 a_ph2b a_leg a_legb a_vdd 0 ota
ca_wp a_rp 0 0.3p
ca_wn a_rn 0 0.3p
xa_cci_p a_vgn a_rp cap_cmim w=74.36u l=74.36u
xa_cci_n a_vgp a_rn cap_cmim w=74.36u l=74.36u
* Cs (2 pF): right plate to the virtual ground (4 um NMOS), left plate to the DAC reference
xa_ccs_p a_csrp a_cslp cap_cmim w=36.46u l=36.46u
xa_scs_p1 a_csrp a_ph2 a_mcsp 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa_scs_p2 a_cslp a_ph2b a_vrefp a_hi sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xa_ccs_n a_csrn a_csln cap_cmim w=36.46u l=36.46u
xa_scs_n1 a_csrn a_ph2 a_mcsn 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa_scs_n2 a_csln a_ph2 a_vrefn 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Ch1, Ch2 (8.3 pF): right plate to the virtual ground (10 um NMOS), left plate to vcm (gate)
xa_cch_1p a_h1rp a_h1lp cap_cmim w=74.36u l=74.50u
xa_sch_1p1 a_h1rp a_ph2 a_mh1p 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xa_sch_1p2 a_h1lp a_ph2 a_vcm 0 sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xa_sch_1p3 a_h1lp a_ph2b a_vcm a_hi sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xa_cch_2p a_h2rp a_h2lp cap_cmim w=74.36u l=74.36u
xa_sch_2p1 a_h2rp a_ph2 a_mh2p 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xa_sch_2p2 a_h2lp a_ph2 a_vcm 0 sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xa_sch_2p3 a_h2lp a_ph2b a_vcm a_hi sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xa_cch_1n a_h1rn a_h1ln cap_cmim w=74.36u l=74.50u
xa_sch_1n1 a_h1rn a_ph2 a_mh1n 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xa_sch_1n2 a_h1ln a_ph2 a_vcm 0 sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xa_sch_1n3 a_h1ln a_ph2b a_vcm a_hi sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xa_cch_2n a_h2rn a_h2ln cap_cmim w=74.36u l=74.36u
xa_sch_2n1 a_h2rn a_ph2 a_mh2n 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xa_sch_2n2 a_h2ln a_ph2 a_vcm 0 sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xa_sch_2n3 a_h2ln a_ph2b a_vcm a_hi sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
* wires and open switches at the virtual ground (estimated)
ca_wgp a_vgp 0 50f
ca_wgn a_vgn 0 50f
* bench-only DC definitions (noiseless)
ra_dp a_rp a_dp 10meg noisy=0
ea_dp a_dp a_vgn a_vcm a_vcmi 1
ra_dn a_rn a_dn 10meg noisy=0
ea_dn a_dn a_vgp a_vcm a_vcmi 1
ra_bp a_rp a_bp 10meg noisy=0
ea_bp a_bp xa_ota.vctl a_vcm a_ion 1
ra_bn a_rn a_bn 10meg noisy=0
ea_bn a_bn xa_ota.vctl a_vcm a_ion 1
* output: the charge that the switched capacitors deliver to each virtual ground, counted by
* ammeters between their virtual-ground switches and the node, p side less n side, integrated
* on Cs (a measuring capacitor, with a noiseless 1 GOhm for its DC level: corner 80 Hz)
vam_csp a_mcsp a_vgp 0
vam_h1p a_mh1p a_vgp 0
vam_h2p a_mh2p a_vgp 0
vam_csn a_mcsn a_vgn 0
vam_h1n a_mh1n a_vgn 0
vam_h2n a_mh2n a_vgn 0
fa_q1 0 a_q vam_csp 1
fa_q2 0 a_q vam_h1p 1
fa_q3 0 a_q vam_h2p 1
fa_q4 a_q 0 vam_csn 1
fa_q5 a_q 0 vam_h1n 1
fa_q6 a_q 0 vam_h2n 1
ca_q a_q 0 {c_cs}
ra_q a_q 0 1g noisy=0

* ------------------------------------------------------------------ B: sampling / hold network
vhib b_hi 0 {vdd}
vddb b_vdd 0 {vdd}
vb_cm b_cms 0 {vdd/2}
rb_cm b_cms b_vcm 1 noisy=0
* the input at x = 0 behind 1 Ohm; inp carries the AC unit of this network's .noise
vb_inp b_inps 0 dc {vdd/2} ac 1
rb_inp b_inps b_inp 1 noisy=0
vb_inn b_inns 0 dc {vdd/2}
rb_inn b_inns b_inn 1 noisy=0
* the bootstrapped switch's gate at its boosted level, vcm + 0.9 vdd
vb_gb b_gbs 0 {1.4*vdd}
rb_gbp b_gbs b_gbp 1k noisy=0
rb_gbn b_gbs b_gbn 1k noisy=0
rb_en b_hi b_en 10k noisy=0
xb_bias b_en b_ion0 b_iop b_ionq b_vcmi b_bok b_vdd 0 bias
vmionb b_ion0 b_ion 0
xb_lq b_ionq b_ionq 0 0 sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
rb1 b_hi b_ph1 1k noisy=0
rb2 0 b_ph1b 1k noisy=0
rb3 0 b_ph2 1k noisy=0
rb4 b_hi b_ph2b 1k noisy=0
rb5 0 b_leg 1k noisy=0
rb6 b_hi b_legb 1k noisy=0
xb_ota b_vgp b_vgn b_rp b_rn b_rp b_rn b_vcm b_ion b_iop b_ph1 b_ph1b b_ph2 b_ph2b b_leg b_legb b_vdd 0 ota
cb_wp b_rp 0 0.3p
cb_wn b_rn 0 0.3p
xb_cci_p b_vgn b_rp cap_cmim w=74.36u l=74.36u
xb_cci_n b_vgp b_rn cap_cmim w=74.36u l=74.36u
cb_wgp b_vgp 0 50f
cb_wgn b_vgn 0 50f
* Cs sampling x: left plate on the input (bootstrapped 5 um NMOS), right plate to vcmi (4 um)
xb_ccs_p b_csrp b_cslp cap_cmim w=36.46u l=36.46u
xb_scs_p1 b_cslp b_gbp b_inp 0 sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb_scs_p2 b_csrp b_ph1 b_vcmi 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb_ccs_n b_csrn b_csln cap_cmim w=36.46u l=36.46u
xb_scs_n1 b_csln b_gbn b_inn 0 sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb_scs_n2 b_csrn b_ph1 b_vcmi 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Ch1 (own side) and Ch2 (other side) sampling r: left plate on r (30 um + 40 um gate), right
* plate to vcmi (10 um)
xb_cch_1p b_h1rp b_h1lp cap_cmim w=74.36u l=74.50u
xb_sch_1p1 b_rp b_ph1 b_h1lp 0 sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xb_sch_1p2 b_rp b_ph1b b_h1lp b_hi sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xb_sch_1p3 b_h1rp b_ph1 b_vcmi 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xb_cch_2p b_h2rp b_h2lp cap_cmim w=74.36u l=74.36u
xb_sch_2p1 b_rn b_ph1 b_h2lp 0 sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xb_sch_2p2 b_rn b_ph1b b_h2lp b_hi sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xb_sch_2p3 b_h2rp b_ph1 b_vcmi 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xb_cch_1n b_h1rn b_h1ln cap_cmim w=74.36u l=74.50u
xb_sch_1n1 b_rn b_ph1 b_h1ln 0 sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xb_sch_1n2 b_rn b_ph1b b_h1ln b_hi sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xb_sch_1n3 b_h1rn b_ph1 b_vcmi 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xb_cch_2n b_h2rn b_h2ln cap_cmim w=74.36u l=74.36u
xb_sch_2n1 b_rp b_ph1 b_h2ln 0 sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xb_sch_2n2 b_rp b_ph1b b_h2ln b_hi sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xb_sch_2n3 b_h2rn b_ph1 b_vcmi 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* summer's Cc (0.58 pF, 6 um + 6 um gate) and Cd (0.29 pF, 4 um + 4 um gate) taking r
xb_csm_cp b_scp b_vcm cap_cmim w=19.66u l=19.66u
xb_ssm_cp1 b_rp b_ph1 b_scp 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xb_ssm_cp2 b_rp b_ph1b b_scp b_hi sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xb_csm_dp b_sdp b_vcm cap_cmim w=13.9u l=13.9u
xb_ssm_dp1 b_rp b_ph1 b_sdp 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb_ssm_dp2 b_rp b_ph1b b_sdp b_hi sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb_csm_cn b_scn b_vcm cap_cmim w=19.66u l=19.66u
xb_ssm_cn1 b_rn b_ph1 b_scn 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xb_ssm_cn2 b_rn b_ph1b b_scn b_hi sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xb_csm_dn b_sdn b_vcm cap_cmim w=13.9u l=13.9u
xb_ssm_dn1 b_rn b_ph1 b_sdn 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb_ssm_dn2 b_rn b_ph1b b_sdn b_hi sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* bench-only DC definitions (noiseless)
rb_dp b_rp b_dp 10meg noisy=0
eb_dp b_dp b_vgn b_vcm b_vcmi 1
rb_dn b_rn b_dn 10meg noisy=0
eb_dn b_dn b_vgp b_vcm b_vcmi 1
rb_bp b_rp b_bp 10meg noisy=0
eb_bp b_bp xb_ota.vctl b_vcm b_ion 1
rb_bn b_rn b_bn 10meg noisy=0
eb_bn b_bn xb_ota.vctl b_vcm b_ion 1
* output: the three capacitors' charges over Cs (left - right plate, p side less n side)
eb_q1 b_q1 0 b_cslp b_csrp 1
eb_q2 b_q2 b_q1 b_csrn b_csln 1
eb_q3 b_q3 b_q2 b_h1lp b_h1rp {kh1}
eb_q4 b_q4 b_q3 b_h1rn b_h1ln {kh1}
eb_q5 b_q5 b_q4 b_h2lp b_h2rp {kh2}
eb_q6 b_q6 b_q5 b_h2rn b_h2ln {kh2}
* Ch1 alone (comparison)
eb_u1 b_u1 0 b_h1lp b_h1rp {kh1}
eb_u2 b_u2 b_u1 b_h1rn b_h1ln {kh1}

* ------------------------------------------------------------------ C: open loop, legs off
vhic c_hi 0 {vdd}
vddc c_vdd 0 {vdd}
vc_cm c_cms 0 {vdd/2}
rc_cm c_cms c_vcm 1 noisy=0
rc_en c_hi c_en 10k noisy=0
xc_bias c_en c_ion0 c_iop c_ionq c_vcmi c_bok c_vdd 0 bias
vmionc c_ion0 c_ion 0
xc_lq c_ionq c_ionq 0 0 sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
rc1 0 c_ph1 1k noisy=0
rc2 c_hi c_ph1b 1k noisy=0
rc3 c_hi c_ph2 1k noisy=0
rc4 0 c_ph2b 1k noisy=0
rc5 0 c_leg 1k noisy=0
rc6 c_hi c_legb 1k noisy=0
xc_ota c_vgp c_vgn c_op c_on c_op c_on c_vcm c_ion c_iop c_ph1 c_ph1b c_ph2 c_ph2b c_leg c_legb c_vdd 0 ota
cc_wp c_op 0 0.3p
cc_wn c_on 0 0.3p
* DC feedback with level shift; the source in series with one input carries the AC unit
rc_fp c_op c_fp 1meg noisy=0
ec_lp c_fp c_lp c_vcm c_vcmi 1
vc_in c_lp c_vgn dc 0 ac 1
rc_fn c_on c_fn 1meg noisy=0
ec_ln c_fn c_vgp c_vcm c_vcmi 1
rc_bp c_op c_bp 1g noisy=0
ec_bp c_bp xc_ota.vctl c_vcm c_ion 1
rc_bn c_on c_bn 1g noisy=0
ec_bn c_bn xc_ota.vctl c_vcm c_ion 1

* ------------------------------------------------------------------ K: kT/C check
vhik k_hi 0 {vdd}
vk_s k_ss 0 dc {vdd/2} ac 1
rk_s k_ss k_s 1 noisy=0
rk_g k_hi k_g 1k noisy=0
xk_sw k_s k_g k_c 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xk_c k_c 0 cap_cmim w=25.8u l=25.8u

* gains of the output sums: drawn sizes of the resonator's capacitor cell (cap_cmim:
* 1.5 fF/um^2 and 0.04 fF/um of edge); Cs 36.46u, CI and Ch2 74.36u square, Ch1 74.36u x 74.50u
.param c_cs = {1.5e-15*36.46*36.46 + 0.04e-15*4*36.46}
.param c_ci = {1.5e-15*74.36*74.36 + 0.04e-15*4*74.36}
.param c_h1 = {1.5e-15*74.36*74.50 + 0.04e-15*2*(74.36+74.50)}
.param kh1 = {c_h1/c_cs} kh2 = {c_ci/c_cs}

* the live state of each bias cell's two loops, for the operating point
.nodeset v(xa_bias.nn)=0.2 v(xa_bias.cb)=0.25 v(xa_bias.pp)={vdd-0.45} v(xa_bias.cp)={vdd-0.45} v(xa_bias.ca)=0.5
.nodeset v(xb_bias.nn)=0.2 v(xb_bias.cb)=0.25 v(xb_bias.pp)={vdd-0.45} v(xb_bias.cp)={vdd-0.45} v(xb_bias.ca)=0.5
.nodeset v(xc_bias.nn)=0.2 v(xc_bias.cb)=0.25 v(xc_bias.pp)={vdd-0.45} v(xc_bias.cp)={vdd-0.45} v(xc_bias.ca)=0.5

.control
set num_threads=1
set filetype=binary
op
* operating-point check, as in the ota bench: each bias cell delivers ion_ota within 25 % of
* 5 uA, output common modes within 30 mV of vcm, A's input common mode within 30 mV of vcmi
let vcmv = v(a_vcm)
let opok = 1
let vocm_a = (v(a_rp) + v(a_rn)) / 2 - vcmv
let vocm_b = (v(b_rp) + v(b_rn)) / 2 - vcmv
let vocm_c = (v(c_op) + v(c_on)) / 2 - vcmv
let vicm_a = (v(a_vgp) + v(a_vgn)) / 2 - v(a_vcmi)
if abs(vocm_a) gt 0.03
  let opok = 0
end
if abs(vocm_b) gt 0.03
  let opok = 0
end
if abs(vocm_c) gt 0.03
  let opok = 0
end
if abs(vicm_a) gt 0.03
  let opok = 0
end
foreach bx a b c
  let ib = i(vmion$bx)
  if abs(ib / 5u - 1) gt 0.25
    let opok = 0
  end
end
* the corner's device temperature and capacitances (the capacitor cards' own values)
let temp_c = @c.xa_ccs_p.c1[temp]
let cs_f = @c.xa_ccs_p.c1[capacitance]
let ci_f = @c.xa_cci_p.c1[capacitance]
let ch1_f = @c.xa_cch_1p.c1[capacitance]
let ch2_f = @c.xa_cch_2p.c1[capacitance]
let ck_f = @c.xk_c.c1[capacitance]
echo "op_ok = $&opok"
echo "temp_c = $&temp_c" > noise_op.txt
echo "cs_f = $&cs_f" >> noise_op.txt
echo "ci_f = $&ci_f" >> noise_op.txt
echo "ch1_f = $&ch1_f" >> noise_op.txt
echo "ch2_f = $&ch2_f" >> noise_op.txt
echo "ck_f = $&ck_f" >> noise_op.txt
echo "op_ok = $&opok" >> noise_op.txt
if opok eq 1
  noise v(a_q) va_rp dec 20 1 10g 1
  setplot noise1
  write noise_a_dens.raw
  setplot noise2
  write noise_a_int.raw
  noise v(b_q6) vb_inp dec 20 1 10g 1
  setplot noise3
  write noise_b_dens.raw
  setplot noise4
  write noise_b_int.raw
  noise v(b_u2) vb_inp dec 20 1 10g 1
  setplot noise5
  write noise_b1_dens.raw
  setplot noise6
  write noise_b1_int.raw
  noise v(c_op, c_on) vc_in dec 20 1 10g 1
  setplot noise7
  write noise_c_dens.raw
  setplot noise8
  write noise_c_int.raw
  noise v(k_c) vk_s dec 20 1 10g 1
  setplot noise9
  write noise_k_dens.raw
  setplot noise10
  write noise_k_int.raw
  echo "end = 1" >> noise_op.txt
end
.endc
.end
