// munsdm_model: real-number model of the munsdm loop, one update per clock.
//
// Loop (architecture, section Loop), all signals in FS units (1.0 = 0.8 V peak differential):
//   v[n]   = x[n] + c rs[n] + d rs[n-1]              summer, on the values that ph1 sampled
//   y[n]   = sign(v[n] + vos)                        quantizer, strobed at clk's fall
//   u[n]   = x[n] - y[n]                             input less the DAC (+openloop: u = x)
//   r[n+1] = -a_k r[n] - b_k r[n-1] + g_k u[n]       resonator, integrated in ph2 (settled)
// with the coefficients from charge conservation at the virtual ground (half circuit, per-side
// capacitances; the OTA holds vg = -r/A0, so the ph1 charge on CI + Cp is CI (vg - r) + Cp vg):
//   D_k    = CI + (CI + Cs + Ch1 + Ch2_k + Cp) / A0
//   r[n+1] = [ (CI + (CI + Cp)/A0) r[n] + Ch1 rs[n] - Ch2_k rs[n-1] + CI u[n] ] / D_k
// i.e. -a_k = (CI + Ch1 + (CI + Cp)/A0) / D_k, b_k = Ch2_k / D_k, g_k = CI / D_k (the input's
// gain error), and eps_k = a_k + b_k + 1 = [ Ch2_k - Ch1 + (Cs + Ch1 + Ch2_k)/A0 ] / D_k.
// r is scaled so that g = 1 when A0 is infinite: r in volts (differential) is k1 FS r, with
// k1 = Cs/CI and FS = 0.8 V.
// Ch1 carries the trim: eps_cap[code] is the capacitors' own eps = (Ch2m - Ch1(code))/CI with
// an ideal OTA (Ch2m the mean of Ch2a and Ch2b), so Ch1(code) = Ch2m - eps_cap[code] CI, and
// the finite-gain shift of eps (about (Cs + Ch1 + Ch2)/(A0 CI), positive) is the model's own.
// Ping-pong (design review S3): Ch2a and Ch2b deliver on alternate clocks, Ch2a on the first
// ph2 after bias_en (the first cycle is a Y cycle: ph1y, ph2x), each with its own b_k.
//
// Settling, per phase, on the step of the differential output in volts (k1 FS times the step
// in FS units): slew at sr (V/s) until the error is sr tau, then one pole of time constant
// tau = 1 / (2 pi GBW beta) for the rest of the phase's settling time tset; the remainder is
// left in the result.
//   ph1 (clk high): the OTA recharges Ch1, one Ch2 and the summer's Cc, Cd from vcm to r[n]
//       (beta1 = CI/(CI + Cp)): they sample rs[n] = r[n] less the ph1 remainder; the charge on
//       CI, and so r[n] itself, is kept.
//   ph2 (clk low): the output moves from r[n] to the charge-conservation target above
//       (beta2 = CI/(CI + Cs + Ch1 + Ch2 + Cp)); r[n+1] is the target less the ph2 remainder.
// r[n+1] is then clipped at +-r_clip, the OTA's linear swing in FS units.
//
// Noise: one Gaussian sample per clock is added to x, of variance noise_v2 x OSR (V^2, then
// in FS units): noise_v2 is the in-band input-referred noise over the 20 kHz band, taken white
// from 0 to fs/2. It is an estimate from ngspice .noise of the phase networks (ngspice's
// devices are silent in transient), not a transient noise simulation. Box-Muller on $random
// with the seed of +seed=N (default 1): the same seed gives the same sequence.
//
// Start-up: bias_ok rises t_ok_s after bias_en rises (if bias_en stays high) and falls with
// it at once. cm_err_mv, the OTA output common-mode error, is cm0_mv at bias_en's rise and is
// multiplied by cm_decay at each rising clk while bias_en is high (switched-capacitor CMFB).
// With bias_en low the loop is off: r, the sampled values and dout are 0. int_rst holds the
// resonator at zero (r and every sampled value 0) while the quantizer still decides.
// dout (1 for y = +1) changes T_DEC_NS after clk falls and is stable at the next rise; it is
// 0 until the first decision after bias_en.
//
// Parameters: +params=FILE, one `name value` a line, # comments, every name below required
// once (an unknown, missing, repeated or garbled entry is a $fatal); without +params the
// built-in defaults of an ideal loop are used, and the model says so once.
//   a0        OTA DC gain (V/V)
//   cs_f      Cs, input and DAC capacitor, per side (F)
//   ci_f      CI, integrating capacitor, per side (F)
//   ch2a_f    Ch2a, b path, half X, per side (F)
//   ch2b_f    Ch2b, b path, half Y, per side (F)
//   cp_f      parasitic capacitance at the virtual ground, per side (F)
//   eps_cap0 .. eps_cap15   the capacitors' own eps per trim code, ideal OTA (1)
//   c, d      the summer's coefficients on r[n] and r[n-1] (1)
//   gbw1_hz, gbw2_hz   OTA unity-gain frequency with the ph1 (hold) / ph2 (integrate) load (Hz)
//   sr1_vps, sr2_vps   slew rate of the differential output in ph1 / ph2 (V/s)
//   tset1_s, tset2_s   settling time in ph1 / ph2 (s)
//   r_clip    linear swing of r (FS units)
//   cm0_mv    output common-mode error at bias_en's rise (mV)
//   cm_decay  factor on the common-mode error per clock (0 to 1)
//   t_ok_s    bias_ok's delay after bias_en (s)
//   vos_fs    comparator offset, at v (FS units)
//   noise_v2  in-band input-referred noise, differential, 0 to 20 kHz (V^2)
// Plusargs read here: +params=FILE, +seed=N, +openloop (the DAC off: u = x, the trim bench's
// open loop, for fitting eps from r).
// x is a `real` input port (Icarus 13, -g2012, accepts it). The time unit is 1 ns with 1 fs
// precision: half of T = 390.625 ns is not a whole number of picoseconds.
`timescale 1ns/1fs
module munsdm_model (
    input  logic       clk,        // 2.56 MHz; ph1 while high, ph2 while low
    input  logic       bias_en,    // analog on, from the sequencer
    input  logic       int_rst,    // resonator held at zero
    input  logic [3:0] trim,       // trim code, 8 mid-range
    input  real        x,          // differential input, FS units, sampled at clk's fall
    output logic       bias_ok,    // the reference's start flag
    output logic       dout,       // y: 1 for +1
    output real        r,          // resonator state, FS units (debug)
    output real        cm_err_mv   // OTA output common-mode error, mV
);
    localparam real FS_V = 0.8;          // full scale, V peak differential
    localparam real OSR = 64.0;
    localparam real T_DEC_NS = 5.0;      // latch decision after clk's fall (gap + regeneration)
    localparam real PI = 3.14159265358979323846;

    // ---- parameters (read at time 0) ----
    real a0, cs, ci, ch2a, ch2b, cp, c_ff, d_ff;
    real eps_cap [0:15];
    real gbw1, gbw2, sr1, sr2, tset1, tset2, r_clip, cm0_mv, cm_decay, t_ok_s, vos, noise_v2;
    integer seed;
    bit openloop;

    // ---- derived at time 0 ----
    real k1, sigma_fs, tau1, ch2m;

    // ---- state ----
    real r_st;          // r[n], the charge on CI (FS units)
    real rs_cur;        // rs[n]: what ph1 sampled on Ch1, one Ch2 and the summer
    real rs_prev;       // rs[n-1]: held by the other Ch2 and Cd
    bit  started;       // a rising clk has come since bias_en rose
    bit  half_x;        // this cycle is an X cycle (ph1x, ph2y)
    bit  y_bit;         // last decision
    real t_en;          // time of bias_en's last rise
    bit  gauss_have;
    real gauss_next;

    // ---- the parameter file ----
    localparam int NSCALAR = 20;
    function automatic string scalar_name(input int j);
        case (j)
            0: return "a0";        1: return "cs_f";      2: return "ci_f";      3: return "ch2a_f";
            4: return "ch2b_f";    5: return "cp_f";      6: return "c";         7: return "d";
            8: return "gbw1_hz";   9: return "gbw2_hz";  10: return "sr1_vps";  11: return "sr2_vps";
           12: return "tset1_s";  13: return "tset2_s";  14: return "r_clip";   15: return "cm0_mv";
           16: return "cm_decay"; 17: return "t_ok_s";   18: return "vos_fs";   19: return "noise_v2";
            default: return "";
        endcase
    endfunction

    // scalar parameter j (in scalar_name's order) set to v
    task automatic set_param(input int j, input real v);
        case (j)
            0:  a0 = v;
            1:  cs = v;
            2:  ci = v;
            3:  ch2a = v;
            4:  ch2b = v;
            5:  cp = v;
            6:  c_ff = v;
            7:  d_ff = v;
            8:  gbw1 = v;
            9:  gbw2 = v;
            10: sr1 = v;
            11: sr2 = v;
            12: tset1 = v;
            13: tset2 = v;
            14: r_clip = v;
            15: cm0_mv = v;
            16: cm_decay = v;
            17: t_ok_s = v;
            18: vos = v;
            19: noise_v2 = v;
            default: $fatal(1, "munsdm_model: no scalar parameter %0d", j);
        endcase
    endtask

    // The ideal loop: finite gain 1e6, settling within picoseconds, no clip, no offset, no
    // noise; eps_cap 8e-4 at code 8 in steps of 2.5e-4 (-1.2e-3 .. 2.55e-3). The gain of 1e6
    // adds 2.3e-6 to eps (code 8: 8.02e-4).
    task automatic set_defaults();
        a0 = 1e6;
        cs = 2.0e-12;
        ci = 8.3e-12;
        ch2a = 8.3e-12;
        ch2b = 8.3e-12;
        cp = 0.0;
        for (int k = 0; k < 16; k++) eps_cap[k] = 8e-4 + (k - 8) * 2.5e-4;
        c_ff = 2.0;
        d_ff = -1.0;
        gbw1 = 1e12;
        gbw2 = 1e12;
        sr1 = 1e15;
        sr2 = 1e15;
        tset1 = 170e-9;
        tset2 = 170e-9;
        r_clip = 1e6;
        cm0_mv = 0.0;
        cm_decay = 0.0;
        t_ok_s = 0.5e-6;
        vos = 0.0;
        noise_v2 = 0.0;
    endtask

    task automatic read_params(input string path);
        integer fd, cnt, k, hash;
        string line, nm, rest, body;
        real v;
        bit seen_s [0:NSCALAR-1];
        bit seen_e [0:15];
        int lineno;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "munsdm_model: cannot open the parameter file '%s'", path);
        for (k = 0; k < 16; k++) seen_e[k] = 0;
        for (k = 0; k < NSCALAR; k++) seen_s[k] = 0;
        lineno = 0;
        while ($fgets(line, fd) != 0) begin
            lineno++;
            body = line;
            hash = -1;
            for (k = 0; k < line.len(); k++)
                if (hash < 0 && line[k] == "#") hash = k;
            if (hash == 0) body = "";
            else if (hash > 0) body = line.substr(0, hash - 1);
            nm = "";
            rest = "";
            cnt = $sscanf(body, "%s %f %s", nm, v, rest);
            if (cnt <= 0 || nm == "") continue;     // blank or comment line
            if (cnt != 2)
                $fatal(1, "munsdm_model: %s line %0d: want `name value`, got '%s'", path, lineno, body);
            if (v != v || v > 1e300 || v < -1e300)
                $fatal(1, "munsdm_model: %s line %0d: '%s' is not a finite number", path, lineno, nm);
            if (nm.len() > 7 && nm.substr(0, 6) == "eps_cap") begin
                k = -1;
                for (int j = 0; j < 16; j++)
                    if (nm == $sformatf("eps_cap%0d", j)) k = j;
                if (k < 0) $fatal(1, "munsdm_model: unknown parameter '%s'", nm);
                if (seen_e[k]) $fatal(1, "munsdm_model: parameter '%s' given twice", nm);
                seen_e[k] = 1;
                eps_cap[k] = v;
            end else begin
                k = -1;
                for (int j = 0; j < NSCALAR; j++)
                    if (nm == scalar_name(j)) k = j;
                if (k < 0) $fatal(1, "munsdm_model: unknown parameter '%s'", nm);
                if (seen_s[k]) $fatal(1, "munsdm_model: parameter '%s' given twice", nm);
                seen_s[k] = 1;
                set_param(k, v);
            end
        end
        $fclose(fd);
        for (k = 0; k < NSCALAR; k++)
            if (!seen_s[k])
                $fatal(1, "munsdm_model: parameter '%s' missing from %s", scalar_name(k), path);
        for (k = 0; k < 16; k++)
            if (!seen_e[k]) $fatal(1, "munsdm_model: parameter 'eps_cap%0d' missing from %s", k, path);
    endtask

    task automatic check_params();
        if (!(a0 > 0)) $fatal(1, "munsdm_model: a0 must be positive");
        if (!(cs > 0 && ci > 0 && ch2a > 0 && ch2b > 0)) $fatal(1, "munsdm_model: capacitors must be positive");
        if (!(cp >= 0)) $fatal(1, "munsdm_model: cp_f must not be negative");
        if (!(gbw1 > 0 && gbw2 > 0 && sr1 > 0 && sr2 > 0 && tset1 > 0 && tset2 > 0))
            $fatal(1, "munsdm_model: GBW, slew rates and settling times must be positive");
        if (!(r_clip > 0)) $fatal(1, "munsdm_model: r_clip must be positive");
        if (!(cm_decay >= 0 && cm_decay <= 1)) $fatal(1, "munsdm_model: cm_decay must lie in 0..1");
        if (!(t_ok_s >= 0)) $fatal(1, "munsdm_model: t_ok_s must not be negative");
        if (!(noise_v2 >= 0)) $fatal(1, "munsdm_model: noise_v2 must not be negative");
    endtask

    // ---- settling: the part of a step (V) left after slew at sr then one pole tau, in tset ----
    function automatic real remainder(input real step_v, input real sr, input real tau, input real tset);
        real s, t_slew;
        s = (step_v < 0) ? -step_v : step_v;
        if (s <= sr * tau)
            return s * $exp(-tset / tau);              // linear from the start
        t_slew = (s - sr * tau) / sr;                  // slews until the error is sr tau
        if (t_slew >= tset)
            return s - sr * tset;                      // still slewing at the phase's end
        return sr * tau * $exp(-(tset - t_slew) / tau);
    endfunction

    // the settled value: target less the remainder of a step from `from` (FS units)
    function automatic real settle(input real from, input real target, input real sr, input real tau, input real tset);
        real step, rem;
        step = target - from;
        rem = remainder(k1 * FS_V * step, sr, tau, tset) / (k1 * FS_V);
        return (step >= 0) ? target - rem : target + rem;
    endfunction

    // ---- Gaussian samples: Box-Muller on $random(seed) ----
    function automatic real uniform01();
        integer w;
        w = $random(seed);
        return ($unsigned(w) / 2.0 + 0.5) / 2147483648.0;   // in (0, 1), never 0
    endfunction

    function automatic real gauss();
        real u1, u2, m;
        if (gauss_have) begin
            gauss_have = 0;
            return gauss_next;
        end
        u1 = uniform01();
        u2 = uniform01();
        m = $sqrt(-2.0 * $ln(u1));
        gauss_next = m * $sin(2.0 * PI * u2);
        gauss_have = 1;
        return m * $cos(2.0 * PI * u2);
    endfunction

    function automatic real clip(input real v);
        if (v > r_clip) return r_clip;
        if (v < -r_clip) return -r_clip;
        return v;
    endfunction

    task automatic zero_state();
        r_st = 0.0;
        rs_cur = 0.0;
        rs_prev = 0.0;
        r = 0.0;
    endtask

    // the loop off, as at time 0 and while bias_en is low: bias_ok low, every state zero, no
    // decision yet (dout 0, the next clock the first, a Y cycle)
    task automatic loop_off();
        bias_ok = 0;
        zero_state();
        started = 0;
        half_x = 0;
        y_bit = 0;
        dout = 0;
    endtask

    // ---- time 0: parameters, plusargs ----
    // `ready` rises 1 ps after time 0, once the parameters are in: every block below waits for
    // it, so that a bias_en or clk edge at time 0 is not handled with unread parameters.
    string params_path;
    bit ready = 0;
    initial begin
        set_defaults();
        if ($value$plusargs("params=%s", params_path)) begin
            read_params(params_path);
            $display("munsdm_model: parameters from %s", params_path);
        end else begin
            $display("munsdm_model: no +params: built-in ideal loop (A0 1e6, settled, no clip, no offset, no noise; eps_cap 8e-4 at code 8, 2.5e-4 a code)");
        end
        check_params();
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        openloop = $test$plusargs("openloop");
        k1 = cs / ci;
        ch2m = 0.5 * (ch2a + ch2b);
        tau1 = 1.0 / (2.0 * PI * gbw1 * (ci / (ci + cp)));
        sigma_fs = $sqrt(noise_v2 * OSR) / FS_V;
        if (noise_v2 > 0)
            $display("munsdm_model: input noise %.3e FS rms per clock from noise_v2 = %.3e V^2, an estimate from ngspice .noise, not a transient noise simulation", sigma_fs, noise_v2);
        if (openloop)
            $display("munsdm_model: open loop (+openloop): no DAC, u = x");
        gauss_have = 0;
        loop_off();
        cm_err_mv = cm0_mv;
        t_en = 0.0;
        #0.001 ready = 1;
    end

    // ---- bias_en: bias_ok t_ok_s after its rise, low at once with its fall; off, every state
    // to zero without a clock ----
    always @(bias_en or ready) begin
        if (ready) begin
            if (bias_en !== 1'b1) begin
                loop_off();
            end else begin
                t_en = $realtime;
                fork
                    begin
                        #(t_ok_s * 1e9);
                        if (bias_en === 1'b1 && $realtime - t_en >= t_ok_s * 1e9 - 1e-6) bias_ok = 1;
                    end
                join_none
            end
            cm_err_mv = cm0_mv;
        end
    end

    // ---- ph1 (clk's rise): the OTA holds r[n]; Ch1, one Ch2 and the summer sample it ----
    always @(posedge clk) begin
        if (ready && bias_en === 1'b1) begin
            if (started) begin
                half_x = !half_x;
                cm_err_mv = cm_err_mv * cm_decay;
            end
            started = 1;
            if (int_rst !== 1'b0) begin
                zero_state();
            end else begin
                rs_prev = rs_cur;
                rs_cur = settle(0.0, r_st, sr1, tau1, tset1);
            end
        end
    end

    // ---- clk's fall: the decision, then ph2 integrates to r[n+1] ----
    always @(negedge clk) begin : ph2
        real xn, v, u, ch1, ch2k, dk, target, tau2;
        if (ready && bias_en === 1'b1 && started) begin
            if ($isunknown(trim)) $fatal(1, "munsdm_model: trim is unknown (%b) at a decision", trim);
            xn = x + ((sigma_fs > 0) ? sigma_fs * gauss() : 0.0);
            v = xn + c_ff * rs_cur + d_ff * rs_prev;
            y_bit = (v + vos >= 0.0);
            if (int_rst !== 1'b0) begin
                zero_state();
            end else begin
                u = openloop ? xn : xn - (y_bit ? 1.0 : -1.0);
                ch1 = ch2m - eps_cap[trim] * ci;
                ch2k = half_x ? ch2b : ch2a;
                dk = ci + (ci + cs + ch1 + ch2k + cp) / a0;
                target = ((ci + (ci + cp) / a0) * r_st + ch1 * rs_cur - ch2k * rs_prev + ci * u) / dk;
                tau2 = 1.0 / (2.0 * PI * gbw2 * ci / (ci + cs + ch1 + ch2k + cp));
                r_st = clip(settle(r_st, target, sr2, tau2, tset2));
                r = r_st;
            end
        end
    end

    // dout follows the decision T_DEC_NS after clk's fall
    always @(negedge clk) begin
        #(T_DEC_NS);
        dout = (ready && bias_en === 1'b1 && started) ? y_bit : 1'b0;
    end
endmodule
