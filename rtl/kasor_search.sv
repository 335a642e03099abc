// Power-up offset search of the Kasor channel.
//
// After reset is released the channel sits dark while we run a successive-approximation search
// over seven bits, the six DAC code bits MSB first and then the half-LSB cell, with the quarter-LSB
// cell on for every trial so that the search ends within a quarter of an LSB of the null. The input
// noise is close to an LSB, so each bit is a majority vote over samples of the limiter's sign taken
// on both clock edges, from 9 on the MSB to 41 on the half cell, where the null is near. Then the
// quarter cell goes off, the code steps up by 10 LSB (saturating at 63) to set the detect
// threshold, and cal_done is asserted until the next reset.

`timescale 1ns / 1ps

module kasor_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sign,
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

    typedef enum logic [1:0] {SEARCH, STEP, FINISH} state_t;

    state_t state;
    logic [4:0] count;
    logic [4:0] cycles;
    logic [2:0] bit_index;
    logic fine;
    logic [5:0] ones;
    logic [1:0] reset_sync;
    logic [1:0] rise_sync;
    logic fall_sample;
    logic search_rst_n;
    logic rise_synced;
    logic fall_synced;
    logic rise_high;
    logic fall_high;
    logic [5:0] votes;
    logic decision;
    logic keep;
    logic [6:0] stepped;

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

    // Only a clean 1 counts as high. An unknown from a sign near balance reads as 0.
    assign rise_synced = rise_sync[1];

    always_comb begin
        rise_high = 1'b0;
        fall_high = 1'b0;
        if (rise_synced) rise_high = 1'b1;
        if (fall_synced) fall_high = 1'b1;
    end

    // Trial length
    always_comb begin
        if (fine) begin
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
                    state <= FINISH;
                end

                FINISH: begin
                    if (count == FINISH_CYCLES - 5'd1) cal_done <= 1'b1;
                    else count <= count + 1'b1;
                end

                default: state <= SEARCH;
            endcase
        end
    end

endmodule
