// Dunsar calibration logic testbench

`timescale 1ns/1ps

module tb_dunsar_digital;
    localparam real T_CLK = 50.0, T_HIGH = 12.5;
    localparam real CAL_LIMIT_US = 8.0;
    localparam real RESIDUAL_LIMIT_MV = 1.2;
    localparam int  MISS_LIMIT = 8;
    localparam real NOISE_MARGIN = 1.5;           // sigma, on the residual against the nearest code
    localparam real LEAST_P = 1.0e-4;             // a listed miss must be at least this likely
    localparam int  H = 32;

    logic       clk = 1'b1, rst_n = 1'b1, recal = 1'b0;
    logic [8:0] d;
    logic       done;
    logic       cal, biasn, biasp, cal_done, code_valid;
    logic [5:0] trim_a, trim_b;
    logic [7:0] code;

    dunsar_digital dut (.clk, .rst_n, .recal, .d, .done, .cal, .biasn, .biasp, .trim_a, .trim_b,
                        .cal_done, .code, .code_valid);
    dunsar_channel_model ch (.clk, .cal, .biasn, .biasp, .trim_a, .trim_b, .d, .done);

    always begin
        clk = 1'b1; #(T_HIGH);
        clk = 1'b0; #(T_CLK - T_HIGH);
    end

    // bookkeeping
    integer  failures = 0, case_failures = 0, case_id = 0, n_cases = 0, n_pinned = 0;
    integer  n_valid = 0, n_decisions = 0, n_listed = 0, n_over = 0, n_restarts = 0, n_typical = 0;
    real     cal_time_worst = 0.0, cal_time_typical = 0.0, recal_time_worst = 0.0;
    real     stuck_time_worst = 0.0, worst_excess = 0.0;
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
    // votes of a conversion in cal (decisions 1 to 5): A 1 3 5, B 2 4; the last vote of each is
    // dropped on a bit's last conversion
    function automatic int ones_a(input logic [8:0] b, input bit drop_last);
        return b[8] + b[6] + (drop_last ? 0 : b[4]);
    endfunction
    function automatic int ones_b(input logic [8:0] b, input bit drop_last);
        return b[7] + (drop_last ? 0 : b[5]);
    endfunction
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

    // vote statistics of the rule
    function automatic real phi(input real x);
        real z, t, erfc;
        z = absr(x) / 1.4142135623731;
        t = 1.0 / (1.0 + 0.5 * z);
        erfc = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418
               + t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587
               + t * (-0.82215223 + t * 0.17087277)))))))));
        return x >= 0.0 ? 1.0 - erfc / 2.0 : erfc / 2.0;
    endfunction

    function automatic real p_one(input real trip_mv);
        if (sigma_mv <= 0.0) return trip_mv < 0.0 ? 1.0 : 0.0;
        return phi(-trip_mv / sigma_mv);
    endfunction

    function automatic real binomial(input int n, input int k, input real p);
        real r;
        r = 1.0;
        for (int i = 0; i < k; i++) r = r * real'(n - i) / real'(i + 1) * p;
        for (int i = 0; i < n - k; i++) r = r * (1.0 - p);
        return r;
    endfunction

    function automatic real at_least(input int n, input int k, input real p);
        real s;
        s = 0.0;
        for (int i = k; i <= n; i++) s += binomial(n, i, p);
        return s;
    endfunction

    // probability that two counts of n votes together exceed n
    function automatic real pooled_above(input int n, input real p1, input real p2);
        real s;
        s = 0.0;
        for (int i = 0; i <= n; i++) s += binomial(n, i, p1) * at_least(n, n + 1 - i, p2);
        return s;
    endfunction

    // probability that the search and rounding step end at code fin
    function automatic real outcome_p(input bit is_a, input int fin);
        real p, ps, keep, up;
        int c, trial_code, n, k;
        p = 0.0;
        for (c = (fin > 0 ? fin - 1 : 0); c <= fin; c++) begin
            ps = 1.0;
            trial_code = 0;
            for (int b = 5; b >= 0; b--) begin
                n = is_a ? (b > 1 ? 17 : 29) : (b > 1 ? 11 : 19);
                k = (n + 1) / 2;
                keep = at_least(n, k, p_one(ch.trip(is_a, 6'(trial_code | (1 << b)), 1'b1, 1'b0)));
                if (c[b]) begin
                    ps = ps * keep;
                    trial_code = trial_code | (1 << b);
                end else
                    ps = ps * (1.0 - keep);
            end
            n = is_a ? 15 : 10;
            up = (c == 63) ? 0.0 : pooled_above(n, p_one(ch.trip(is_a, 6'(c + 1), 1'b1, 1'b0)),
                                                   p_one(ch.trip(is_a, 6'(c), 1'b0, 1'b1)));
            p += ps * ((c == fin) ? 1.0 - up : up);
        end
        return p;
    endfunction

    // conversions by the rising edge that ended them
    logic       h_cal [H], h_caldone [H], h_done [H], h_bn [H], h_bp [H];
    logic [5:0] h_ta [H], h_tb [H];
    logic [8:0] h_d [H];
    realtime    h_ts [H];
    real        h_x [H];
    integer     n_hist = 0;
    logic       caldone_at_sample = 1'b0;

    // reference of the search: phase 0 the bits (ref_bit), 1 c+1 under biasn, 2 c under biasp
    bit         ref_active = 0, ref_complete = 0, ref_waiting = 0;
    int         ref_sync = 0, ref_bit = 5, ref_phase = 0;
    int         ref_n = 0, ref_va = 0, ref_vb = 0, ref_miss = 0, ref_held_a = 0, ref_held_b = 0;
    int         ref_c_a = 0, ref_c_b = 0, ref_restarts = 0;
    logic [5:0] ref_ta = 6'b100000, ref_tb = 6'b100000;
    logic       ref_bn = 1'b1, ref_bp = 1'b0;
    realtime    ref_set_time = 0;
    realtime    t_start = 0;
    bit         start_is_reset = 1;
    realtime    last_rst_fall = -1.0, last_posedge = -1.0;

    // per case
    int         fin_a, fin_b, near_a, near_b;
    real        res_a, res_b, nres_a, nres_b, prob_a, prob_b;
    bit         pin_a, pin_b, quant_on = 0;
    string      verdict_a, verdict_b;
    real        quant_tol = 0.5;
    real        case_cal_time;
    bit         case_stuck = 0;
    realtime    stuck_end = -1.0;

    always @(negedge rst_n) begin
        last_rst_fall = $realtime;
        ref_reset();
    end

    // cal, cal_done, the bias units and the trims change only on a rising edge or at reset
    always @(cal or cal_done or biasn or biasp or trim_a or trim_b)
        if ($realtime > 0 && rst_n !== 1'b0 && !(clk === 1'b1 && $realtime == last_posedge))
            fail($sformatf("outputs changed away from a rising clk edge (cal %b bias %b%b trims %0d %0d)",
                           cal, biasn, biasp, trim_a, trim_b));

    function automatic void ref_search_start();
        ref_active = 1;
        ref_complete = 0;
        ref_bit = 5;
        ref_phase = 0;
        ref_ta = 6'b100000;
        ref_tb = 6'b100000;
        ref_bn = 1'b1;
        ref_bp = 1'b0;
        ref_n = 0; ref_va = 0; ref_vb = 0; ref_miss = 0;
        quant_on = 0;
    endfunction

    function automatic void ref_reset();
        ref_search_start();
        ref_active = 0;
        ref_waiting = 1;
        ref_sync = 0;
        start_is_reset = 1;
    endfunction

    // residual of one comparator: nearest code within the noise margin, else a listed limit of the
    // rule when the rule gives that code with a probability of at least LEAST_P, else a failure
    task automatic residual(input bit is_a, input int fin, output real res, output int near,
                            output real nres, output real prob, output bit beyond, output string verdict);
        real v, lim;
        res = ch.vos_at(is_a, fin);
        near = 0;
        for (int c = 1; c < 64; c++) if (absr(ch.vos_at(is_a, c)) < absr(ch.vos_at(is_a, near))) near = c;
        nres = ch.vos_at(is_a, near);
        beyond = (near == 0 || near == 63) && absr(nres) > (is_a ? ch.step_a : ch.step_b) / 2.0;
        prob = outcome_p(is_a, fin);
        lim = absr(nres) + NOISE_MARGIN * sigma_mv + 1e-9;
        if (absr(res) > RESIDUAL_LIMIT_MV && !beyond) n_over++;
        if (absr(res) - absr(nres) > worst_excess) worst_excess = absr(res) - absr(nres);
        if (absr(res) <= lim) verdict = "ok";
        else if (prob >= LEAST_P) begin
            verdict = $sformatf("LIMIT p %0.2g", prob);
            n_listed++;
            $display("listed: case %0d %s: code %0d leaves %0.3f mV, nearest code %0d %0.3f mV; the rule gives code %0d with p %0.3g",
                     case_id, is_a ? "A" : "B", fin, res, near, nres, fin, prob);
        end else begin
            verdict = "MISS";
            fail($sformatf("residual %s: code %0d leaves %0.3f mV, nearest code %0d %0.3f mV, margin %0.3f mV; the rule gives it with p %0.3g",
                           is_a ? "A" : "B", fin, res, near, nres, NOISE_MARGIN * sigma_mv, prob));
        end
    endtask

    // a bit or phase decided: the reference's next state
    task automatic ref_decide();
        bit keep_a, keep_b, up_a, up_b;
        logic [5:0] tbit, nbit, code_a, code_b;
        n_decisions++;
        if (ref_phase == 0) begin
            keep_a = 2 * ref_va > ref_n * 3 - 1;
            keep_b = 2 * ref_vb > ref_n * 2 - 1;
            tbit = 6'(1) << ref_bit;
            nbit = (ref_bit > 0) ? (6'(1) << (ref_bit - 1)) : 6'd0;
            code_a = (ref_ta & ~tbit) | (keep_a ? tbit : 6'd0);
            code_b = (ref_tb & ~tbit) | (keep_b ? tbit : 6'd0);
            if (ref_bit > 0) begin
                ref_ta = code_a | nbit;
                ref_tb = code_b | nbit;
                ref_bit--;
            end else begin
                ref_c_a = code_a;
                ref_c_b = code_b;
                ref_ta = (code_a == 63) ? code_a : code_a + 6'd1;
                ref_tb = (code_b == 63) ? code_b : code_b + 6'd1;
                ref_phase = 1;
            end
        end else if (ref_phase == 1) begin
            ref_held_a = ref_va;
            ref_held_b = ref_vb;
            ref_ta = 6'(ref_c_a);
            ref_tb = 6'(ref_c_b);
            ref_bn = 1'b0;
            ref_bp = 1'b1;
            ref_phase = 2;
        end else begin
            up_a = ref_c_a != 63 && ref_held_a + ref_va > 15;
            up_b = ref_c_b != 63 && ref_held_b + ref_vb > 10;
            ref_ta = 6'(ref_c_a + up_a);
            ref_tb = 6'(ref_c_b + up_b);
            ref_bp = 1'b0;
            ref_active = 0;
            ref_complete = 1;
            search_complete();
        end
        ref_set_time = last_posedge;
        ref_n = 0; ref_va = 0; ref_vb = 0; ref_miss = 0;
    endtask

    task automatic search_complete();
        case_cal_time = (last_posedge - t_start) / 1000.0;
        if (case_stuck) begin
            if (case_cal_time > stuck_time_worst) stuck_time_worst = case_cal_time;
            if (last_posedge <= stuck_end)
                fail("cal_done before the channel's conversions resumed");
            if ((last_posedge - stuck_end) / 1000.0 > CAL_LIMIT_US)
                fail($sformatf("cal_done %0.3f us after the conversions resumed, limit %0.1f us",
                               (last_posedge - stuck_end) / 1000.0, CAL_LIMIT_US));
        end else begin
            if (start_is_reset) begin
                if (case_cal_time > cal_time_worst) cal_time_worst = case_cal_time;
            end else if (case_cal_time > recal_time_worst) recal_time_worst = case_cal_time;
            if (case_cal_time > CAL_LIMIT_US)
                fail($sformatf("cal_done %0.3f us after %s, limit %0.1f us", case_cal_time,
                               start_is_reset ? "reset release" : "recal", CAL_LIMIT_US));
        end
        // the design's trims, already updated at this edge
        fin_a = trim_a;
        fin_b = trim_b;
        residual(1, fin_a, res_a, near_a, nres_a, prob_a, pin_a, verdict_a);
        residual(0, fin_b, res_b, near_b, nres_b, prob_b, pin_b, verdict_b);
        quant_on = !pin_a && !pin_b;
        // decoder tolerance: quantization, the larger residual and the noise's 4 sigma
        quant_tol = 0.5 + (absr(res_a) > absr(res_b) ? absr(res_a) : absr(res_b)) / ch.lsb_mv
                        + 4.0 * sigma_mv / ch.lsb_mv;
    endtask

    // the conversion the design takes at this edge (it ended at the one before)
    task automatic ref_take();
        int j, need;
        bit last;
        j = (n_hist - 2) % H;
        if (h_ts[j] <= ref_set_time) return;              // in flight at the last change: discarded
        if (h_cal[j] !== 1'b1 || h_ta[j] !== ref_ta || h_tb[j] !== ref_tb || h_bn[j] !== ref_bn || h_bp[j] !== ref_bp)
            fail($sformatf("a conversion made with cal %b bias %b%b trims %0d %0d, expected trims %0d %0d bias %b%b",
                           h_cal[j], h_bn[j], h_bp[j], h_ta[j], h_tb[j], ref_ta, ref_tb, ref_bn, ref_bp));
        if (!h_done[j]) begin
            ref_miss++;
            if (ref_miss == MISS_LIMIT) begin
                ref_restarts++;
                n_restarts++;
                ref_set_time = last_posedge;
                ref_n = 0; ref_va = 0; ref_vb = 0; ref_miss = 0;
            end
            return;
        end
        ref_miss = 0;
        need = ref_phase != 0 ? 5 : ref_bit > 1 ? 6 : 10;
        ref_n++;
        last = ref_n == need;
        ref_va += ones_a(h_d[j], ref_phase == 0 && last);
        ref_vb += ones_b(h_d[j], ref_phase == 0 && last);
        if (last) ref_decide();
    endtask

    always @(negedge clk) caldone_at_sample = cal_done;

    always @(posedge clk) begin : edge_check
        int j;
        bit recal_now, rst_now;
        last_posedge = $realtime;
        recal_now = recal;
        rst_now = rst_n;
        #0.1;
        j = n_hist % H;
        h_cal[j] = ch.r_cal; h_bn[j] = ch.r_biasn; h_bp[j] = ch.r_biasp;
        h_ta[j] = ch.r_trim_a; h_tb[j] = ch.r_trim_b; h_d[j] = ch.r_d;
        h_done[j] = ch.r_done; h_ts[j] = ch.r_time; h_x[j] = ch.r_x; h_caldone[j] = caldone_at_sample;
        n_hist++;
        if (rst_now !== 1'b1) begin
            ref_reset();
        end else if (ref_waiting) begin
            // two synchroniser edges, then the search starts with a discarded conversion
            ref_sync++;
            if (ref_sync == 2) begin
                ref_waiting = 0;
                ref_active = 1;
                ref_set_time = last_posedge;
            end
        end else if (recal_now) begin
            ref_search_start();
            ref_set_time = last_posedge;
            start_is_reset = 0;
            t_start = last_posedge;
        end else if (ref_active && n_hist >= 2) begin
            ref_take();
        end
        if (trim_a !== ref_ta || trim_b !== ref_tb) begin
            fail($sformatf("trims %0d %0d, expected %0d %0d", trim_a, trim_b, ref_ta, ref_tb));
            ref_ta = trim_a;
            ref_tb = trim_b;
        end
        if (biasn !== ref_bn || biasp !== ref_bp)
            fail($sformatf("biasn %b biasp %b, expected %b %b", biasn, biasp, ref_bn, ref_bp));
        if (cal !== !ref_complete || cal_done !== ref_complete)
            fail($sformatf("cal %b cal_done %b, expected %b %b (%s)", cal, cal_done, !ref_complete,
                           ref_complete, ref_complete ? "search over" : "search running"));
    end

    // decoder and code_valid at each falling edge
    always @(negedge clk) begin : decoder_check
        int j;
        bit exp_valid;
        real err;
        #0.1;
        if (n_hist > 0) begin
            j = (n_hist - 1) % H;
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

    // stimulus
    function automatic real urand(input real lo, input real hi);
        return lo + (hi - lo) * real'($dist_uniform(tb_seed, 0, 1000000)) / 1000000.0;
    endfunction

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    // recal launched on a rising edge, as a register would
    task automatic pulse_recal;
        @(posedge clk); #2.0 recal = 1'b1;
        @(posedge clk); #2.0 recal = 1'b0;
    endtask

    // reset asserted and released at random times in the period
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

    // trim table of the next case: unit mismatch, the 31 to 32 step of A and B in nominal steps (0: from
    // the units), the half-step units' mismatch; and a span in which every conversion is cut
    real next_unit = 0.0, next_carry_a = 0.0, next_carry_b = 0.0, next_bias = 0.0;
    real next_stuck_from = -1.0, next_stuck_to = -1.0;
    int  next_span_cut = 1, next_span_done = 0;

    task automatic set_table(input real unit, input real carry_a, input real carry_b, input real bias);
        next_unit = unit; next_carry_a = carry_a; next_carry_b = carry_b; next_bias = bias;
    endtask

    // events: 0 none, 1 reset in the search, 2 recal in the search, 3 recal after a drift,
    // 4 reset during normal conversion
    task automatic run_case(input real va, input real vb, input real sa, input real sb, input int sig_uv,
                            input int cut, input int ev, input string what);
        int k;
        string verdict, stuck_note;
        case_id++;
        n_cases++;
        case_failures = 0;
        ref_restarts = 0;
        ch.vos_a = va; ch.vos_b = vb; ch.step_a = sa; ch.step_b = sb;
        ch.sigma_uv = sig_uv; ch.cut_permille = cut; ch.seed = 1000 + 7 * case_id;
        ch.set_trim(1, sa, next_unit, next_carry_a, next_bias);
        ch.set_trim(0, sb, next_unit, next_carry_b, next_bias);
        sigma_mv = sig_uv / 1000.0;
        case_stuck = next_stuck_to > 0.0;
        reset_pulse(1.0, 3.0);
        if (case_stuck) begin
            ch.stuck_from = t_start + next_stuck_from * 1000.0;
            ch.stuck_to = t_start + next_stuck_to * 1000.0;
            ch.span_cut = next_span_cut;
            ch.span_done = next_span_done;
            ch.n_span = 0;
            stuck_end = ch.stuck_to;
        end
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
            // drift with temperature; the decoder check waits for the recal
            ch.vos_a = ch.vos_a + urand(-4.0, 4.0);
            ch.vos_b = ch.vos_b + urand(-4.0, 4.0);
            quant_on = 0;
            pulse_recal();
            wait_cal_done(20.0);
            cycles(32);
        end else if (ev == 4) begin
            reset_pulse(0.3, 1.5);
            wait_cal_done(20.0);
            cycles(32);
        end
        if (case_stuck && next_span_done == 0 && ref_restarts == 0)
            fail("no time-out restart while every conversion was cut");
        if (case_stuck && next_span_done > 0 && next_span_cut < MISS_LIMIT && ref_restarts > 0)
            fail($sformatf("%0d time-out restarts with at most %0d conversions cut in a row", ref_restarts, next_span_cut));
        if (pin_a || pin_b) n_pinned++;
        if (!case_stuck && cut == 0 && ev == 0) begin
            cal_time_typical += case_cal_time;
            n_typical++;
        end
        verdict = "ok";
        if (case_failures) verdict = $sformatf("MISS (%0d failures)", case_failures);
        // Icarus returns an empty string from a conditional with $sformatf in one branch
        stuck_note = "";
        if (case_stuck && next_span_done == 0)
            stuck_note = $sformatf(" | all cut from %0.2f to %0.2f us, %0d restarts, cal_done %0.3f us after",
                                   next_stuck_from, next_stuck_to, ref_restarts, case_cal_time - next_stuck_to);
        else if (case_stuck)
            stuck_note = $sformatf(" | %0d cut, %0d done repeated from %0.2f to %0.2f us, %0d restarts, cal_done %0.3f us after",
                                   next_span_cut, next_span_done, next_stuck_from, next_stuck_to, ref_restarts,
                                   case_cal_time - next_stuck_to);
        $display("case %0d %s: A %7.3f B %7.3f mV step %5.3f/%5.3f carry %4.2f/%4.2f noise %3d uV cut %3d/1000 ev %0d | A %2d %7.3f mV (nearest %2d %7.3f, <=1.2 %0s, %0s) B %2d %7.3f mV (nearest %2d %7.3f, <=1.2 %0s, %0s)%0s%0s | cal %0.3f us%0s%0s | %0s",
                 case_id, what, ch.vos_a, ch.vos_b, sa, sb, (ch.vos_at(1, 32) - ch.vos_at(1, 31)) / sa,
                 (ch.vos_at(0, 32) - ch.vos_at(0, 31)) / sb, sig_uv, cut, ev,
                 fin_a, res_a, near_a, nres_a, absr(res_a) <= RESIDUAL_LIMIT_MV ? "yes" : "no", verdict_a,
                 fin_b, res_b, near_b, nres_b, absr(res_b) <= RESIDUAL_LIMIT_MV ? "yes" : "no", verdict_b,
                 pin_a ? " A beyond reach" : "", pin_b ? " B beyond reach" : "", case_cal_time,
                 start_is_reset ? "" : " (recal)", stuck_note, verdict);
        ch.stuck_from = -1.0;
        ch.stuck_to = -1.0;
        set_table(0.0, 0.0, 0.0, 0.0);
        next_stuck_from = -1.0;
        next_stuck_to = -1.0;
        next_span_cut = 1;
        next_span_done = 0;
        case_stuck = 0;
    endtask

    // nominal trim steps, mV: the drawn pair at ss_cold (0.57) to the specification's limit (1.6)
    function automatic real step_of(input int i);
        case (i)
            0: return 0.57;  1: return 0.8;  2: return 1.04;  3: return 1.2;  default: return 1.6;
        endcase
    endfunction

    initial begin : cases
        real s, r, h, carry, mid;
        int i, m;
        #1.0 rst_n = 1'b0;

        // uniform trims, no noise: fractions of the reach, rounding boundaries, beyond reach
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

        // noise 0.4 mV rms on the rounding boundaries and near zero
        run_case(0.57 / 2.0, -0.57 / 2.0, 0.57, 0.57, 400, 0, 0, "noise, boundaries");
        run_case(1.6 / 2.0, -1.6 / 2.0, 1.6, 1.6, 400, 0, 0, "noise, boundaries");
        run_case(0.0, 0.0, 0.8, 0.8, 400, 0, 0, "noise, zero");
        run_case(12.3, -7.9, 1.2, 1.3, 400, 0, 0, "noise");

        // cut conversions at random
        run_case(5.5, -14.2, 1.0, 1.0, 200, 100, 0, "cuts 10 %");
        run_case(-20.1, 3.3, 1.6, 1.5, 400, 300, 0, "cuts 30 %");

        // reset and recal
        run_case(8.0, -11.0, 0.8, 0.8, 0, 0, 1, "reset in the search");
        run_case(-6.0, 17.0, 1.2, 1.2, 300, 50, 1, "reset in the search");
        run_case(3.0, -25.0, 1.04, 1.04, 0, 0, 2, "recal in the search");
        run_case(-15.0, 9.5, 1.6, 1.6, 400, 100, 2, "recal in the search");
        run_case(1.2, -2.4, 0.57, 0.57, 250, 0, 3, "recal after drift");
        run_case(14.0, 14.0, 1.6, 1.6, 400, 100, 3, "recal after drift");
        run_case(-9.0, 4.0, 0.8, 0.8, 400, 50, 4, "reset in normal conversion");

        // seeded random cases on uniform trims: every event
        for (i = 0; i < 60; i++) begin
            real sa, sb;
            sa = urand(0.57, 1.6);
            sb = sa * urand(0.9, 1.1);
            run_case(urand(-1.2, 1.2) * 31.5 * sa, urand(-1.2, 1.2) * 31.5 * sb, sa, sb,
                     $dist_uniform(tb_seed, 0, 400), $dist_uniform(tb_seed, 0, 200),
                     $dist_uniform(tb_seed, 0, 4), "random");
        end

        // the review's case: Vos(31) -1.2 mV, Vos(32) +0.43 mV at a nominal step of 0.88 mV
        set_table(0.0, 1.63 / 0.88, 1.63 / 0.88, 0.0);
        run_case(-0.385, -0.385, 0.88, 0.88, 0, 0, 0, "carry, the review's case");
        set_table(0.0, 1.63 / 0.88, 1.63 / 0.88, 0.0);
        run_case(-0.385, -0.385, 0.88, 0.88, 300, 0, 0, "carry, the review's case");

        // Carry of 1.5 and 0.5 nominal steps with Vos(32) at the half step: the trial of 32 votes half
        // ones, as in the review's case; no unit mismatch on the half-step units, so that it sits there
        for (i = 0; i < 4; i++) begin
            s = (i == 0) ? 0.57 : (i == 1) ? 0.88 : (i == 2) ? 1.2 : 1.6;
            for (m = 0; m < (i < 2 ? 1 : 3); m++) begin
                set_table(0.02, 1.5, 1.5, 0.0);
                run_case(-0.25 * s, -0.25 * s, s, s, 300, 0, 0, "carry 1.5, trial of 32 on the boundary");
            end
            set_table(0.02, 0.5, 0.5, 0.0);
            run_case(0.25 * s, 0.25 * s, s, s, 300, 0, 0, "carry 0.5, trial of 32 on the boundary");
        end

        // Carry of 0.5 and 1.5 nominal steps, zero placed across the two codes around it and the
        // rounding boundaries beside them; 2 % unit and bias mismatch, 0.3 mV noise.
        for (i = 0; i < 4; i++) begin
            s = (i == 0) ? 0.57 : (i == 1) ? 0.88 : (i == 2) ? 1.2 : 1.6;
            h = s / 2.0;
            for (int c = 0; c < 2; c++) begin
                carry = c ? 1.5 : 0.5;
                for (m = 0; m < 7; m++) begin
                    // mean of Vos(31) and Vos(32), from -(L/2 + h) to +(L/2 + h) in seven steps
                    mid = (real'(m) / 3.0 - 1.0) * (carry * s / 2.0 + h);
                    set_table(0.02, carry, carry, 0.02);
                    run_case(mid, -mid + 0.1 * h, s, s, 300, 0, 0, carry > 1.0 ? "carry 1.5" : "carry 0.5");
                end
            end
        end

        // seeded random trims with mismatch: carry 0.5 to 1.5, zero near the carry or anywhere
        for (i = 0; i < 40; i++) begin
            real sa, sb;
            sa = urand(0.57, 1.6);
            sb = sa * urand(0.9, 1.1);
            set_table(urand(0.0, 0.03), urand(0.5, 1.5), urand(0.5, 1.5), 0.02);
            if (i % 2 == 0)
                run_case(urand(-1.5, 1.5) * sa, urand(-1.5, 1.5) * sb, sa, sb, 300,
                         $dist_uniform(tb_seed, 0, 100), $dist_uniform(tb_seed, 0, 4), "random trim, near the carry");
            else
                run_case(urand(-1.0, 1.0) * 31.5 * sa, urand(-1.0, 1.0) * 31.5 * sb, sa, sb, 300,
                         $dist_uniform(tb_seed, 0, 100), $dist_uniform(tb_seed, 0, 4), "random trim");
        end

        // every conversion cut from reset release to a point, or over a span inside the search
        set_table(0.02, 1.0, 1.0, 0.02);
        next_stuck_from = 0.0; next_stuck_to = 3.0;
        run_case(6.1, -3.7, 0.88, 0.88, 300, 0, 0, "stuck until 3 us");
        set_table(0.02, 0.5, 1.5, 0.02);
        next_stuck_from = 0.0; next_stuck_to = 10.0;
        run_case(-0.2, 0.3, 1.2, 1.2, 300, 0, 0, "stuck until 10 us");
        set_table(0.02, 1.0, 1.0, 0.02);
        next_stuck_from = 0.6; next_stuck_to = 1.4;
        run_case(-13.0, 11.0, 0.88, 0.88, 300, 0, 0, "stuck in the bits");
        set_table(0.02, 1.0, 1.0, 0.02);
        next_stuck_from = 1.65; next_stuck_to = 2.3;
        run_case(2.0, -1.0, 1.6, 1.6, 300, 50, 0, "stuck in the rounding step");

        // seven cut and one done never time out; eight cut and three done time out every time
        set_table(0.02, 1.0, 1.0, 0.02);
        next_stuck_from = 0.3; next_stuck_to = 4.0; next_span_cut = 7; next_span_done = 1;
        run_case(4.4, -9.3, 1.04, 1.04, 300, 0, 0, "seven cut, one done");
        set_table(0.02, 1.0, 1.0, 0.02);
        next_stuck_from = 0.0; next_stuck_to = 5.0; next_span_cut = 8; next_span_done = 3;
        run_case(-7.7, 0.6, 0.8, 0.8, 300, 0, 0, "eight cut, three done");

        $display("summary: %0d cases, %0d with a comparator beyond reach; %0d decisions and %0d valid codes checked",
                 n_cases, n_pinned, n_decisions, n_valid);
        $display("summary: residual margin %0.1f sigma over the nearest code; %0d listed limits of the rule (p >= %0.0e); %0d residuals in reach above %0.1f mV",
                 NOISE_MARGIN, n_listed, LEAST_P, n_over, RESIDUAL_LIMIT_MV);
        $display("summary: worst residual beyond the nearest code's %0.3f mV", worst_excess);
        $display("summary: cal_time mean %0.3f us over %0d cases without cuts or events, worst recal %0.3f us",
                 cal_time_typical / n_typical, n_typical, recal_time_worst);
        $display("summary: cal_time with conversions cut over a span %0.3f us at worst, %0d time-out restarts in all cases",
                 stuck_time_worst, n_restarts);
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
