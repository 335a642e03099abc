// Power-up offset search of the Kasor channel.
//
// After reset is released the channel sits dark while we run a successive-approximation
// search over seven bits: the six DAC code bits, MSB first, and then the half-LSB cell, reading
// the limiter's sign through a two-flop synchroniser. Every trial is made with the quarter-LSB
// cell on, so the search ends within a quarter of an LSB of the null, and every bit is decided by
// a majority of nine samples because the input noise is close to an LSB. Then the quarter cell
// goes off, the code steps up by 10 LSB (saturating at 63) to set the detect threshold, and
// cal_done is asserted until the next reset.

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

    localparam int SETTLE_CYCLES = 2;
    localparam int FINISH_CYCLES = 4;
    localparam int SAMPLES = 9;
    localparam logic [5:0] RESET_CODE = 6'd32;
    localparam logic [5:0] THRESHOLD_STEP = 6'd10;

    // Samples start with the sign taken 20 ns after a trial is applied, which has passed the
    // two synchroniser flops by the time count reaches 3. They end on the decision edge.
    localparam int FIRST_SAMPLE = 3;
    localparam int DECISION = FIRST_SAMPLE + SAMPLES - 1;

    typedef enum logic [1:0] {SETTLE, SEARCH, STEP, FINISH} state_t;

    state_t state;
    logic [3:0] count;
    logic [2:0] bit_index;
    logic fine;
    logic [3:0] ones;
    logic [1:0] reset_sync;
    logic [1:0] sign_sync;
    logic search_rst_n;
    logic sign_high;
    logic keep;
    logic [6:0] stepped;

    // Reset: asserted at once, released on a clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign search_rst_n = reset_sync[1];

    // Sign synchroniser
    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) sign_sync <= 2'b00;
        else sign_sync <= {sign_sync[0], sign};
    end

    // Only a clean 1 counts as high. An unknown from a sign near balance reads as 0.
    always_comb begin
        if (sign_sync[1]) sign_high = 1'b1;
        else sign_high = 1'b0;
    end

    // The decision edge's own sample is the last of the nine
    assign keep = (ones + sign_high) > SAMPLES / 2;
    assign stepped = {1'b0, code} + {1'b0, THRESHOLD_STEP};

    // The last trial drops the half cell, which moves the correction up by half an LSB. A high
    // sign keeps it dropped.
    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            state <= SETTLE;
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
                SETTLE: begin
                    if (count == SETTLE_CYCLES - 1) begin
                        count <= '0;
                        state <= SEARCH;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SEARCH: begin
                    if (count == DECISION) begin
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
                        if (count >= FIRST_SAMPLE) ones <= ones + sign_high;
                        count <= count + 1'b1;
                    end
                end

                STEP: begin
                    quarter <= 1'b0;
                    code <= stepped[6] ? 6'd63 : stepped[5:0];
                    state <= FINISH;
                end

                FINISH: begin
                    if (count == FINISH_CYCLES - 1) cal_done <= 1'b1;
                    else count <= count + 1'b1;
                end

                default: state <= SETTLE;
            endcase
        end
    end

endmodule
