// dunsar_digital: start-up offset calibration of the two comparators and the decoder of the
// nine raw decisions of the Dunsar channel.
//
// Timing (T = 50 ns, clk high 12.5 ns = track). The falling clk edge samples and starts a
// conversion; the rising edge ends it, and the channel's output register then holds d[8:0] and
// done until the next rising edge. This block captures d and done on the FALLING edge, so each
// falling edge sees the conversion that ended at the rising edge before it, and changes cal and
// the trims only on the RISING edge, in track. A trim or cal set at rising edge R(k) therefore
// applies to the conversion sampled at F(k) and ending at R(k+1); the conversion captured at F(k)
// is the one that was in flight (made with the old values): it is the one discarded.
//
// Calibration (cal = 1): the CDAC stays in reset and the top plates are shorted, so every decision
// is a vote on zero input. Comparator A makes decisions 1,3,5,7,9 (d[8],d[6],d[4],d[2],d[0]),
// B makes 2,4,6,8 (d[7],d[5],d[3],d[1]). Vote 1 (outp won) says the trip point is below zero:
// the code is too low, so a majority of ones keeps the trial bit, else it is cleared. Both
// comparators are searched in parallel, MSB first: set the trial bit, discard one conversion, then
// count 3 conversions with done (A 15 votes, B 11: the last conversion's d[1] is not counted), the
// last two bits 5 (A 25, B 19). Odd counts: no ties. A conversion without done casts no vote and
// is not counted. Six bits: 4 x (1 + 3) + 2 x (1 + 5) = 28 conversions, 1.4 us, plus 2 cycles of
// reset synchronisation.
//
// recal (synchronous to clk, sampled on the rising edge) restarts the search at any time, for the
// trim's drift with temperature (design review L1); one period high is enough, and while it stays
// high the search is held at its first trial code. rst_n is asynchronous, active low, released synchronously; it
// sets cal and the first trial code at once (the only change away from a rising edge).
//
// Decoder: code = sum of d_k w_k, weights 120 64 32 16 8 8 4 2 1 (decision 1 first), registered
// on the falling edge with the capture; code_valid = 1 for a conversion captured with done that
// was made wholly with cal = 0 (after cal_done), for one clock period.

`timescale 1ns / 1ps

module dunsar_digital (
    input  logic       clk,
    input  logic       rst_n,        // asynchronous, active low
    input  logic       recal,        // synchronous request: rerun the search
    input  logic [8:0] d,            // raw decisions, d[8] = decision 1 ... d[0] = decision 9
    input  logic       done,         // all nine decisions made before the rising edge
    output logic       cal,          // calibration: CDAC in reset, top plates shorted
    output logic [5:0] trim_a,
    output logic [5:0] trim_b,
    output logic       cal_done,
    output logic [7:0] code,
    output logic       code_valid
);

    // ---- reset: asserted at once, released on the second rising edge -------------------------
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    wire rst_int_n = rst_sync[1];

    // ---- capture on the falling edge: votes of the conversion that ended at the last rising edge
    logic [2:0] ones_a;     // A's ones among its 5 decisions
    logic [1:0] ones_b3;    // B's ones among decisions 2, 4, 6
    logic       vote_b8;    // B's decision 8 (d[1]), not counted on a bit's last conversion
    logic       done_q;
    logic       cal_last;   // cal during the conversion that ended at the last rising edge

    function automatic logic [7:0] weigh(input logic [8:0] b);
        return (b[8] ? 8'd120 : 8'd0) + (b[7] ? 8'd64 : 8'd0) + (b[6] ? 8'd32 : 8'd0)
             + (b[5] ? 8'd16  : 8'd0) + (b[4] ? 8'd8  : 8'd0) + (b[3] ? 8'd8  : 8'd0)
             + (b[2] ? 8'd4   : 8'd0) + (b[1] ? 8'd2  : 8'd0) + (b[0] ? 8'd1  : 8'd0);
    endfunction

    // data registers need no reset: a search starts with a discarded conversion, and code is
    // qualified by code_valid
    always_ff @(negedge clk) begin
        ones_a  <= 3'(d[8]) + 3'(d[6]) + 3'(d[4]) + 3'(d[2]) + 3'(d[0]);
        ones_b3 <= 2'(d[7]) + 2'(d[5]) + 2'(d[3]);
        vote_b8 <= d[1];
        done_q  <= done;
        code    <= weigh(d);
    end

    always_ff @(negedge clk or negedge rst_int_n)
        if (!rst_int_n) code_valid <= 1'b0;
        else            code_valid <= done & ~cal_last;

    // ---- search on the rising edge -------------------------------------------------------------
    logic [5:0] trial;      // one-hot: the trim bit under trial, MSB first
    logic       discard;    // the conversion captured last was in flight when cal or a trim changed
    logic [2:0] n_conv;     // conversions counted for this bit
    logic [4:0] sum_a;      // A's ones so far (at most 20 before the last conversion)
    logic [4:0] sum_b;      // B's ones so far (at most 16 before the last conversion)

    wire       fine      = trial[1] | trial[0];              // the last two bits: 5 conversions
    wire       last_conv = n_conv == (fine ? 3'd4 : 3'd2);
    wire [4:0] total_a   = sum_a + 5'(ones_a);
    wire       count_b8  = vote_b8 & ~last_conv;              // B's 12th (20th) vote is dropped
    wire [4:0] total_b   = sum_b + 5'(ones_b3) + 5'(count_b8);
    wire       keep_a    = total_a >= (fine ? 5'd13 : 5'd8);  // majority of 25 or 15
    wire       keep_b    = total_b >= (fine ? 5'd10 : 5'd6);  // majority of 19 or 11

    always_ff @(posedge clk or negedge rst_int_n)
        if (!rst_int_n) begin
            cal      <= 1'b1;
            cal_done <= 1'b0;
            cal_last <= 1'b1;
            trim_a   <= 6'b100000;
            trim_b   <= 6'b100000;
            trial    <= 6'b100000;
            discard  <= 1'b1;
            n_conv   <= 3'd0;
            sum_a    <= 5'd0;
            sum_b    <= 5'd0;
        end else begin
            cal_last <= cal;
            if (recal) begin
                cal      <= 1'b1;
                cal_done <= 1'b0;
                trim_a   <= 6'b100000;
                trim_b   <= 6'b100000;
                trial    <= 6'b100000;
                discard  <= 1'b1;
                n_conv   <= 3'd0;
                sum_a    <= 5'd0;
                sum_b    <= 5'd0;
            end else if (cal) begin
                if (discard) begin
                    discard <= 1'b0;
                end else if (done_q) begin
                    if (last_conv) begin
                        // keep or clear the trial bit, set the next one; after bit 0 release
                        trim_a  <= (trim_a & ~trial) | (keep_a ? trial : 6'd0) | (trial >> 1);
                        trim_b  <= (trim_b & ~trial) | (keep_b ? trial : 6'd0) | (trial >> 1);
                        trial   <= trial >> 1;
                        discard <= 1'b1;
                        n_conv  <= 3'd0;
                        sum_a   <= 5'd0;
                        sum_b   <= 5'd0;
                        if (trial[0]) begin
                            cal      <= 1'b0;
                            cal_done <= 1'b1;
                        end
                    end else begin
                        n_conv <= n_conv + 3'd1;
                        sum_a  <= total_a;
                        sum_b  <= total_b;
                    end
                end
            end
        end

endmodule
