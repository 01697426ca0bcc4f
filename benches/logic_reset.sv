// Reset test of the sequencer (rtl/munsdm_seq.sv) in Icarus: iverilog -g2012.
//
// From power-up every flop, the clock, en and bias_ok are unknown (x). en then goes low with no
// clock edge (the asynchronous clear), the clock starts with en low, and en rises with the
// reference's bias_ok up a clock later. Counted as unknown (x or z), each bit once per look:
//  - the outputs bias_en, int_rst and valid: 1 ns after en falls, at every clock rise and fall
//    with en low (4 clocks), and at every clock rise and fall over the first 14 clocks with en
//    high (valid rises within them; whether it does is the logic bench's check);
//  - the sequencer's flops (en_s1, en_s2, ok_s1, ok_s2, count) 1 ns after en falls: a flop that
//    the clear misses stays x there even where the outputs mask it.
// Prints one line for each unknown found and 'reset_unknown = N'.
`timescale 1ns/1fs
module logic_reset;
    localparam real T = 390.625;

    logic clk, en, bias_ok;                  // x from power-up
    logic bias_en, int_rst, valid;

    munsdm_seq dut (.clk(clk), .en(en), .bias_ok(bias_ok), .bias_en(bias_en),
                    .int_rst(int_rst), .valid(valid));

    int unknown = 0;

    task automatic look(input logic [7:0] bits, input int n, input string what, input string when);
        for (int i = 0; i < n; i++)
            if ($isunknown(bits[i])) begin
                unknown++;
                $display("unknown: %s bit %0d %s (%0.1f ns)", what, i, when, $realtime);
            end
    endtask

    task automatic look_outputs(input string when);
        look({5'b0, bias_en, int_rst, valid}, 3, "output {bias_en, int_rst, valid}", when);
    endtask

    task automatic look_flops(input string when);
        look({4'b0, dut.en_s1, dut.en_s2, dut.ok_s1, dut.ok_s2}, 4,
             "flop {en_s1, en_s2, ok_s1, ok_s2}", when);
        look({4'b0, dut.count}, $bits(dut.count), "flop count", when);
    endtask

    task automatic half_clocks(input int n, input string when);
        repeat (n) begin
            #(T / 2 - 1.0) clk = ~clk;
            #1 look_outputs(when);
        end
    endtask

    initial begin
        #100;
        en = 1'b0;                           // the clear, no clock edge
        #1;
        look_outputs("after en fell, no clock");
        look_flops("after en fell, no clock");
        bias_ok = 1'b0;                      // the reference is off while en is low
        clk = 1'b0;
        #(T / 4);
        half_clocks(8, "clock running, en low");
        #(T / 4);
        en = 1'b1;
        #(T / 4);
        half_clocks(2, "first clock, en high");
        bias_ok = 1'b1;                      // the reference is up
        half_clocks(26, "first clocks, en high");
        $display("reset_unknown = %0d", unknown);
        $finish;
    end
endmodule
