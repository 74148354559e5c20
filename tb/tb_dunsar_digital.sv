// tb_dunsar_digital: logic bench of the calibration search and decoder (Icarus, -g2012).
//
// dunsar_digital runs against dunsar_channel_model at the 50 ns clock (high 12.5 ns). Each case sets
// both comparators' untrimmed offsets (0 to beyond the trim's reach, both signs, A and B apart),
// the trim step (0.57 mV, the drawn pair at ss_cold, to 1.6 mV), seeded Gaussian noise (0 to
// 0.4 mV rms a decision), seeded cut conversions (no done), and an event: a reset or a recal in
// the middle of a search, a recal after an offset drift, a reset during normal conversion. After
// cal_done, normal conversions (a near-Nyquist tone and random inputs) check the decoder.
//
// Checks, each failure counted with a line saying what failed:
//  residual   |Vos(final code)| <= step/2 + 1.5 sigma (the noise allowance) for each comparator;
//             a code pinned at 0 or 63 passes only when the offset is beyond the reach there
//             (flagged "pinned", the expected outcome, not a failure). The allowance: a decision
//             errs with a fair chance only when its trial trip point lies within about 1.5 sigma
//             of zero (beyond it a majority of 11 votes errs with p < 1e-4), and a wrong decision
//             leaves the residual at most step/2 plus that distance.
//  search     each decision equals the majority of the votes of the last 3 (last two bits: 5)
//             conversions with done made wholly with the trial code in cal (A 15/25, B 11/19: the
//             last conversion's decision 8 not counted), and is made as soon as they are in
//             (so the conversion in flight at each change is the one discarded)
//  cal_time   reset release (or recal) to cal_done within 8 us
//  edges      cal, cal_done and the trims change only on a rising clk edge (or on reset assertion)
//  cal        cal high and cal_done low throughout the search, cal low and cal_done high after it
//  decoder    code = sum d_k w_k (weights 120 64 32 16 8 8 4 2 1) whenever code_valid, and within
//             0.5 LSB + (residual + 4 sigma) of the held input when both offsets are in reach
//  valid      code_valid exactly for conversions captured with done, made wholly with cal low
//             after cal_done
// Last lines: "failures = N" and "cal_time_us = X" (worst reset release to cal_done).

