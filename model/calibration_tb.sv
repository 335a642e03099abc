// Calibrations of the search logic around the model, over offsets and noise seeds

`timescale 1ns / 1ps

`include "kasor_model_parameters.svh"

module calibration_tb #(
    parameter int LANES = 16,
    parameter int FIRST_SEED = 1,
    parameter real SHIFT_FIRST_A = -10.0e-6,
    parameter real SHIFT_STEP_A = 0.2e-6,
    parameter int SHIFT_COUNT = 101,
    parameter real STEP_NS = 0.01
);

    localparam real CLOCK_NS = 10.0;
    localparam real RESET_NS = 50.0;
    localparam real RELEASE_NS = 3.0;
    localparam real TIMEOUT_NS = 2000.0;

    logic clk;
    logic rst_n;
    real in;
    real shift;
    real released;
    logic [LANES-1:0] done;
    int rows;
    event report;

    initial clk = 1'b0;
    always #(CLOCK_NS / 2) clk = !clk;

    // Each lane is one channel with its own noise seed, all lanes on the same offset
    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        logic [5:0] code;
        logic half;
        logic quarter;
        logic cal_done;
        logic sign;
        logic detect;
        logic [5:0] searched_code;
        logic searched_half;
        real ready;

        kasor_search search (
            .clk(clk), .rst_n(rst_n), .sign(sign), .track(1'b0),
            .code(code), .half(half), .quarter(quarter), .cal_done(cal_done)
        );

        kasor_model #(`KASOR_MODEL_PARAMETERS, .NOISE_A(`KASOR_MODEL_NOISE_A),
                      .SEED(FIRST_SEED + lane), .STEP_NS(STEP_NS)) channel (
            .in(in), .trim(5'(`KASOR_MODEL_TRIM)), .code(code), .half(half), .quarter(quarter), .cal_done(cal_done),
            .sign(sign), .detect(detect)
        );

        // the searched setting is the last one seen with the quarter cell still on
        always @(negedge clk) begin
            if (quarter === 1'b1 && cal_done === 1'b0) begin
                searched_code = code;
                searched_half = half;
            end
        end

        always @(posedge cal_done) ready = $realtime;

        // lane, offset shift, searched code and half, final code and half, calibration time
        always @(report) begin
            $display("calibration %0d %.6e %0d %0d %0d %0d %.3f", lane, shift, searched_code,
                     searched_half, code, half, cal_done === 1'b1 ? ready - released : -1.0);
            rows++;
        end

        assign done[lane] = cal_done === 1'b1;
    end

    initial begin
        rst_n = 1'b0;
        in = 0.0;
        rows = 0;
        for (int step = 0; step < SHIFT_COUNT; step++) begin
            shift = SHIFT_FIRST_A + step * SHIFT_STEP_A;
            in = -shift;
            rst_n = 1'b0;
            #(RESET_NS);
            @(posedge clk);
            #(RELEASE_NS);
            rst_n = 1'b1;
            released = $realtime;

            fork
                wait (&done);
                #(TIMEOUT_NS);
            join_any
            disable fork;
            #(CLOCK_NS);
            -> report;
            #(CLOCK_NS);
        end
        $display("rows = %0d", rows);
        $finish;
    end

endmodule
