# Synthesis of the sequencer to kit cells, for the power-down bench's gate netlist.
# Run from the project root by `make rtl` (yosys -c flow/seq_synth.tcl; writes build/rtl/).
yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_slang rtl/munsdm_seq.sv
synth -top munsdm_seq -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean
tee -o build/rtl/munsdm_seq_synth.stat stat
write_json build/rtl/munsdm_seq.json
write_verilog -noattr build/rtl/munsdm_seq_synth.v
