* seq_cosim: the benches' sequencer
* rtl/munsdm_seq.sv in Icarus through d_cosim, inside
* benches/seq_bench.sv, which adds a progress line every 13 clocks (compiled by `make rtl` to
* build/rtl/munsdm_seq_bench.vvp). Its outputs reach the analog through kit gates, as in the macro.
* The models stand at the top level. The bridge has one threshold, vdd/2: with a band between
* in_low and in_high, each clock edge passed through X, and Icarus took both 0->X and X->1 as
* rising edges (doc/notes/seq-cosim-double-edges.md).
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/munsdm_seq_bench.vvp"]
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
.subckt seq_cosim clk en bias_ok bias_en int_rst valid vdd vss
ASEQI [clk en bias_ok] [d_clk d_en d_ok] seq_in
ASEQ [d_clk d_en d_ok] [d_bias_en d_int_rst d_valid] null seq_rtl
ASEQO [d_bias_en d_int_rst d_valid] [a_bias_en a_int_rst a_valid] seq_out
* kit gates between the logic and the analog: bias_en drives bias and clkgen enables
XB1 bias_en a_bias_en vdd vss sg13g2_buf_2
XB2 int_rst a_int_rst vdd vss sg13g2_buf_1
XB3 valid a_valid vdd vss sg13g2_buf_1
.ends seq_cosim
