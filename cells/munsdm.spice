* munsdm: the modulator's analog top (wiring only).
*   munsdm_core    the loop: clock generator, resonator (OTA, capacitors, switches), summer and
*                  quantizer, fed by the bias currents and vcmi on ports
*   munsdm_analog  munsdm_core with its bias reference: every analog block of the macro
* The sequencer (rtl/munsdm_seq.sv) drives bias_en and int_rst through kit gates and reads
* bias_ok; it sits beside munsdm_analog in the benches (Icarus through d_cosim, or its
* synthesised gates).
* Supplies: munsdm_core takes each block's supply on a port of its own (vdd_clk, vdd_ota,
* vdd_sw, vdd_sum, vdd_q), so that a bench can read each block's supply current (the power-down
* bench does); munsdm_analog, the macro, ties them and the reference's to its one pin vdd.
* Ports: doc/interfaces.md, section munsdm.
.subckt munsdm_core inp inn vrefp vrefn vcm clk trim0 trim1 trim2 trim3 bias_en int_rst dout
+ ion_ota iop_ota ion_q vcmi vdd_clk vdd_ota vdd_sw vdd_sum vdd_q vss
XCLK clk bias_en ph1 ph1_b ph2 ph2_b ph1d ph1d_b ph2d ph2d_b
+ ph1x ph1x_b ph1dx ph1dx_b ph2x ph2x_b ph2dx ph2dx_b
+ ph1y ph1y_b ph1dy ph1dy_b ph2y ph2y_b ph2dy ph2dy_b latch leg leg_b vdd_clk vss clkgen
XRES inp inn vrefp vrefn vcm vcmi rp rn ion_ota iop_ota
+ ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph1x ph1dx ph1dx_b ph2x ph2dx ph2dx_b
+ ph1y ph1dy ph1dy_b ph2y ph2dy ph2dy_b leg leg_b dp dp_b dn dn_b int_rst trim0 trim1 trim2 trim3 vdd_ota vdd_sw vss resonator
XSUM inp inn rp rn sp sn vcm ph1d ph1d_b ph1x ph1x_b ph1dx ph1dx_b ph1y ph1y_b ph1dy ph1dy_b
+ ph2 ph2_b vdd_sum vss summer
XQ sp sn latch ph2d ion_q dp dp_b dn dn_b dout vdd_q vss quantizer
.ends munsdm_core

.subckt munsdm_analog inp inn vrefp vrefn vcm clk trim0 trim1 trim2 trim3 bias_en int_rst bias_ok dout vdd vss
XBIAS bias_en ion_ota iop_ota ion_q vcmi bias_ok vdd vss bias
XCORE inp inn vrefp vrefn vcm clk trim0 trim1 trim2 trim3 bias_en int_rst dout
+ ion_ota iop_ota ion_q vcmi vdd vdd vdd vdd vdd vss munsdm_core
.ends munsdm_analog
