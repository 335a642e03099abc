// Model's detect delay for the 10 uA pulse, at the threshold code of its own static search

`timescale 1ns / 1ps

`include "kasor_model_parameters.svh"

module pulse_tb;

    localparam real PULSE_A = 10.0e-6;
    localparam real EDGE_NS = 0.5;
    localparam real TOP_NS = 3.5;
    localparam real PULSE_START_NS = 1000.0;
    localparam real TRIAL_NS = 50.0;
    localparam real EDGE_STEP_NS = 0.01;
    localparam int THRESHOLD_STEP = 10;

    real in;
    logic [5:0] code;
    logic half;
    logic quarter;
    logic cal_done;
    logic sign;
    logic detect;
    int wave;

    kasor_model #(`KASOR_MODEL_PARAMETERS) channel (
        .in(in), .trim(5'(`KASOR_MODEL_TRIM)), .code(code), .half(half), .quarter(quarter), .cal_done(cal_done),
        .sign(sign), .detect(detect)
    );

    // Static search as the logic runs it, without noise: the quarter cell on, six code bits MSB
    // first with half on, then half as a seventh bit, each kept while sign is high
    initial begin
        code = 6'd0;
        half = 1'b1;
        quarter = 1'b1;
        cal_done = 1'b0;
        in = 0.0;
        #(TRIAL_NS);
        for (int index = 5; index >= 0; index--) begin
            code[index] = 1'b1;
            #(TRIAL_NS);
            if (sign !== 1'b1) code[index] = 1'b0;
        end
        half = 1'b0;
        #(TRIAL_NS);
        if (sign !== 1'b1) half = 1'b1;

        // threshold step
        quarter = 1'b0;
        code = (code > 6'd63 - THRESHOLD_STEP) ? 6'd63 : code + THRESHOLD_STEP;
        cal_done = 1'b1;
        $display("model_code = %0d", code);
        $display("model_half = %0d", half);
        if ($realtime >= PULSE_START_NS - TRIAL_NS) $fatal(1, "the search ran into the pulse");
    end

    // 4 ns pulse with 0.5 ns edges, the photodiode source of the channel bench
    initial begin
        #(PULSE_START_NS);
        for (real time_ns = 0.0; time_ns < EDGE_NS; time_ns += EDGE_STEP_NS) begin
            in = PULSE_A * time_ns / EDGE_NS;
            #(EDGE_STEP_NS);
        end
        in = PULSE_A;
        #(TOP_NS);
        for (real time_ns = 0.0; time_ns < EDGE_NS; time_ns += EDGE_STEP_NS) begin
            in = PULSE_A * (1.0 - time_ns / EDGE_NS);
            #(EDGE_STEP_NS);
        end
        in = 0.0;
        #(40.0);
        $fclose(wave);
        $finish;
    end

    // detect as time in seconds and level, each change written as a vertical step
    initial begin
        wave = $fopen("model_detect.txt", "w");
        if (wave == 0) $fatal(1, "cannot write model_detect.txt");
        $display("pulse_start_ns = %0.3f", PULSE_START_NS);
        $fdisplay(wave, "%.6e %0d", 0.0, 0);
    end

    always @(detect) begin
        $fdisplay(wave, "%.6e %0d", $realtime * 1.0e-9, detect === 1'b1 ? 0 : 1);
        $fdisplay(wave, "%.6e %0d", $realtime * 1.0e-9, detect === 1'b1 ? 1 : 0);
    end

endmodule
