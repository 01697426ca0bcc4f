* resonator: the single-amplifier resonator z^-1 / (1 + a z^-1 + z^-2), a = -2 + eps (block 1).
* Wiring only: the OTA (ota), its capacitors (rescap) and their switches (resswitch).
* The OTA's outputs are the state r: rp - rn = A (vgn - vgp), so each CI (vgp to rp, vgn to rn)
* closes negative feedback around it.
* Supplies: the OTA on vdd_ota, the switches on vdd_sw (one net in the macro, cells/munsdm.spice;
* separate ports so that a bench can read each block's supply current).
.subckt resonator inp inn vrefp vrefn vcm vcmi rp rn ion iop
+ ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph1x ph1dx ph1dx_b ph2x ph2dx ph2dx_b
+ ph1y ph1dy ph1dy_b ph2y ph2dy ph2dy_b leg leg_b dp dp_b dn dn_b int_rst trim0 trim1 trim2 trim3 vdd_ota vdd_sw vss
XOTA vgn vgp rp rn rp rn vcm ion iop ph1 ph1_b ph2 ph2_b leg leg_b vdd_ota vss ota
XCAP csl_p csr_p csl_n csr_n vgp vgn rp rn
+ c1l_p c1r_p c1l_n c1r_n c2al_p c2ar_p c2al_n c2ar_n c2bl_p c2br_p c2bl_n c2br_n
+ ctl_p tx_p ctl_n tx_n tb0_p tb1_p tb2_p tb3_p tb0_n tb1_n tb2_n tb3_n vss rescap
XSW inp inn vrefp vrefn vcm vcmi rp rn vgp vgn
+ csl_p csr_p csl_n csr_n c1l_p c1r_p c1l_n c1r_n c2al_p c2ar_p c2al_n c2ar_n c2bl_p c2br_p c2bl_n c2br_n
+ ctl_p tx_p ctl_n tx_n tb0_p tb1_p tb2_p tb3_p tb0_n tb1_n tb2_n tb3_n
+ ph1 ph1d ph1d_b ph2 ph2d ph2d_b ph1x ph1dx ph1dx_b ph2x ph2dx ph2dx_b
+ ph1y ph1dy ph1dy_b ph2y ph2dy ph2dy_b dp dp_b dn dn_b int_rst trim0 trim1 trim2 trim3 vdd_sw vss resswitch
.ends resonator
