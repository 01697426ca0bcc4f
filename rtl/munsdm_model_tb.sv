// munsdm_model_tb: stimulus and record around munsdm_model
// The model stays free of stimulus, so that the sequencer's logic bench can use it as it is.
//
// The clock runs at 2.56 MHz (T = 390.625 ns), low from time 0, first rise at T/2. bias_en
// rises at 10 ns; int_rst is held from then until the rise of clock +rst (default 2); clock 0
// is the first rise. The input x of clock k is set just after that clock's rise and sampled
// by the model at its fall:
//   tone      x[k] = dc + amp sin(2 pi freq k T)          (+amp=FS +freq=Hz +dc=FS, default 0)
//   file      x[k] = line k of +xfile=FILE, one value a line, skip + n lines at least
// The decision of clock k is read at the rise of clock k + 1 (dout is stable there) and, for
// k = skip .. skip + n - 1, written to +out=FILE as 0 or 1, one a line; +rout=FILE also
// writes the model's r after that clock's ph2 (r[k+1], FS units, %.17g). +trim=CODE (0..15,
// default 8). +n and +out are required. The model reads its own plusargs (+params, +seed,
// +openloop). A missing or garbled input is a $fatal.
`timescale 1ns/1fs
module munsdm_model_tb;
    localparam real T_NS = 390.625;              // 1 / 2.56 MHz
    localparam real PI = 3.14159265358979323846;

    logic clk = 0;
    logic bias_en = 0;
    logic int_rst = 1;
    logic [3:0] trim;
    real x = 0.0;
    logic bias_ok, dout;
    real r, cm_err_mv;

    munsdm_model dut (.clk(clk), .bias_en(bias_en), .int_rst(int_rst), .trim(trim), .x(x),
                      .bias_ok(bias_ok), .dout(dout), .r(r), .cm_err_mv(cm_err_mv));

    integer n, skip, rst, code, fd_out, fd_r, fd_x, got;
    real amp, freq, dc, xv;
    string out_path, r_path, x_path;
    bit use_file, want_r;

    initial begin
        if (!$value$plusargs("n=%d", n) || n <= 0) $fatal(1, "munsdm_model_tb: +n=N (N > 0) is required");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "munsdm_model_tb: +out=FILE is required");
        if (!$value$plusargs("skip=%d", skip)) skip = 0;
        if (!$value$plusargs("rst=%d", rst)) rst = 2;
        if (!$value$plusargs("trim=%d", code)) code = 8;
        if (skip < 0 || rst < 0) $fatal(1, "munsdm_model_tb: +skip and +rst must not be negative");
        if (code < 0 || code > 15) $fatal(1, "munsdm_model_tb: +trim=%0d is not a code 0..15", code);
        trim = code[3:0];
        if (!$value$plusargs("amp=%f", amp)) amp = 0.0;
        if (!$value$plusargs("freq=%f", freq)) freq = 0.0;
        if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
        use_file = $value$plusargs("xfile=%s", x_path);
        if (use_file && (amp != 0.0 || dc != 0.0))
            $fatal(1, "munsdm_model_tb: give the input either as +xfile or as a tone, not both");
        if (use_file) begin
            fd_x = $fopen(x_path, "r");
            if (fd_x == 0) $fatal(1, "munsdm_model_tb: cannot open +xfile=%s", x_path);
        end
        fd_out = $fopen(out_path, "w");
        if (fd_out == 0) $fatal(1, "munsdm_model_tb: cannot write +out=%s", out_path);
        want_r = $value$plusargs("rout=%s", r_path);
        if (want_r) begin
            fd_r = $fopen(r_path, "w");
            if (fd_r == 0) $fatal(1, "munsdm_model_tb: cannot write +rout=%s", r_path);
        end
        #10 bias_en = 1;
    end

    always #(T_NS / 2) clk = !clk;

    // clock k's rise: record clock k - 1's decision, then release int_rst and set x[k]
    integer k = 0;
    always @(posedge clk) begin
        if (k >= skip + 1 && k <= skip + n) begin
            $fdisplay(fd_out, "%0d", dout);
            if (want_r) $fdisplay(fd_r, "%.17g", r);
        end
        if (k == skip + n) begin
            $fclose(fd_out);
            if (want_r) $fclose(fd_r);
            $finish;
        end
        if (k == rst) int_rst <= 0;     // after the edge, as the sequencer's flop
        if (use_file) begin
            got = $fscanf(fd_x, "%f", xv);
            if (got != 1)
                $fatal(1, "munsdm_model_tb: +xfile=%s: no number for clock %0d (%0d needed)", x_path, k, skip + n);
            x = xv;
        end else begin
            x = dc + amp * $sin(2.0 * PI * freq * k * T_NS * 1e-9);
        end
        k = k + 1;
    end
endmodule
