// Background tracking of the search logic around the model, over ramps of background light

`timescale 1ns / 1ps

`include "kasor_model_parameters.svh"

module track_tb #(
    parameter int LANES = 4,
    parameter int FIRST_SEED = 1,
    parameter real STEP_NS = 0.05
);

    localparam real CLOCK_NS = 10.0;
    localparam real RESET_NS = 50.0;
    localparam real RELEASE_NS = 3.0;
    localparam real CAL_LIMIT_NS = 2000.0;

    // Records: a triangle of background light between 0 and SPAN_A at each rate, once starting
    // upward from 0 and once downward from SPAN_A, with a window every microsecond
    localparam int RATES = 6;
    localparam real SPAN_A = 20.0e-6;
    localparam real RECORD_NS = 100000.0;
    localparam real SETTLE_NS = 10000.0;
    localparam real WINDOW_PERIOD_NS = 1000.0;
    localparam int WINDOW_HIGH_CYCLES = 22;
    localparam real SAMPLE_NS = 10.0;

    // The null sits near code 3 with no background, so that the threshold stays below code 63
    // over the whole span at the smallest LSB
    localparam real NULL_CODE = 3.0;

    localparam real THRESHOLD_LOW_A = 4.0e-6;
    localparam real THRESHOLD_HIGH_A = 6.0e-6;

    real rates_ua_per_us[RATES] = '{0.1, 0.2, 0.3, 0.5, 0.7, 1.0};

    logic clk;
    logic rst_n;
    logic track;
    real base_a;
    real background_a;
    real in;
    real rate_a_per_ns;
    bit start_up;
    bit ramping;
    bit recording;
    bit rising;
    realtime ramp_start;
    logic [LANES-1:0] done;
    event report;

    initial clk = 1'b0;
    always #(CLOCK_NS / 2) clk = !clk;

    // Triangle of background, folded between 0 and SPAN_A
    always #1 begin
        real travelled;
        real folded;
        if (ramping) begin
            travelled = rate_a_per_ns * ($realtime - ramp_start);
            folded = travelled - 2.0 * SPAN_A * $floor(travelled / (2.0 * SPAN_A));
            rising = (folded < SPAN_A) == start_up;
            if (folded > SPAN_A) folded = 2.0 * SPAN_A - folded;
            background_a = start_up ? folded : SPAN_A - folded;
        end
        in = base_a + background_a;
    end

    // Each lane is one channel with its own noise seed, all lanes on the same light
    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        logic [5:0] code;
        logic half;
        logic quarter;
        logic cal_done;
        logic sign;
        logic detect;
        real least[2];
        real greatest[2];
        int outside[2];
        int samples[2];

        kasor_search search (
            .clk(clk), .rst_n(rst_n), .sign(sign), .track(track),
            .code(code), .half(half), .quarter(quarter), .cal_done(cal_done)
        );

        kasor_model #(`KASOR_MODEL_PARAMETERS, .NOISE_A(`KASOR_MODEL_NOISE_A),
                      .SEED(FIRST_SEED + lane), .STEP_NS(STEP_NS)) channel (
            .in(in), .trim(5'(`KASOR_MODEL_TRIM)), .code(code), .half(half), .quarter(quarter), .cal_done(cal_done),
            .sign(sign), .detect(detect)
        );

        // Threshold above the background: the input current at which sign rises at the present
        // setting, from the model's own transfer, less the present input
        always #(SAMPLE_NS) begin
            real above;
            if (recording && cal_done === 1'b1) begin
                above = channel.OFFSET_A + channel.correction - in;
                if (above < least[rising]) least[rising] = above;
                if (above > greatest[rising]) greatest[rising] = above;
                if (above < THRESHOLD_LOW_A || above > THRESHOLD_HIGH_A) outside[rising]++;
                samples[rising]++;
            end
        end

        always @(report) begin
            for (int direction = 1; direction >= 0; direction--) begin
                $display("track %0d %.2f %s %s %.4e %.4e %0d %0d", lane, rate_a_per_ns * 1.0e9,
                         start_up ? "up" : "down", direction ? "up" : "down", least[direction],
                         greatest[direction], outside[direction], samples[direction]);
            end
            for (int direction = 0; direction < 2; direction++) begin
                least[direction] = 1.0;
                greatest[direction] = -1.0;
                outside[direction] = 0;
                samples[direction] = 0;
            end
        end

        initial begin
            for (int direction = 0; direction < 2; direction++) begin
                least[direction] = 1.0;
                greatest[direction] = -1.0;
                outside[direction] = 0;
                samples[direction] = 0;
            end
        end

        assign done[lane] = cal_done === 1'b1;
    end

    // Windows every microsecond while the ramp runs
    initial begin
        track = 1'b0;
        forever begin
            @(posedge clk);
            if (ramping && $realtime - ramp_start >= 0.0
                && ($rtoi(($realtime - ramp_start) / CLOCK_NS) % $rtoi(WINDOW_PERIOD_NS / CLOCK_NS)) == 0) begin
                #2 track = 1'b1;
                repeat (WINDOW_HIGH_CYCLES) @(posedge clk);
                #2 track = 1'b0;
            end
        end
    end

    initial begin
        rst_n = 1'b0;
        base_a = 0.0;
        background_a = 0.0;
        ramping = 1'b0;
        recording = 1'b0;
        rising = 1'b1;
        rate_a_per_ns = 0.0;
        for (int record = 0; record < 2 * RATES; record++) begin
            rate_a_per_ns = rates_ua_per_us[record / 2] * 1.0e-9;
            start_up = record % 2 == 0;
            rising = start_up;

            // Calibration in the dark, with the background where the ramp starts
            base_a = lanes[0].channel.OFFSET_A + lanes[0].channel.LSB_A * (NULL_CODE - lanes[0].channel.CODE_ZERO);
            background_a = start_up ? 0.0 : SPAN_A;
            rst_n = 1'b0;
            #(RESET_NS);
            @(posedge clk);
            #(RELEASE_NS);
            rst_n = 1'b1;
            fork
                wait (&done);
                #(CAL_LIMIT_NS);
            join_any
            disable fork;
            if (!(&done)) $display("calibration not finished at record %0d", record);

            // Ramp, recorded after the first settling
            @(posedge clk);
            ramp_start = $realtime + 1.0;
            ramping = 1'b1;
            #(SETTLE_NS);
            recording = 1'b1;
            #(RECORD_NS - SETTLE_NS);
            recording = 1'b0;
            ramping = 1'b0;
            -> report;
            #(CLOCK_NS);
        end
        $display("records = %0d", 2 * RATES);
        $finish;
    end

endmodule
