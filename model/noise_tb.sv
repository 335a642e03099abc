// rms of the model's noise at the comparator, referred to the input

`timescale 1ns / 1ps

module noise_tb #(
    parameter real ZT_OHM = 3846.0,
    parameter real POLE1_HZ = 328.0e6,
    parameter real POLE2_HZ = 726.0e6,
    parameter real NOISE_A = 400.0e-9,
    parameter real STEP_NS = 0.01,
    parameter int SEED = 1,
    parameter real SETTLE_NS = 100.0,
    parameter real RUN_NS = 10000.0
);

    // Sampled every 0.1 ns from a start off the 1 ns grid, so every place in the noise's hold counts
    localparam real SAMPLE_NS = 0.1;
    localparam real START_NS = 0.003;

    real in = 0.0;
    logic sign;
    logic detect;
    real level;
    real sum;
    real squares;
    int samples;

    kasor_model #(
        .ZT_OHM(ZT_OHM), .POLE1_HZ(POLE1_HZ), .POLE2_HZ(POLE2_HZ), .OFFSET_A(0.0),
        .NOISE_A(NOISE_A), .SEED(SEED), .STEP_NS(STEP_NS)
    ) channel (
        .in(in), .trim(5'd16), .code(6'd27), .half(1'b1), .quarter(1'b0), .cal_done(1'b0),
        .sign(sign), .detect(detect)
    );

    initial begin
        sum = 0.0;
        squares = 0.0;
        samples = 0;
        #(SETTLE_NS + START_NS);
        repeat ($rtoi(RUN_NS / SAMPLE_NS)) begin
            level = channel.gain_out / ZT_OHM;
            sum += level;
            squares += level * level;
            samples++;
            #(SAMPLE_NS);
        end
        $display("variance_gain = %.6f", channel.noise_gain);
        $display("draw_rms_a = %.6e", channel.draw_a);
        $display("samples = %0d", samples);
        $display("mean_a = %.6e", sum / samples);
        $display("rms_a = %.6e", $sqrt(squares / samples - (sum / samples) ** 2));
        $finish;
    end

endmodule
