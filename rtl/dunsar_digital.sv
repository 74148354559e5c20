// Dunsar calibration logic and decoder

`timescale 1ns / 1ps

module dunsar_digital (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       recal,
    input  logic [8:0] d,
    input  logic       done,
    output logic       cal,
    output logic       biasn,
    output logic       biasp,
    output logic [5:0] trim_a,
    output logic [5:0] trim_b,
    output logic       cal_done,
    output logic [7:0] code,
    output logic       code_valid
);

    // reset synchroniser
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    wire rst_int_n = rst_sync[1];

    // Capture on the falling clk, while the channel's output register holds the conversion that ended
    // at the last rising edge. The search acts on it at the next rising edge, so a change made there
    // applies from the conversion sampled at the following falling edge; the one in flight is discarded.
    logic [1:0] ones_a2;
    logic       vote_a5;
    logic       vote_b2;
    logic       vote_b4;
    logic       done_q;
    logic       cal_last;

    function automatic logic [7:0] weigh(input logic [8:0] b);
        return (b[8] ? 8'd120 : 8'd0) + (b[7] ? 8'd64 : 8'd0) + (b[6] ? 8'd32 : 8'd0)
             + (b[5] ? 8'd16  : 8'd0) + (b[4] ? 8'd8  : 8'd0) + (b[3] ? 8'd8  : 8'd0)
             + (b[2] ? 8'd4   : 8'd0) + (b[1] ? 8'd2  : 8'd0) + (b[0] ? 8'd1  : 8'd0);
    endfunction

    // votes: a conversion in cal makes decisions 1 to 5, A decides 1 3 5, B decides 2 4
    always_ff @(negedge clk) begin
        ones_a2 <= 2'(d[8]) + 2'(d[6]);
        vote_a5 <= d[4];
        vote_b2 <= d[7];
        vote_b4 <= d[5];
        done_q  <= done;
        code    <= weigh(d);
    end

    // a code only from a conversion made wholly after cal fell
    always_ff @(negedge clk or negedge rst_int_n)
        if (!rst_int_n) code_valid <= 1'b0;
        else            code_valid <= done & ~cal_last;

    // search state
    typedef enum logic [1:0] {SEARCH, ROUND_UPPER, ROUND_LOWER} stage_t;
    stage_t     stage;
    logic [5:0] trial;
    logic       discard;
    logic [3:0] n_conv;
    logic [2:0] misses;
    logic [4:0] sum_a, sum_b;
    logic [4:0] held_a, held_b;
    logic       top_a, top_b;

    // Eight conversions in a row without done restart the count. Random cuts almost never reach it
    // (0.3^8 = 7e-5 a conversion at 30 % cut), and a restart costs 0.45 us or more, little against 8 us.
    localparam logic [2:0] LAST_MISS = 3'd7;

    // counts: six conversions a bit, ten on the last two bits, five in each rounding phase
    wire       rounding  = stage != SEARCH;
    wire       fine      = trial[1] | trial[0];
    wire       last_conv = n_conv == (rounding ? 4'd4 : fine ? 4'd9 : 4'd5);

    // the last vote of each comparator in a bit is dropped so that its count is odd; rounding ties
    // are kept as a rule
    wire       whole     = rounding | ~last_conv;
    wire [4:0] total_a   = sum_a + 5'(ones_a2) + 5'(vote_a5 & whole);
    wire [4:0] total_b   = sum_b + 5'(vote_b2) + 5'(vote_b4 & whole);

    // bit decisions: majority of 17 or 29 (A), 11 or 19 (B)
    wire       keep_a    = total_a >= (fine ? 5'd15 : 5'd9);
    wire       keep_b    = total_b >= (fine ? 5'd10 : 5'd6);
    wire [5:0] code_a    = (trim_a & ~trial) | (keep_a ? trial : 6'd0);
    wire [5:0] code_b    = (trim_b & ~trial) | (keep_b ? trial : 6'd0);

    // Rounding step after bit 0 leaves code c: one phase at c+1 under biasn, one at c under biasp.
    // Pooled ones above half (of 30 for A, 20 for B) move to c+1. A tie keeps c, and c = 63 keeps 63.
    wire       up_a      = ~top_a & ({1'b0, held_a} + {1'b0, total_a} > 6'd15);
    wire       up_b      = ~top_b & ({1'b0, held_b} + {1'b0, total_b} > 6'd10);

    always_ff @(posedge clk or negedge rst_int_n)
        if (!rst_int_n) begin
            cal      <= 1'b1;
            cal_done <= 1'b0;
            cal_last <= 1'b1;
            biasn    <= 1'b1;
            biasp    <= 1'b0;
            trim_a   <= 6'b100000;
            trim_b   <= 6'b100000;
            stage    <= SEARCH;
            trial    <= 6'b100000;
            discard  <= 1'b1;
            n_conv   <= 4'd0;
            misses   <= 3'd0;
            sum_a    <= 5'd0;
            sum_b    <= 5'd0;
            held_a   <= 5'd0;
            held_b   <= 5'd0;
            top_a    <= 1'b0;
            top_b    <= 1'b0;
        end else begin
            cal_last <= cal;
            if (recal) begin
                cal      <= 1'b1;
                cal_done <= 1'b0;
                biasn    <= 1'b1;
                biasp    <= 1'b0;
                trim_a   <= 6'b100000;
                trim_b   <= 6'b100000;
                stage    <= SEARCH;
                trial    <= 6'b100000;
                discard  <= 1'b1;
                n_conv   <= 4'd0;
                misses   <= 3'd0;
                sum_a    <= 5'd0;
                sum_b    <= 5'd0;
            end else if (cal) begin
                if (discard) begin
                    discard <= 1'b0;
                end else if (!done_q) begin
                    // time-out: count this bit or phase again
                    if (misses == LAST_MISS) begin
                        discard <= 1'b1;
                        n_conv  <= 4'd0;
                        misses  <= 3'd0;
                        sum_a   <= 5'd0;
                        sum_b   <= 5'd0;
                    end else
                        misses <= misses + 3'd1;
                end else if (!last_conv) begin
                    n_conv <= n_conv + 4'd1;
                    misses <= 3'd0;
                    sum_a  <= total_a;
                    sum_b  <= total_b;
                end else begin
                    discard <= 1'b1;
                    n_conv  <= 4'd0;
                    misses  <= 3'd0;
                    sum_a   <= 5'd0;
                    sum_b   <= 5'd0;
                    case (stage)
                        SEARCH:
                            if (trial[0]) begin
                                // bit 0 decided: c+1 under biasn
                                top_a  <= &code_a;
                                top_b  <= &code_b;
                                trim_a <= (&code_a) ? code_a : code_a + 6'd1;
                                trim_b <= (&code_b) ? code_b : code_b + 6'd1;
                                stage  <= ROUND_UPPER;
                            end else begin
                                // keep or clear the trial bit, try the next
                                trim_a <= code_a | (trial >> 1);
                                trim_b <= code_b | (trial >> 1);
                                trial  <= trial >> 1;
                            end
                        ROUND_UPPER: begin
                            // back to c under biasp
                            held_a <= total_a;
                            held_b <= total_b;
                            trim_a <= top_a ? trim_a : trim_a - 6'd1;
                            trim_b <= top_b ? trim_b : trim_b - 6'd1;
                            biasn  <= 1'b0;
                            biasp  <= 1'b1;
                            stage  <= ROUND_LOWER;
                        end
                        default: begin
                            // round and release conversion
                            trim_a   <= trim_a + 6'(up_a);
                            trim_b   <= trim_b + 6'(up_b);
                            biasp    <= 1'b0;
                            cal      <= 1'b0;
                            cal_done <= 1'b1;
                        end
                    endcase
                end
            end
        end

endmodule