`timescale 1ns/1ps

module tb_dunsar_digital;
    localparam real T_CLK = 50.0, T_HIGH = 12.5;
    localparam real CAL_LIMIT_US = 8.0;
    localparam int  H = 32;                       // conversion history kept for the scoreboard

    logic       clk = 1'b1, rst_n = 1'b1, recal = 1'b0;
    logic [8:0] d;
    logic       done;
    logic       cal, cal_done, code_valid;
    logic [5:0] trim_a, trim_b;
    logic [7:0] code;

    dunsar_digital dut (.clk, .rst_n, .recal, .d, .done, .cal, .trim_a, .trim_b, .cal_done,
                        .code, .code_valid);
    dunsar_channel_model ch (.clk, .cal, .trim_a, .trim_b, .d, .done);

    always begin
        clk = 1'b1; #(T_HIGH);
        clk = 1'b0; #(T_CLK - T_HIGH);
    end

    // ---- bookkeeping ---------------------------------------------------------------------------
    integer  failures = 0, case_failures = 0, case_id = 0, n_cases = 0, n_pinned = 0;
    integer  n_valid = 0, n_decisions = 0;
    real     cal_time_worst = 0.0, recal_time_worst = 0.0;
    real     worst_excess = 0.0;                  // largest residual beyond step/2, codes 1 to 62, mV
    integer  tb_seed = 20261220;
    real     sigma_mv = 0.0;

    function automatic void fail(input string msg);
        failures++;
        case_failures++;
        if (case_failures <= 8) $display("FAIL case %0d at %0.1f ns: %s", case_id, $realtime, msg);
    endfunction

    function automatic real absr(input real x);
        return x < 0.0 ? -x : x;
    endfunction
    function automatic int ones_a(input logic [8:0] b);
        return b[8] + b[6] + b[4] + b[2] + b[0];
    endfunction
    function automatic int ones_b(input logic [8:0] b, input bit drop_8);
        return b[7] + b[5] + b[3] + (drop_8 ? 0 : b[1]);
    endfunction
    // weight of decision k (1 to 9): 120 64 32 16 8 8 4 2 1
    function automatic int weight(input int k);
        case (k)
            1: return 120;  2: return 64;  3: return 32;  4: return 16;  5: return 8;
            6: return 8;    7: return 4;   8: return 2;   default: return 1;
        endcase
    endfunction
    function automatic int weigh(input logic [8:0] b);
        int s;
        s = 0;
        for (int k = 1; k <= 9; k++) if (b[9 - k]) s += weight(k);
        return s;
    endfunction

    // history of conversions, by the rising edge that ended them
    logic       h_cal [H], h_caldone [H], h_done [H];
    logic [5:0] h_ta [H], h_tb [H];
    logic [8:0] h_d [H];
    realtime    h_ts [H];
    real        h_x [H];
    integer     n_hist = 0;
    logic       caldone_at_sample = 1'b0;

    // reference of the search
    bit         ref_active = 0, ref_complete = 0, ref_after_reset = 0;
    int         ref_bit = 5;
    logic [5:0] ref_ta = 6'b100000, ref_tb = 6'b100000;
    realtime    ref_set_time = 0;
    realtime    t_start = 0;                      // reset release or recal edge of this search
    bit         start_is_reset = 1;
    realtime    last_rst_fall = -1.0, last_rst_rise = 0, last_posedge = -1.0;
    bit         rst_fell = 0;
    logic       prev_cal = 1'b1, prev_caldone = 1'b0;
    logic [5:0] prev_ta = 6'b100000, prev_tb = 6'b100000;

    // per-case results
    int         fin_a, fin_b;
    real        res_a, res_b;
    bit         pin_a, pin_b, quant_on = 0;
    real        quant_tol = 0.5;
    real        case_cal_time;

    always @(negedge rst_n) begin last_rst_fall = $realtime; rst_fell = 1; end
    always @(posedge rst_n) last_rst_rise = $realtime;

    // cal, cal_done and the trims change only on a rising edge (or as reset is asserted)
    always @(cal or cal_done or trim_a or trim_b)
        if ($realtime > 0 && rst_n !== 1'b0 && !(clk === 1'b1 && $realtime == last_posedge))
            fail($sformatf("cal/cal_done/trims changed away from a rising clk edge (cal %b trims %0d %0d)",
                           cal, trim_a, trim_b));

    // ---- residual of one comparator after the search --------------------------------------------
    task automatic residual(input string name, input int code_f, input real vos, input real step,
                            output real res, output bit pinned);
        real lim;
        res = vos + step * (real'(code_f) - 31.5);
        lim = step / 2.0 + 1.5 * sigma_mv + 1e-9;
        pinned = 0;
        if (code_f > 0 && code_f < 63 && absr(res) - step / 2.0 > worst_excess) worst_excess = absr(res) - step / 2.0;
        if (code_f == 0 && res > lim) pinned = 1;            // beyond reach: trip point still above
        else if (code_f == 63 && res < -lim) pinned = 1;     // beyond reach: still below
        else if (res > lim || res < -lim)
            fail($sformatf("residual %s: code %0d leaves %0.3f mV, limit %0.3f mV (offset %0.3f mV, step %0.3f mV)",
                           name, code_f, res, lim, vos, step));
    endtask

    // ---- scoreboard at each rising edge ---------------------------------------------------------
    task automatic restart(input bit by_reset);
        ref_active = 1;
        ref_complete = 0;
        ref_bit = 5;
        ref_ta = 6'b100000;
        ref_tb = 6'b100000;
        ref_after_reset = by_reset;
        ref_set_time = by_reset ? last_rst_fall : last_posedge;
        quant_on = 0;
        start_is_reset = by_reset;
        if (!by_reset) t_start = last_posedge;
    endtask

    task automatic decision;
        int n, got, va, vb, i, j;
        bit bad, keep_a, keep_b;
        logic [5:0] ea, eb, tbit, nbit;
        n = (ref_bit <= 1) ? 5 : 3;
        got = 0; va = 0; vb = 0; bad = 0;
        // the last n conversions with done that ended at or before the previous rising edge
        for (i = n_hist - 2; i >= 0 && i > n_hist - H && got < n && !bad; i--) begin
            j = i % H;
            if (h_done[j]) begin
                if (!(h_cal[j] && h_ta[j] == ref_ta && h_tb[j] == ref_tb && h_ts[j] > ref_set_time)) begin
                    bad = 1;
                end else begin
                    va += ones_a(h_d[j]);
                    vb += ones_b(h_d[j], got == 0);   // the most recent conversion's decision 8 is dropped
                    got++;
                end
            end
        end
        n_decisions++;
        if (bad || got < n) begin
            fail($sformatf("bit %0d decided after %0d conversions made with its trial code (needs %0d): a conversion in flight or made with another code was counted",
                           ref_bit, got, n));
            ref_ta = trim_a;                      // follow the design from here
            ref_tb = trim_b;
        end else begin
            keep_a = 2 * va > 5 * n;
            keep_b = 2 * vb > 4 * n - 1;
            tbit = 6'(1) << ref_bit;
            nbit = (ref_bit > 0) ? (6'(1) << (ref_bit - 1)) : 6'd0;
            ea = (ref_ta & ~tbit) | (keep_a ? tbit : 6'd0) | nbit;
            eb = (ref_tb & ~tbit) | (keep_b ? tbit : 6'd0) | nbit;
            if (trim_a !== ea || trim_b !== eb)
                fail($sformatf("bit %0d: trims %b %b, expected %b %b (A %0d of %0d votes, B %0d of %0d)",
                               ref_bit, trim_a, trim_b, ea, eb, va, 5 * n, vb, 4 * n - 1));
            ref_ta = ea;
            ref_tb = eb;
        end
        ref_set_time = last_posedge;
        ref_after_reset = 0;
        if (ref_bit == 0) begin
            ref_active = 0;
            ref_complete = 1;
            case_cal_time = (last_posedge - t_start) / 1000.0;
            if (start_is_reset) begin
                if (case_cal_time > cal_time_worst) cal_time_worst = case_cal_time;
            end else if (case_cal_time > recal_time_worst) recal_time_worst = case_cal_time;
            if (case_cal_time > CAL_LIMIT_US)
                fail($sformatf("cal_done %0.3f us after %s, limit %0.1f us", case_cal_time,
                               start_is_reset ? "reset release" : "recal", CAL_LIMIT_US));
            fin_a = trim_a;
            fin_b = trim_b;
            residual("A", fin_a, ch.vos_a, ch.step_a, res_a, pin_a);
            residual("B", fin_b, ch.vos_b, ch.step_b, res_b, pin_b);
            quant_on = !pin_a && !pin_b;
            // quantization, the larger residual and the noise's 4 sigma
            quant_tol = 0.5 + (absr(res_a) > absr(res_b) ? absr(res_a) : absr(res_b)) / ch.lsb_mv
                            + 4.0 * sigma_mv / ch.lsb_mv;
        end else
            ref_bit--;
    endtask

    // due: the decision must come at the first edge after its conversions are in
    task automatic due_check;
        int n, got, i, j;
        bit other;
        n = (ref_bit <= 1) ? 5 : 3;
        got = 0;
        other = 0;
        for (i = n_hist - 2; i >= 0 && i > n_hist - H && got < n && !other; i--) begin
            j = i % H;
            if (h_done[j]) begin
                if (h_cal[j] && h_ta[j] == ref_ta && h_tb[j] == ref_tb && h_ts[j] > ref_set_time) got++;
                else other = 1;
            end
        end
        if (got >= n) fail($sformatf("bit %0d not decided after %0d conversions with done", ref_bit, n));
    endtask

    always @(negedge clk) caldone_at_sample = cal_done;

    always @(posedge clk) begin : edge_check
        int j;
        bit recal_now, changed;
        last_posedge = $realtime;
        recal_now = recal;
        #0.1;
        // the conversion that this edge ended
        j = n_hist % H;
        h_cal[j] = ch.r_cal; h_ta[j] = ch.r_trim_a; h_tb[j] = ch.r_trim_b; h_d[j] = ch.r_d;
        h_done[j] = ch.r_done; h_ts[j] = ch.r_time; h_x[j] = ch.r_x; h_caldone[j] = caldone_at_sample;
        n_hist++;
        changed = (cal !== prev_cal) || (trim_a !== prev_ta) || (trim_b !== prev_tb) || (cal_done !== prev_caldone);
        if (rst_n === 1'b0 || rst_fell) begin
            rst_fell = 0;
            restart(1);
        end else if (recal_now) begin
            restart(0);
        end else if (changed) begin
            if (ref_active) decision();
            else fail("trims or cal changed after cal_done without a recal or reset");
        end else if (ref_active && !ref_after_reset) begin
            due_check();
        end
        // the outputs against the reference
        if (trim_a !== ref_ta || trim_b !== ref_tb) begin
            fail($sformatf("trims %b %b, expected %b %b", trim_a, trim_b, ref_ta, ref_tb));
            ref_ta = trim_a;
            ref_tb = trim_b;
        end
        if (cal !== !ref_complete || cal_done !== ref_complete)
            fail($sformatf("cal %b cal_done %b, expected %b %b (%s)", cal, cal_done, !ref_complete,
                           ref_complete, ref_complete ? "search over" : "search running"));
        prev_cal = cal; prev_caldone = cal_done; prev_ta = trim_a; prev_tb = trim_b;
    end

    // ---- decoder and code_valid at each falling edge --------------------------------------------
    always @(negedge clk) begin : decoder_check
        int j;
        bit exp_valid;
        real err;
        #0.1;
        if (n_hist > 0) begin
            j = (n_hist - 1) % H;                 // the conversion ended at the last rising edge
            exp_valid = h_done[j] && !h_cal[j] && h_caldone[j] && rst_n === 1'b1 && last_rst_fall < h_ts[j];
            if (code_valid !== exp_valid)
                fail($sformatf("code_valid %b, expected %b (done %b, cal %b, cal_done %b at sampling)",
                               code_valid, exp_valid, h_done[j], h_cal[j], h_caldone[j]));
            if (code_valid === 1'b1) begin
                n_valid++;
                if (code !== weigh(h_d[j]))
                    fail($sformatf("code %0d for decisions %b, weight sum %0d", code, h_d[j], weigh(h_d[j])));
                err = real'(code) - (h_x[j] + 127.5);
                if (quant_on && (err > quant_tol || err < -quant_tol))
                    fail($sformatf("code %0d for held input %0.3f LSB (ideal %0.3f): %0.3f LSB off, limit %0.3f",
                                   code, h_x[j], h_x[j] + 127.5, err, quant_tol));
            end
        end
    end

    // ---- stimulus ---------------------------------------------------------------------------------
    function automatic real urand(input real lo, input real hi);
        return lo + (hi - lo) * real'($dist_uniform(tb_seed, 0, 1000000)) / 1000000.0;
    endfunction

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    task automatic pulse_recal;
        @(posedge clk); #2.0 recal = 1'b1;        // launched on a rising edge, as a register would
        @(posedge clk); #2.0 recal = 1'b0;
    endtask

    // reset asserted at a random time in the period, held hold_min..hold_max periods, released at a
    // random time (asynchronous to clk)
    task automatic reset_pulse(input real hold_min, input real hold_max);
        #(urand(0.0, T_CLK));
        rst_n = 1'b0;
        #(urand(hold_min, hold_max) * T_CLK);
        rst_n = 1'b1;
        t_start = $realtime;
    endtask

    task automatic wait_cal_done(input real timeout_us);
        realtime t0;
        t0 = $realtime;
        while (!(ref_complete && cal_done === 1'b1) && ($realtime - t0) < timeout_us * 1000.0) @(posedge clk);
        if (!(ref_complete && cal_done === 1'b1))
            fail($sformatf("cal_done not reached within %0.1f us", timeout_us));
        @(posedge clk);
    endtask

    // events: 0 none, 1 reset in the search, 2 recal in the search, 3 recal after a drift,
    // 4 reset during normal conversion
    task automatic run_case(input real va, input real vb, input real sa, input real sb, input int sig_uv,
                            input int cut, input int ev, input string what);
        int k;
        string verdict;
        case_id++;
        n_cases++;
        case_failures = 0;
        ch.vos_a = va; ch.vos_b = vb; ch.step_a = sa; ch.step_b = sb;
        ch.sigma_uv = sig_uv; ch.cut_permille = cut; ch.seed = 1000 + 7 * case_id;
        sigma_mv = sig_uv / 1000.0;
        reset_pulse(1.0, 3.0);
        if (ev == 1) begin
            k = $dist_uniform(tb_seed, 3, 25);
            cycles(k);
            reset_pulse(0.2, 2.0);
        end else if (ev == 2) begin
            k = $dist_uniform(tb_seed, 3, 25);
            cycles(k);
            pulse_recal();
        end
        wait_cal_done(20.0);
        cycles(64);
        if (ev == 3) begin
            ch.vos_a = ch.vos_a + urand(-4.0, 4.0);  // drift with temperature (review L1)
            ch.vos_b = ch.vos_b + urand(-4.0, 4.0);
            quant_on = 0;                            // the old trims no longer match until the recal ends
            pulse_recal();
            wait_cal_done(20.0);
            cycles(32);
        end else if (ev == 4) begin
            reset_pulse(0.3, 1.5);
            wait_cal_done(20.0);
            cycles(32);
        end
        if (pin_a || pin_b) n_pinned++;
        verdict = "ok";
        if (case_failures) verdict = $sformatf("MISS (%0d failures)", case_failures);
        $display("case %0d %s: A %8.3f mV B %8.3f mV step %5.3f/%5.3f noise %3d uV cut %3d/1000 ev %0d | codes %2d %2d residual %7.3f %7.3f mV%s%s | cal %0.3f us%s | %s",
                 case_id, what, ch.vos_a, ch.vos_b, sa, sb, sig_uv, cut, ev, fin_a, fin_b, res_a, res_b,
                 pin_a ? " A pinned" : "", pin_b ? " B pinned" : "", case_cal_time,
                 start_is_reset ? "" : " (recal)",
                 verdict);
    endtask

    // trim steps, mV: the drawn pair at ss_cold (0.57) to the specification's limit (1.6)
    function automatic real step_of(input int i);
        case (i)
            0: return 0.57;  1: return 0.8;  2: return 1.04;  3: return 1.2;  default: return 1.6;
        endcase
    endfunction

    initial begin : cases
        real s, r;
        int i;
        #1.0 rst_n = 1'b0;
        // 1. noise-free: offsets as fractions of the reach (31.5 steps), exact rounding boundaries,
        //    the reach's edge and beyond it, at each step
        for (i = 0; i < 5; i++) begin
            s = step_of(i);
            r = 31.5 * s;
            run_case(0.0, 0.0, s, s, 0, 0, 0, "zero");
            run_case(0.31 * s, -0.77 * s, s, s, 0, 0, 0, "within a step");
            run_case(s / 2.0, -s / 2.0, s, s, 0, 0, 0, "half-step boundaries");
            run_case(0.5 * r + s / 2.0, -(0.37 * r), s, s, 0, 0, 0, "mid reach, on a boundary");
            run_case(0.98 * r, -0.98 * r, s, s, 0, 0, 0, "near the reach");
            run_case(r + s / 2.0, -(r + s / 2.0), s, s, 0, 0, 0, "the reach's edge");
            run_case(1.3 * r, -1.6 * r, s, s, 0, 0, 0, "beyond reach");
            run_case(-2.0 * r, 1.1 * r, s, s, 0, 0, 0, "beyond reach, other signs");
        end
        // 2. noise 0.4 mV rms on the rounding boundaries and near zero, at the smallest and largest step
        run_case(0.57 / 2.0, -0.57 / 2.0, 0.57, 0.57, 400, 0, 0, "noise, boundaries");
        run_case(1.6 / 2.0, -1.6 / 2.0, 1.6, 1.6, 400, 0, 0, "noise, boundaries");
        run_case(0.0, 0.0, 0.8, 0.8, 400, 0, 0, "noise, zero");
        run_case(12.3, -7.9, 1.2, 1.3, 400, 0, 0, "noise");
        // 3. cut conversions: 10 % and 30 % without done
        run_case(5.5, -14.2, 1.0, 1.0, 200, 100, 0, "cuts 10 %");
        run_case(-20.1, 3.3, 1.6, 1.5, 400, 300, 0, "cuts 30 %");
        // 4. events
        run_case(8.0, -11.0, 0.8, 0.8, 0, 0, 1, "reset in the search");
        run_case(-6.0, 17.0, 1.2, 1.2, 300, 50, 1, "reset in the search");
        run_case(3.0, -25.0, 1.04, 1.04, 0, 0, 2, "recal in the search");
        run_case(-15.0, 9.5, 1.6, 1.6, 400, 100, 2, "recal in the search");
        run_case(1.2, -2.4, 0.57, 0.57, 250, 0, 3, "recal after drift");
        run_case(14.0, 14.0, 1.6, 1.6, 400, 100, 3, "recal after drift");
        run_case(-9.0, 4.0, 0.8, 0.8, 400, 50, 4, "reset in normal conversion");
        // 5. seeded random cases: step 0.57 to 1.6 mV (A and B within 10 %), offsets to 1.2 times the
        //    reach, noise 0 to 0.4 mV, cuts 0 to 20 %, every event
        for (i = 0; i < 60; i++) begin
            real sa, sb;
            sa = urand(0.57, 1.6);
            sb = sa * urand(0.9, 1.1);
            run_case(urand(-1.2, 1.2) * 31.5 * sa, urand(-1.2, 1.2) * 31.5 * sb, sa, sb,
                     $dist_uniform(tb_seed, 0, 400), $dist_uniform(tb_seed, 0, 200),
                     $dist_uniform(tb_seed, 0, 4), "random");
        end
        $display("summary: %0d cases, %0d with a comparator pinned beyond reach (flagged, the expected outcome)",
                 n_cases, n_pinned);
        $display("summary: %0d decisions and %0d valid codes checked; noise allowance on the residual 1.5 sigma",
                 n_decisions, n_valid);
        $display("summary: worst recal to cal_done %0.3f us; largest residual beyond step/2 %0.3f mV",
                 recal_time_worst, worst_excess);
        $display("failures = %0d", failures);
        $display("cal_time_us = %0.3f", cal_time_worst);
        $finish;
    end

    // watchdog
    initial begin
        #50_000_000;
        $display("FAIL: watchdog at 50 ms");
        $display("failures = %0d", failures + 1);
        $finish;
    end
endmodule
