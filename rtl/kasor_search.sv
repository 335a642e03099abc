// Offset search and background tracking of the Kasor channel.
//
// After reset is released the dark channel is nulled by a successive-approximation search over the
// six DAC code bits and then the half-LSB cell, with the quarter-LSB cell on for every trial, and each
// bit is a majority vote of the limiter's sign sampled on both clock edges (9 samples on the MSB, 41
// on the half cell). The code then steps up by 10 LSB (saturating at 63) to the detect threshold and
// cal_done is asserted. From then on, each assertion of track between laser shots opens a window in
// which cal_done is low, the code sits at the null, and a vote of 21 samples moves the null one step
// toward balance, the step growing while the votes stay unanimous. The code then returns to the
// threshold above the new null before cal_done rises again, and a window that track ends early puts
// the old threshold back at once without a step.

`timescale 1ns / 1ps

module kasor_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sign,
    input  logic       track,
    output logic [5:0] code,
    output logic       half,
    output logic       quarter,
    output logic       cal_done
);

    localparam logic [4:0] FINISH_CYCLES = 5'd4;
    localparam logic [5:0] RESET_CODE = 6'd32;
    localparam logic [5:0] THRESHOLD_STEP = 6'd10;

    // Trial lengths in cycles, code bits 5 to 0 and then the half cell. They add up to 90, so
    // that cal_done rises on the 97th clock edge after reset release.
    localparam logic [4:0] CYCLES_BIT5 = 5'd7;
    localparam logic [4:0] CYCLES_BIT4 = 5'd8;
    localparam logic [4:0] CYCLES_BIT3 = 5'd9;
    localparam logic [4:0] CYCLES_BIT2 = 5'd11;
    localparam logic [4:0] CYCLES_BIT1 = 5'd14;
    localparam logic [4:0] CYCLES_BIT0 = 5'd18;
    localparam logic [4:0] CYCLES_HALF = 5'd23;

    // A trial of n cycles votes over 2n - 5 samples, the sign from 15 ns after the trial is
    // applied to 15 ns before its decision edge, alternately on falling and rising edges. On the
    // trial's kth edge count is k - 1, and the samples that reach the vote there were taken on
    // edge k - 2 and on the falling edge after it. A bit is kept on n - 2 highs or more, and the
    // odd count leaves no tie.
    localparam logic [4:0] FIRST_FALL = 5'd2;
    localparam logic [4:0] FIRST_RISE = 5'd3;

    // Tracking window, counted from the first rising edge that samples track high to the edge that
    // raises cal_done: two cycles of synchroniser, the vote at the null, one cycle to move the null,
    // and the rest to set the code to the new threshold and let the DAC settle there.
    localparam int TRACK_WINDOW_CYCLES = 20;
    localparam int TRACK_SYNC_CYCLES = 2;
    localparam int TRACK_VOTE_CYCLES = 13;
    localparam int TRACK_SETTLE_CYCLES =
        TRACK_WINDOW_CYCLES - TRACK_SYNC_CYCLES - TRACK_VOTE_CYCLES - 1;

    // Vote of 21 samples: a majority is 11 highs. Votes with 7 to 14 highs lie near balance.
    localparam logic [5:0] TRACK_SAMPLES = 6'd21;
    localparam logic [5:0] TRACK_MAJORITY = 6'd11;
    localparam logic [5:0] TRACK_NEAR_LOW = 6'd7;
    localparam logic [5:0] TRACK_NEAR_HIGH = 6'd14;

    // The null is held as L + 3 in quarter LSBs, where L = 4 code - 2 half - quarter, so that code 0
    // with both cells on is level 0 and the DAC's whole range is 0 to 255. The threshold lies 40
    // quarters (10 LSB) above it.
    localparam logic [8:0] THRESHOLD_QUARTERS = 9'd40;
    localparam logic [7:0] TOP_LEVEL = 8'd255;
    localparam logic [2:0] TOP_RANK = 3'd5;

    typedef enum logic [2:0] {SEARCH, STEP, FINISH, IDLE, VOTE, MOVE, SETTLE, HELD} state_t;

    state_t state;
    logic [4:0] count;
    logic [4:0] cycles;
    logic [2:0] bit_index;
    logic fine;
    logic [5:0] ones;
    logic [1:0] reset_sync;
    logic [1:0] rise_sync;
    logic [1:0] track_sync;
    logic fall_sample;
    logic search_rst_n;
    logic rise_synced;
    logic fall_synced;
    logic track_synced;
    logic rise_high;
    logic fall_high;
    logic track_high;
    logic [5:0] votes;
    logic decision;
    logic keep;
    logic [6:0] stepped;

    logic [7:0] null_level;
    logic [7:0] moved_level;
    logic [2:0] rank;
    logic [2:0] next_rank;
    logic moved_up;
    logic moved_before;
    logic vote_up;
    logic vote_unanimous;
    logic vote_firm;
    logic vote_near;
    logic [3:0] step_quarters;
    logic [8:0] moved;
    logic [7:0] next_level;
    logic [7:0] shown_level;
    logic [8:0] shown_threshold;

    // Reset: asserted at once, released on a clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign search_rst_n = reset_sync[1];

    // Sign synchronisers, one for each clock edge. The falling-edge sample goes on into a
    // rising-edge flop, so the vote logic times a whole cycle from both, and the sample still has
    // half a cycle to settle from metastability.
    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) rise_sync <= 2'b00;
        else rise_sync <= {rise_sync[0], sign};
    end

    always_ff @(negedge clk or negedge search_rst_n) begin
        if (!search_rst_n) fall_sample <= 1'b0;
        else fall_sample <= sign;
    end

    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) fall_synced <= 1'b0;
        else fall_synced <= fall_sample;
    end

    // Track synchroniser
    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) track_sync <= 2'b00;
        else track_sync <= {track_sync[0], track};
    end

    // Only a clean 1 counts as high. An unknown from a sign near balance, or from a track pin left
    // floating, reads as 0.
    assign rise_synced = rise_sync[1];
    assign track_synced = track_sync[1];

    always_comb begin
        rise_high = 1'b0;
        fall_high = 1'b0;
        track_high = 1'b0;
        if (rise_synced) rise_high = 1'b1;
        if (fall_synced) fall_high = 1'b1;
        if (track_synced) track_high = 1'b1;
    end

    // Trial length
    always_comb begin
        if (state == VOTE) begin
            cycles = 5'(TRACK_VOTE_CYCLES);
        end else if (fine) begin
            cycles = CYCLES_HALF;
        end else begin
            case (bit_index)
                3'd5: cycles = CYCLES_BIT5;
                3'd4: cycles = CYCLES_BIT4;
                3'd3: cycles = CYCLES_BIT3;
                3'd2: cycles = CYCLES_BIT2;
                3'd1: cycles = CYCLES_BIT1;
                default: cycles = CYCLES_BIT0;
            endcase
        end
    end

    // The decision edge's own two samples are the last of the vote
    assign decision = count == cycles - 1'b1;
    assign votes = ones + rise_high + fall_high;
    assign keep = votes >= cycles - 5'd2;
    assign stepped = {1'b0, code} + {1'b0, THRESHOLD_STEP};

    // Step law: the step doubles while the votes are unanimous the same way, holds on one dissent,
    // falls back one rank on more dissent and two on a vote near balance. A reversal starts again
    // from a quarter LSB, and so does the first window after calibration. Ranks 3 and 4 are both 8
    // quarters, so that only a sustained ramp reaches 12.
    always_comb begin
        if (!moved_before || vote_up != moved_up) next_rank = 3'd0;
        else if (vote_near) next_rank = rank < 3'd2 ? 3'd0 : rank - 3'd2;
        else if (vote_unanimous) next_rank = rank == TOP_RANK ? TOP_RANK : rank + 3'd1;
        else if (vote_firm) next_rank = rank;
        else next_rank = rank == 3'd0 ? 3'd0 : rank - 3'd1;
    end

    always_comb begin
        case (next_rank)
            3'd0: step_quarters = 4'd1;
            3'd1: step_quarters = 4'd2;
            3'd2: step_quarters = 4'd4;
            3'd3: step_quarters = 4'd8;
            3'd4: step_quarters = 4'd8;
            default: step_quarters = 4'd12;
        endcase
    end

    // The null saturates at both ends of the DAC's range, where the ninth bit of the moved level
    // is set
    assign moved = vote_up ? {1'b0, null_level} + {5'd0, step_quarters}
                           : {1'b0, null_level} - {5'd0, step_quarters};
    assign next_level = moved[8] ? (vote_up ? TOP_LEVEL : 8'd0) : moved[7:0];

    // Threshold of the moved null while a window settles, and of the held null otherwise. The
    // threshold code saturates at 63 with the half and quarter cells of its level, as the search's
    // own step does.
    assign shown_level = state == SETTLE && track_high ? moved_level : null_level;
    assign shown_threshold = {1'b0, shown_level} + THRESHOLD_QUARTERS;

    // The last trial drops the half cell, which moves the correction up by half an LSB. A high
    // sign keeps it dropped.
    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            state <= SEARCH;
            count <= '0;
            bit_index <= 3'd5;
            fine <= 1'b0;
            ones <= '0;
            code <= RESET_CODE;
            half <= 1'b1;
            quarter <= 1'b1;
            cal_done <= 1'b0;
            null_level <= '0;
            moved_level <= '0;
            rank <= '0;
            moved_up <= 1'b0;
            moved_before <= 1'b0;
            vote_up <= 1'b0;
            vote_unanimous <= 1'b0;
            vote_firm <= 1'b0;
            vote_near <= 1'b0;
        end else begin
            case (state)
                SEARCH: begin
                    if (decision) begin
                        count <= '0;
                        ones <= '0;
                        if (fine) begin
                            half <= !keep;
                            state <= STEP;
                        end else begin
                            code[bit_index] <= keep;
                            if (bit_index == 3'd0) begin
                                fine <= 1'b1;
                                half <= 1'b0;
                            end else begin
                                code[bit_index - 1'b1] <= 1'b1;
                                bit_index <= bit_index - 1'b1;
                            end
                        end
                    end else begin
                        ones <= ones + {5'd0, count >= FIRST_FALL && fall_high}
                                     + {5'd0, count >= FIRST_RISE && rise_high};
                        count <= count + 1'b1;
                    end
                end

                STEP: begin
                    quarter <= 1'b0;
                    code <= stepped[6] ? 6'd63 : stepped[5:0];
                    null_level <= {code, 2'b11} - {5'd0, half, 1'b0};
                    state <= FINISH;
                end

                FINISH: begin
                    if (count == FINISH_CYCLES - 5'd1) begin
                        cal_done <= 1'b1;
                        count <= '0;
                        state <= IDLE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // Window opens: detect off and the code at the null
                IDLE: begin
                    if (track_high) begin
                        cal_done <= 1'b0;
                        {code, half, quarter} <= level_setting({1'b0, null_level});
                        count <= '0;
                        ones <= '0;
                        state <= VOTE;
                    end
                end

                VOTE: begin
                    if (!track_high) begin
                        {code, half, quarter} <= level_setting(shown_threshold);
                        cal_done <= 1'b1;
                        state <= IDLE;
                    end else if (decision) begin
                        vote_up <= votes >= TRACK_MAJORITY;
                        vote_unanimous <= votes == 6'd0 || votes == TRACK_SAMPLES;
                        vote_firm <= votes == 6'd1 || votes == TRACK_SAMPLES - 6'd1;
                        vote_near <= votes >= TRACK_NEAR_LOW && votes <= TRACK_NEAR_HIGH;
                        count <= '0;
                        ones <= '0;
                        state <= MOVE;
                    end else begin
                        ones <= ones + {5'd0, count >= FIRST_FALL && fall_high}
                                     + {5'd0, count >= FIRST_RISE && rise_high};
                        count <= count + 1'b1;
                    end
                end

                // The moved null is registered a cycle ahead of the code, to keep the step and its
                // saturation out of the path into the code.
                MOVE: begin
                    if (!track_high) begin
                        {code, half, quarter} <= level_setting(shown_threshold);
                        cal_done <= 1'b1;
                        state <= IDLE;
                    end else begin
                        moved_level <= next_level;
                        count <= '0;
                        state <= SETTLE;
                    end
                end

                // The step takes effect only once cal_done is back. Until then the vote's flags and
                // the rank hold, so next_rank is still the rank of this step.
                SETTLE: begin
                    if (!track_high) begin
                        {code, half, quarter} <= level_setting(shown_threshold);
                        cal_done <= 1'b1;
                        count <= '0;
                        state <= IDLE;
                    end else begin
                        if (count == '0) {code, half, quarter} <= level_setting(shown_threshold);
                        if (count == 5'(TRACK_SETTLE_CYCLES - 1)) begin
                            cal_done <= 1'b1;
                            null_level <= moved_level;
                            rank <= next_rank;
                            moved_up <= vote_up;
                            moved_before <= 1'b1;
                            count <= '0;
                            state <= HELD;
                        end else begin
                            count <= count + 1'b1;
                        end
                    end
                end

                // One step per assertion of track
                HELD: begin
                    if (!track_high) state <= IDLE;
                end

                default: state <= SEARCH;
            endcase
        end
    end

    // Code, half and quarter of a level, the code saturating at 63
    function automatic logic [7:0] level_setting(input logic [8:0] level);
        return {level[8] ? 6'd63 : level[7:2], !level[1], !level[0]};
    endfunction

endmodule
