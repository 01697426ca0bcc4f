* ota bench, network C: the OTA open loop with its legs off (DC gain and output swing).
* Included by benches/ota.sp and benches/ota_swing.sp; needs vcm, hi, vbias and en from the deck.
vddc vddc 0 {vdd}
xbic en ionc0 iopc ionqc vcmic bokc vbias 0 bias
vmionc ionc0 ionc 0
xlqc ionqc ionqc 0 0 sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
rc1 0 ph1c 1k
rc2 hi ph1bc 1k
rc3 hi ph2c 1k
rc4 0 ph2bc 1k
rc5 0 legc 1k
rc6 hi legbc 1k
xc vgpc vgnc opc onc opc onc vcm ionc iopc ph1c ph1bc ph2c ph2bc legc legbc vddc 0 ota
cwpc opc 0 0.3p
cwnc onc 0 0.3p
* DC feedback with level shift (vcm - vcmi, then the swing offset s that the sweep sets with
* alter: vop = vcm + s, von = vcm - s; the AC drive sits on the same sources)
rfpc opc fpc 1meg
elpc fpc lpc vcm vcmic 1
vlpc lpc vgnc dc 0 ac 0.5
rfnc onc fnc 1meg
elnc fnc lnc vcm vcmic 1
vlnc lnc vgpc dc 0 ac 0.5 180
rbpc opc bpc 1g
ebpc bpc xc.vctl vcm ionc 1
rbnc onc bnc 1g
ebnc bnc xc.vctl vcm ionc 1
