// Dunsar channel model for the logic bench

`timescale 1ns/1ps

module dunsar_channel_model (
    input  logic       clk,
    input  logic       cal,
    input  logic       biasn,
    input  logic       biasp,
    input  logic [5:0] trim_a,
    input  logic [5:0] trim_b,
    output logic [8:0] d,
    output logic       done
);
    // set by the bench
    real     vos_a = 0.0, vos_b = 0.0;      // mean of the trip points at codes 31 and 32, mV
    real     step_a = 1.0, step_b = 1.0;    // nominal trim step, mV a code
    integer  sigma_uv = 0;                  // noise, uV rms a decision
    integer  cut_permille = 0;              // conversions cut at random
    realtime stuck_from = -1.0, stuck_to = -1.0;   // a span of cut conversions
    integer  span_cut = 1, span_done = 0;   // its pattern: so many cut, then so many done, repeated
    integer  n_span = 0;
    integer  seed = 1;
    real     lsb_mv = 1236.0 / 256.0;       // one LSB of the 1.236 Vpp full scale

    // trim tables: trip point at each code, bit weights from unit caps, and the half-step units
    real     bit_a [6], bit_b [6];
    real     unit_n_a, unit_p_a, unit_n_b, unit_p_b;

    // the conversion in flight
    logic       s_cal, s_biasn, s_biasp;
    logic [5:0] s_trim_a, s_trim_b;
    logic [8:0] s_d;
    logic       s_done;
    real        s_x;                        // held input, LSB from mid-scale (code = x + 127.5)
    realtime    s_time;

    // the conversion that ended at the last rising edge, for the scoreboard
    logic       r_cal, r_biasn, r_biasp;
    logic [5:0] r_trim_a, r_trim_b;
    logic [8:0] r_d;
    logic       r_done;
    real        r_x;
    realtime    r_time;
    integer     r_count = 0;

    integer n_norm = 0;
    localparam real PI = 3.14159265358979;

    function automatic int weight(input int k);
        case (k)
            1: return 120;  2: return 64;  3: return 32;  4: return 16;  5: return 8;
            6: return 8;    7: return 4;   8: return 2;   default: return 1;
        endcase
    endfunction

    function automatic real gauss(input real sigma);
        return sigma * real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
    endfunction

    // Draw one comparator's trim: 2^i units on bit i, each unit 1 + N(0, unit_sigma) steps. A carry
    // above zero sets bit 5 so that the step from 31 to 32 is that many nominal steps.
    task automatic set_trim(input bit is_a, input real step, input real unit_sigma, input real carry,
                            input real bias_sigma);
        real w [6];
        real low;
        int i, u;
        low = 0.0;
        for (i = 0; i < 6; i++) begin
            w[i] = 0.0;
            for (u = 0; u < (1 << i); u++) w[i] += step * (1.0 + gauss(unit_sigma));
            if (i < 5) low += w[i];
        end
        if (carry > 0.0) w[5] = low + carry * step;
        for (i = 0; i < 6; i++)
            if (is_a) bit_a[i] = w[i];
            else      bit_b[i] = w[i];
        if (is_a) begin
            unit_n_a = step / 2.0 * (1.0 + gauss(bias_sigma));
            unit_p_a = step / 2.0 * (1.0 + gauss(bias_sigma));
        end else begin
            unit_n_b = step / 2.0 * (1.0 + gauss(bias_sigma));
            unit_p_b = step / 2.0 * (1.0 + gauss(bias_sigma));
        end
    endtask

    // trip point of comparator A (is_a) or B at a code, half-step units off, mV
    function automatic real vos_at(input bit is_a, input int code);
        real v, half;
        int i;
        v = is_a ? vos_a : vos_b;
        half = 0.0;
        for (i = 0; i < 6; i++) begin
            half += (is_a ? bit_a[i] : bit_b[i]) / 2.0;
            if (code[i]) v += is_a ? bit_a[i] : bit_b[i];
        end
        return v - half;
    endfunction

    function automatic real unit_n(input bit is_a);
        return is_a ? unit_n_a : unit_n_b;
    endfunction
    function automatic real unit_p(input bit is_a);
        return is_a ? unit_p_a : unit_p_b;
    endfunction

    // biasn lowers the trip point by its unit, biasp raises it
    function automatic real trip(input bit is_a, input logic [5:0] code, input logic bn, input logic bp);
        return vos_at(is_a, code) - (bn ? unit_n(is_a) : 0.0) + (bp ? unit_p(is_a) : 0.0);
    endfunction

    function automatic real noise_mv();
        if (sigma_uv <= 0) return 0.0;
        return real'($dist_normal(seed, 0, sigma_uv)) / 1000.0;
    endfunction

    // normal conversions: a near-Nyquist tone (64 samples, 31 cycles) on even ones, random on odd
    function automatic real next_input();
        real x;
        if (n_norm % 2 == 0)
            x = 127.0 * $sin(2.0 * PI * 31.0 * real'(n_norm / 2) / 64.0);
        else
            x = -127.4 + 254.8 * real'($dist_uniform(seed, 0, 100000)) / 100000.0;
        n_norm = n_norm + 1;
        return x;
    endfunction

    initial begin
        set_trim(1, 1.0, 0.0, 0.0, 0.0);
        set_trim(0, 1.0, 0.0, 0.0, 0.0);
    end

    // sample on the falling clk; the redundant SAR with weights 120 64 32 16 8 8 4 2 1
    always @(negedge clk) begin : sample
        real t, vin, tr;
        integer k, made, n_dec;
        bit is_a;
        s_cal    = cal;
        s_biasn  = biasn;
        s_biasp  = biasp;
        s_trim_a = trim_a;
        s_trim_b = trim_b;
        s_time   = $realtime;
        s_x      = cal ? 0.0 : next_input();
        // a conversion in cal makes decisions 1 to 5 only
        n_dec = cal ? 5 : 9;
        made = n_dec;
        if ($realtime >= stuck_from && $realtime < stuck_to) begin
            if (n_span % (span_cut + span_done) < span_cut) made = $dist_uniform(seed, 0, n_dec - 1);
            n_span = n_span + 1;
        end else if (cut_permille > 0 && $dist_uniform(seed, 0, 999) < cut_permille)
            made = $dist_uniform(seed, 0, n_dec - 1);
        t = 0.0;
        s_d = '0;
        for (k = 1; k <= n_dec; k++) begin
            is_a = (k % 2 == 1);
            tr  = trip(is_a, is_a ? s_trim_a : s_trim_b, s_biasn, s_biasp);
            // top plates shorted in cal
            vin = s_cal ? 0.0 : (s_x - t) * lsb_mv;
            if (k <= made) s_d[9 - k] = (vin + noise_mv() > tr);
            if (k <= 8) t = t + (s_d[9 - k] ? 1.0 : -1.0) * real'(weight(k)) / 2.0;
        end
        s_done = (made == n_dec);
    end

    initial begin
        d = '0;
        done = 1'b0;
        s_d = '0;
        s_done = 1'b0;
        s_cal = 1'b1;
        s_biasn = 1'b1;
        s_biasp = 1'b0;
    end

    // output register: the rising clk ends the conversion (0.4 ns clock to output)
    always @(posedge clk) begin
        d    <= #0.4 s_d;
        done <= #0.4 s_done;
        r_cal    = s_cal;
        r_biasn  = s_biasn;
        r_biasp  = s_biasp;
        r_trim_a = s_trim_a;
        r_trim_b = s_trim_b;
        r_d      = s_d;
        r_done   = s_done;
        r_x      = s_x;
        r_time   = s_time;
        r_count  = r_count + 1;
    end
endmodule
