// dunsar_channel_model: behavioural model of the Dunsar channel as dunsar_digital sees it
// (bench only, not synthesised).
//
// The falling clk edge samples: cal and the trims are taken then and held through the conversion.
// The nine decisions follow the ideal redundant SAR (architecture, "CDAC and code"): decision k
// compares the held input x with the threshold t_k (in LSB, t_1 = 0), d_k = 1 when outp wins,
// then t_{k+1} = t_k +/- w_k/2 for weights 120 64 32 16 8 8 4 2 1; code = sum d_k w_k.
// Comparator A makes decisions 1,3,5,7,9, B makes 2,4,6,8. Each has a trip point
//     Vos(code) = vos0 + step * (code - 31.5)            (mV, differential input)
// lowered by half a step while cal = 1 (the cal unit's rounding bias), and its own Gaussian noise
// per decision (sigma_uv). In cal the top plates are shorted: x = 0 and every decision is a vote.
// A conversion may be cut (cut_permille, seeded): the decisions not made read 0 and done reads 0.
// The rising edge ends the conversion: the output register takes d and done (0.4 ns clock-to-q)
// and holds them until the next rising edge.

`timescale 1ns/1ps

module dunsar_channel_model (
    input  logic       clk,
    input  logic       cal,
    input  logic [5:0] trim_a,
    input  logic [5:0] trim_b,
    output logic [8:0] d,
    output logic       done
);
    // set by the bench
    real    vos_a = 0.0, vos_b = 0.0;       // untrimmed trip points, mV
    real    step_a = 1.0, step_b = 1.0;     // trim step, mV per code
    integer sigma_uv = 0;                   // noise, uV rms a decision
    integer cut_permille = 0;               // conversions cut before done, per mille
    integer seed = 1;
    real    lsb_mv = 1236.0 / 256.0;        // one LSB of the 1.236 Vpp full scale, mV

    // the conversion in flight (sampled at the last falling edge)
    logic       s_cal;
    logic [5:0] s_trim_a, s_trim_b;
    logic [8:0] s_d;
    logic       s_done;
    real        s_x;                        // held input, LSB from mid-scale (code = x + 127.5)
    realtime    s_time;

    // the conversion that ended at the last rising edge, for the bench's scoreboard
    logic       r_cal;
    logic [5:0] r_trim_a, r_trim_b;
    logic [8:0] r_d;
    logic       r_done;
    real        r_x;
    realtime    r_time;                     // its sampling time
    integer     r_count = 0;                // conversions ended so far

    integer n_norm = 0;                     // normal conversions so far (input sequence)
    localparam real PI = 3.14159265358979;
    // weight of decision k: 120 64 32 16 8 8 4 2 1; DAC step k is w_k / 2
    function automatic int weight(input int k);
        case (k)
            1: return 120;  2: return 64;  3: return 32;  4: return 16;  5: return 8;
            6: return 8;    7: return 4;   8: return 2;   default: return 1;
        endcase
    endfunction

    // trip point of comparator A (is_a) or B at a trim code, mV
    function automatic real trip(input bit is_a, input logic [5:0] code, input logic cal_on);
        real v, s;
        v = is_a ? vos_a : vos_b;
        s = is_a ? step_a : step_b;
        return v + s * (real'(code) - 31.5) - (cal_on ? s / 2.0 : 0.0);
    endfunction

    function automatic real noise_mv();
        if (sigma_uv <= 0) return 0.0;
        return real'($dist_normal(seed, 0, sigma_uv)) / 1000.0;
    endfunction

    // the held input of a normal conversion: a near-Nyquist tone (64 samples, 31 cycles, 127 LSB)
    // on even conversions, uniformly random on odd ones
    function automatic real next_input();
        real x;
        if (n_norm % 2 == 0)
            x = 127.0 * $sin(2.0 * PI * 31.0 * real'(n_norm / 2) / 64.0);
        else
            x = -127.4 + 254.8 * real'($dist_uniform(seed, 0, 100000)) / 100000.0;
        n_norm = n_norm + 1;
        return x;
    endfunction

    always @(negedge clk) begin : sample
        real t, vin, tr;
        integer k, made;
        bit is_a;
        s_cal    = cal;
        s_trim_a = trim_a;
        s_trim_b = trim_b;
        s_time   = $realtime;
        s_x      = cal ? 0.0 : next_input();
        made = 9;
        if (cut_permille > 0 && $dist_uniform(seed, 0, 999) < cut_permille)
            made = $dist_uniform(seed, 0, 8);      // decisions made before the rising edge
        t = 0.0;
        s_d = '0;
        for (k = 1; k <= 9; k++) begin
            is_a = (k % 2 == 1);
            tr  = trip(is_a, is_a ? s_trim_a : s_trim_b, s_cal);
            vin = s_cal ? 0.0 : (s_x - t) * lsb_mv;   // shorted plates in cal
            if (k <= made) s_d[9 - k] = (vin + noise_mv() > tr);
            if (k <= 8) t = t + (s_d[9 - k] ? 1.0 : -1.0) * real'(weight(k)) / 2.0;
        end
        s_done = (made == 9);
    end

    initial begin
        d = '0;
        done = 1'b0;
        s_d = '0;
        s_done = 1'b0;
        s_cal = 1'b1;
    end

    always @(posedge clk) begin
        d    <= #0.4 s_d;
        done <= #0.4 s_done;
        r_cal    = s_cal;
        r_trim_a = s_trim_a;
        r_trim_b = s_trim_b;
        r_d      = s_d;
        r_done   = s_done;
        r_x      = s_x;
        r_time   = s_time;
        r_count  = r_count + 1;
    end
endmodule
