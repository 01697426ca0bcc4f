// Self-checking bench of the sequencer (rtl/munsdm_seq.sv) around the modulator's model
// (rtl/munsdm_model.sv, ideal loop when no +params is given). Icarus: iverilog -g2012.
//
// What the sequencer must do (architecture, block 6, and Timing; Wake in Budgets):
//  - bias_en follows en with no clock edge, both ways;
//  - en low clears every flop at once, with no clock edge: valid low, int_rst high;
//  - en's rise is seen through two flops, and bias_ok through two flops; the count runs while
//    both are seen high, restarts from zero while either is not, and stops at 8: valid rises at
//    the 8th clock edge after both are seen, int_rst falls with it, and both change only at a
//    clock edge (or at en's fall);
//  - with bias_ok up within two clocks, valid is up within 12 clocks of en.
// A reference count, kept by the bench from the sampled inputs and those rules alone, is
// compared with valid and int_rst after every clock edge. Sequences: a normal wake; en dropped
// mid-wake; en low for less than a clock (in each clock phase); the clock stopped high and low
// with en high, and en falling and rising with the clock stopped; bias_ok falling while running
// (over clock edges, and a glitch between edges that no flop samples); then, after valid, the
// model's dout carrying DC inputs of both signs.
// Prints 'failures = N' and 'checks = M'. Ends with $fatal (non-zero exit) if the run loses its
// way (a wait that never ends, by count of clocks); Icarus errors end it non-zero as well.
`timescale 1ns/1fs
module logic_bench;
    localparam real T = 390.625;            // 2.56 MHz
    localparam int  SETTLE = 8;             // count of clocks with both inputs seen, to valid
    localparam int  WAKE_MAX = 12;          // clocks from en to valid, bias_ok up within 2 clocks
    localparam int  MAX_EDGES = 40000;      // the whole run's limit, in clock edges
    localparam real DC_TOL = 0.02;          // |mean(dout) - x| over DC_N clocks, ideal loop
    localparam int  DC_SKIP = 32;
    localparam int  DC_N = 512;

    int checks = 0, failures = 0;

    // ---- clock: toggles on a fixed half-period grid while clk_run is set --------------------
    logic clk = 1'b0;
    bit   clk_run = 1'b0;
    always begin
        #(T / 2);
        if (clk_run) clk = ~clk;
    end

    // ---- the sequencer and the model -----------------------------------------------------
    logic en;                                // x until the sequence starts
    logic ok_dip = 1'b0;                     // bench-made dip of the reference's bias_ok
    real  x = 0.0;
    logic [3:0] trim = 4'd8;                 // mid-range code
    logic bias_en, int_rst, valid, model_ok, dout;
    wire  bias_ok = model_ok & ~ok_dip;

    munsdm_seq dut (.clk(clk), .en(en), .bias_ok(bias_ok), .bias_en(bias_en),
                    .int_rst(int_rst), .valid(valid));
    munsdm_model model (.clk(clk), .bias_en(bias_en), .int_rst(int_rst), .trim(trim), .x(x),
                        .bias_ok(model_ok), .dout(dout));

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // every flop of the sequencer is zero
    function automatic bit flops_clear();
        return dut.en_s1 === 1'b0 && dut.en_s2 === 1'b0 && dut.ok_s1 === 1'b0 &&
               dut.ok_s2 === 1'b0 && dut.count === '0;
    endfunction

    // ---- reference count from the sampled inputs ------------------------------------------
    // Before edge k: en_seen = en's rise sampled at edge k-2 or earlier (two flops);
    // ok_seen = bias_ok as sampled at edge k-2. The count at edge k runs if both hold.
    int   edges = 0;                         // clock rises since the run began
    int   edges_en = 0;                      // clock rises since en last rose
    real  t_edge = -1.0e9;                   // time of the last clock rise
    bit   ok_q1 = 0, ok_q2 = 0;              // bias_ok as sampled one and two edges ago
    int   ref_count = 0;
    always @(posedge clk) begin
        t_edge = $realtime;
        edges++;
        if (edges > MAX_EDGES) $fatal(1, "logic bench: more than %0d clock edges", MAX_EDGES);
        if (en === 1'b1) begin
            edges_en++;
            if (edges_en >= 3 && ok_q2) ref_count = (ref_count < SETTLE) ? ref_count + 1 : SETTLE;
            else ref_count = 0;
            ok_q2 = ok_q1;
            ok_q1 = (bias_ok === 1'b1);
        end
        #1;
        check(valid === (ref_count == SETTLE), $sformatf(
              "valid %b after clock edge %0d of the wake (reference count %0d)",
              valid, edges_en, ref_count));
        check(int_rst === ~valid, $sformatf("int_rst %b with valid %b", int_rst, valid));
        check(bias_en === en, $sformatf("bias_en %b with en %b", bias_en, en));
    end

    real t_en_rise = 0.0;
    always @(en) begin
        if (en === 1'b1) begin
            t_en_rise = $realtime;
            edges_en = 0;
        end else begin
            ref_count = 0;
            ok_q1 = 0;
            ok_q2 = 0;
        end
        #1;   // no clock edge within 1 ns of an en change in this bench
        check(bias_en === en, $sformatf("bias_en %b 1 ns after en went %b", bias_en, en));
        if (en === 1'b0) begin
            check(valid === 1'b0 && int_rst === 1'b1,
                  $sformatf("valid %b int_rst %b 1 ns after en fell", valid, int_rst));
            check(flops_clear(), "a sequencer flop not cleared 1 ns after en fell");
        end
    end

    // valid and int_rst move only at a clock rise, or when en falls
    always @(valid or int_rst) begin
        check($realtime - t_edge < 0.5 || (en === 1'b0 && valid === 1'b0),
              $sformatf("valid/int_rst changed to %b/%b %0.2f ns after the last clock rise",
                        valid, int_rst, $realtime - t_edge));
    end

    // ---- helpers --------------------------------------------------------------------------
    // to a time a fraction f of a period after the next clock rise (clock running)
    task automatic after_rise(input real f);
        @(posedge clk);
        #(f * T);
    endtask

    // waits for valid, at most n clock rises; returns the clock rises waited
    task automatic wait_valid(input int n, output int waited);
        waited = 0;
        while (valid !== 1'b1) begin
            if (waited >= n) $fatal(1, "logic bench: no valid within %0d clocks at %0.1f ns",
                                    n, $realtime);
            @(posedge clk);
            waited++;
            #1;
        end
    endtask

    task automatic stop_clock(input logic level);
        // stops the clock in the half-period in which it is at 'level'
        if (level) @(posedge clk); else @(negedge clk);
        #(T / 8);
        clk_run = 0;
    endtask

    task automatic start_clock();
        clk_run = 1;
    endtask

    // mean of dout (+1 / -1) over DC_N clocks after DC_SKIP, each sampled 1 ns before a rise
    task automatic dc_mean(input real xin, output real mean);
        int sum;
        x = xin;
        repeat (DC_SKIP) @(posedge clk);
        sum = 0;
        repeat (DC_N) begin
            @(negedge clk);
            #(T / 2 - 1.0);
            sum += (dout === 1'b1) ? 1 : ((dout === 1'b0) ? -1 : 0);
            check(dout === 1'b0 || dout === 1'b1, "dout unknown while valid");
        end
        mean = real'(sum) / DC_N;
    endtask

    // ---- sequences ----------------------------------------------------------------------
    int  waited;
    real t0, mean;
    initial begin
        en = 1'b0;                               // x to 0: the asynchronous clear
        start_clock();
        repeat (4) @(posedge clk);
        check(bias_en === 1'b0 && valid === 1'b0 && int_rst === 1'b1,
              "outputs not off with en low at start");

        // 1. normal wake: en rises a third of a period after a clock rise
        after_rise(0.33);
        en = 1;
        wait_valid(30, waited);
        check($realtime - t_en_rise <= WAKE_MAX * T, $sformatf(
              "normal wake: valid %0.1f ns (%0.2f clocks) after en", $realtime - t_en_rise,
              ($realtime - t_en_rise) / T));
        check(waited >= 2 + SETTLE, $sformatf("normal wake: valid after %0d clock rises", waited));
        $display("normal wake: valid %0.2f clocks after en", ($realtime - t_en_rise) / T);
        repeat (5) @(posedge clk);

        // 2. en dropped mid-wake (after 5 clock rises) for 3 clocks, then a full wake again
        after_rise(0.6);
        en = 0;
        repeat (3) @(posedge clk);
        #(0.3 * T);
        en = 1;
        repeat (5) @(posedge clk);
        #(0.4 * T);
        en = 0;
        #(3 * T);
        en = 1;
        wait_valid(30, waited);
        check(waited >= 2 + SETTLE, $sformatf("wake after en dropped mid-wake: valid after %0d rises",
                                              waited));
        repeat (4) @(posedge clk);

        // 3. en low for less than a clock, once in each clock phase, after valid
        after_rise(0.1);                       // clock high
        en = 0;
        #(0.25 * T);
        check(flops_clear(), "flops not cleared by a short en-low pulse (clock high)");
        en = 1;
        wait_valid(40, waited);
        check(waited >= 2 + SETTLE, $sformatf("wake after a short en-low pulse: valid after %0d rises",
                                              waited));
        repeat (3) @(posedge clk);
        after_rise(0.55);                      // clock low
        en = 0;
        #(0.3 * T);
        check(flops_clear(), "flops not cleared by a short en-low pulse (clock low)");
        en = 1;
        wait_valid(40, waited);
        check(waited >= 2 + SETTLE, $sformatf("wake after a short en-low pulse: valid after %0d rises",
                                              waited));
        repeat (3) @(posedge clk);

        // 4. clock stopped: outputs hold with en high, in either phase, mid-wake and after valid
        stop_clock(1'b1);
        #(4 * T);
        check(valid === 1'b1 && int_rst === 1'b0 && bias_en === 1'b1,
              "valid, int_rst or bias_en moved with the clock stopped high");
        start_clock();
        repeat (3) @(posedge clk);
        after_rise(0.6);
        en = 0;
        #(0.2 * T);
        en = 1;                                 // a fresh wake, stopped mid-count below
        repeat (6) @(posedge clk);
        stop_clock(1'b0);
        t0 = $realtime;
        #(5 * T);
        check(valid === 1'b0 && int_rst === 1'b1 && dut.count == ref_count,
              "the count moved with the clock stopped low mid-wake");
        start_clock();
        wait_valid(30, waited);
        repeat (3) @(posedge clk);
        // en falls with the clock stopped high, then rises with it still stopped
        stop_clock(1'b1);
        #(T / 4);
        en = 0;                                 // the monitor checks everything off 1 ns later
        #(2 * T);
        check(bias_en === 1'b0 && valid === 1'b0 && int_rst === 1'b1 && flops_clear(),
              "not off after en fell with the clock stopped high");
        en = 1;
        #(2 * T);
        check(bias_en === 1'b1 && valid === 1'b0 && int_rst === 1'b1,
              "en rose with the clock stopped high: bias_en must follow, valid stay low");
        start_clock();
        wait_valid(40, waited);
        check(waited >= 2 + SETTLE, $sformatf("wake after a stopped-clock en pulse: valid after %0d rises",
                                              waited));
        repeat (3) @(posedge clk);
        // and with the clock stopped low
        stop_clock(1'b0);
        #(T / 4);
        en = 0;
        #(2 * T);
        check(bias_en === 1'b0 && valid === 1'b0 && int_rst === 1'b1 && flops_clear(),
              "not off after en fell with the clock stopped low");
        start_clock();
        repeat (4) @(posedge clk);
        check(valid === 1'b0 && int_rst === 1'b1 && flops_clear(),
              "a flop moved on clock edges with en low");
        after_rise(0.2);
        en = 1;
        wait_valid(40, waited);
        repeat (3) @(posedge clk);

        // 5. bias_ok falling while running. The product: bias_en stays on; bias_ok is sampled
        // at clock rises, so valid falls (int_rst rises) at the second rise after the first one
        // that samples it low, and the count restarts: valid again at the 8th rise after
        // bias_ok is seen high again (two flops). A dip between two rises is not seen.
        after_rise(0.4);
        ok_dip = 1;                              // low over the next two rises
        @(posedge clk);                          // first rise that samples it low
        @(posedge clk);
        #1 check(valid === 1'b1, "valid fell one rise after bias_ok was first sampled low");
        @(posedge clk);
        #1 check(valid === 1'b0 && int_rst === 1'b1 && bias_en === 1'b1,
                 "valid not down (or bias_en off) two rises after bias_ok was sampled low");
        #(0.4 * T);
        ok_dip = 0;
        @(posedge clk);                          // first rise that samples it high again
        waited = 0;
        while (valid !== 1'b1 && waited < 20) begin
            @(posedge clk);
            waited++;
            #1;
        end
        check(waited == 1 + SETTLE, $sformatf(
              "after bias_ok came back, valid %0d rises after the one that sampled it high (expected %0d)",
              waited, 1 + SETTLE));
        repeat (3) @(posedge clk);
        after_rise(0.3);
        ok_dip = 1;                              // a dip that no rise samples
        #(0.4 * T);
        ok_dip = 0;
        repeat (4) @(posedge clk);
        #1 check(valid === 1'b1, "a bias_ok dip between clock rises dropped valid");

        // 6. after valid, dout carries a DC input (ideal loop)
        dc_mean(0.3, mean);
        check(mean > 0.3 - DC_TOL && mean < 0.3 + DC_TOL,
              $sformatf("DC +0.3 FS: mean of dout %0.4f", mean));
        $display("DC +0.3 FS: mean of dout %0.4f", mean);
        dc_mean(-0.45, mean);
        check(mean > -0.45 - DC_TOL && mean < -0.45 + DC_TOL,
              $sformatf("DC -0.45 FS: mean of dout %0.4f", mean));
        $display("DC -0.45 FS: mean of dout %0.4f", mean);
        dc_mean(0.0, mean);
        check(mean > -DC_TOL && mean < DC_TOL, $sformatf("DC 0: mean of dout %0.4f", mean));
        $display("DC 0: mean of dout %0.4f", mean);
        check(valid === 1'b1, "valid lost during the DC runs");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end
endmodule
