// Sequencer of the transistor benches with a progress line: rtl/munsdm_seq.sv as it is, plus a
// counter of clocks that prints the simulated time every 13 clocks (about 5 us), so that a
// long transient shows how far it has got. Bench code only: the product is munsdm_seq.
`timescale 1ns/1ps
module munsdm_seq_bench (
    input  logic clk,
    input  logic en,
    input  logic bias_ok,
    output logic bias_en,
    output logic int_rst,
    output logic valid
);
    munsdm_seq seq (.clk(clk), .en(en), .bias_ok(bias_ok), .bias_en(bias_en),
                    .int_rst(int_rst), .valid(valid));

    int unsigned clocks = 0;
    always @(posedge clk) begin
        clocks <= clocks + 1;
        if (clocks % 13 == 12)
            $display("progress: %0.1f us simulated", $realtime / 1000.0);
    end
endmodule
