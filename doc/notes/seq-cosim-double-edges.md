# Sequencer in d_cosim counted two clock edges per clock

Seen: in the wake bench (tt) valid rose 2.0 and 2.2 us after en, 5 to 6 clocks, where the
sequencer counts 2 clocks for en, 2 for bias_ok and VALID_AT = 8.

Cause: the bench's adc_bridge had in_low = 0.35 vdd and in_high = 0.65 vdd; between them its
output is X, so each rising clock edge reached Icarus as 0 -> X -> 1, and Verilog's posedge
fires on both steps. The macro's clock has no such state: the fault was the bench's.

Fix: one threshold, in_low = in_high = vdd/2 (benches/seq_cosim.inc).
