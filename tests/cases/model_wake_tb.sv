// Self-checking bench of munsdm_model's start-up outputs (tests/test_model.py runs it with a
// parameter file of t_ok_s = 1.3 us, cm0_mv = 80, cm_decay = 0.5):
//   bias_ok rises t_ok_s after bias_en, not before, and falls in the same time step as it;
//   a bias_en pulse shorter than t_ok_s raises no bias_ok;
//   cm_err_mv is cm0_mv at bias_en's rise and cm0_mv cm_decay^k after k further clock rises;
//   dout is 0 until the first decision and with bias_en low, and otherwise changes only
//   T_DEC (5 ns) after a clock's fall; r is 0 with bias_en low.
// Prints `checks = N` and `failures = N`; any failure is a $fatal.
`timescale 1ns/1fs
module model_wake_tb;
    localparam real T_NS = 390.625;
    localparam real T_OK_NS = 1300.0;
    logic clk = 0, bias_en = 0, int_rst = 1, bias_ok, dout;
    logic [3:0] trim = 4'd8;
    real x = 0.3, r, cm_err_mv;
    integer checks = 0, failures = 0;
    real t_fall = -1.0, t_en = -1.0;
    integer count_rises = 0;    // clock rises after the first one since bias_en's rise
    bit first_seen = 0;

    munsdm_model dut (.clk(clk), .bias_en(bias_en), .int_rst(int_rst), .trim(trim), .x(x),
                      .bias_ok(bias_ok), .dout(dout), .r(r), .cm_err_mv(cm_err_mv));

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("fail at %.3f ns: %s", $realtime, what);
        end
    endtask

    always #(T_NS / 2) clk = !clk;
    always @(negedge clk) t_fall = $realtime;
    // dout may move only 5 ns after a fall, while clk is low, or to 0 as bias_en falls
    always @(dout) if ($realtime > 0 && !(bias_en === 1'b0 && dout === 1'b0))
        check(clk == 0 && t_fall >= 0 && $realtime - t_fall > 4.999 && $realtime - t_fall < 5.001,
              $sformatf("dout changed %.3f ns after the last fall (clk %b)", $realtime - t_fall, clk));

    initial begin
        #100;
        // a short pulse: no bias_ok
        bias_en = 1; #(T_OK_NS / 2) bias_en = 0;
        #(T_OK_NS);
        check(bias_ok === 1'b0, "bias_ok rose after a pulse shorter than t_ok_s");
        check(dout === 1'b0, "dout not 0 with bias_en low");
        // the wake: bias_en rises at a clock's fall + 20 ns
        @(negedge clk); #20;
        bias_en = 1;
        t_en = $realtime;
        #0.001;
        check(cm_err_mv == 80.0, $sformatf("cm_err_mv %g at bias_en's rise, 80 expected", cm_err_mv));
        check(dout === 1'b0, "dout not 0 before the first decision");
        wait (bias_ok === 1'b1);
        check($realtime - t_en > T_OK_NS - 0.001 && $realtime - t_en < T_OK_NS + 0.001,
              $sformatf("bias_ok rose %.3f ns after bias_en, %.3f expected", $realtime - t_en, T_OK_NS));
        // cm_err_mv: the first rise after bias_en starts the count, each later one halves it
        repeat (3) @(posedge clk);
        #1;
        check(count_rises >= 3, $sformatf("only %0d rises counted after the first", count_rises));
        check(cm_err_mv == 80.0 * (0.5 ** count_rises) , $sformatf("cm_err_mv %g after %0d rises, %g expected",
              cm_err_mv, count_rises, 80.0 * (0.5 ** count_rises)));
        int_rst = 0;
        repeat (6) @(posedge clk);
        check(dout === 1'b1, "dout not 1 for x = +0.3 FS after the reset (first decision +1)");
        // off: bias_ok and dout fall in the same step as bias_en
        #30 bias_en = 0;
        #0.001;
        check(bias_ok === 1'b0, "bias_ok still high after bias_en fell");
        check(dout === 1'b0, "dout not 0 after bias_en fell");
        check(r == 0.0, "r not 0 after bias_en fell");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "model_wake_tb: %0d of %0d checks failed", failures, checks);
        $finish;
    end

    // clock rises seen while bias_en is high, after its rise (the model's first rise sets
    // cm_err_mv's start; each later one multiplies it by cm_decay)
    always @(posedge clk) if (bias_en === 1'b1 && t_en >= 0 && $realtime > t_en) begin
        if (first_seen) count_rises++;
        first_seen = 1;
    end
endmodule
