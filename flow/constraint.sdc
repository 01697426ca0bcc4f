# munsdm_seq timing constraints
# Read by the stock flow at every step, and again after the clock tree by flow/post_cts.tcl;
# times in ns, capacitances in pF as the kit's Liberty.
current_design munsdm_seq

# 2.56 MHz bench clock (the flow's synthesis reads the period from the line 'set clk_period')
set clk_period 390.625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]  ;# bench clock jitter and margin
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# On-chip variation: 5 % on every delay, cells and nets, clock and data, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports: driven by a kit buffer, loaded by the input of a buffer in the receiving cell plus wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]
set_max_fanout 8 [current_design]

# en and bias_ok are asynchronous to clk.
#  en: its fall clears every flop through RESET_B with no clock; its rise is synchronised by two
#  flops (the first has D = 1, the second resolves it), and the other flops' reset release is
#  harmless since their D is 0 until the synchroniser's output is up. en also reaches bias_en
#  with no flop. bias_ok: synchronised by two flops. Neither has a clock relation, so each keeps
#  a bound of 20 ns (about 5 % of the period) on its reach across the block, counted without
#  clock latency, and no hold check. The input delay only names a clock for the paths (each input
#  one); the bound replaces its setup relation, and bias_en gets an output delay for the same end.
set async_inputs [get_ports {en bias_ok}]
set_input_delay -clock clk 0 $async_inputs
# async inputs: bounded reach, no clock relation
set_max_delay 20 -ignore_clock_latency -from $async_inputs
# async inputs: no hold relation to clk
set_false_path -hold -from $async_inputs

# int_rst and valid are decoded from the count after a clock rise: settled within half a period,
# before clk falls and the next phase starts; bias_en follows en and is bounded above.
set_output_delay -clock clk -max [expr {$clk_period / 2.0}] [get_ports {int_rst valid}]
set_output_delay -clock clk -min 0 [get_ports {int_rst valid}]
set_output_delay -clock clk 0 [get_ports bias_en]
