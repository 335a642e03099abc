// Real-number model of the Kasor receiver channel.
//
// The photodiode current, less the input-referred trip of the channel and the DAC's correction,
// passes through the transimpedance and its two poles to the comparator, whose sign reaches the
// pins after the fixed delay of the limiter and buffer. detect is sign gated by cal_done, and
// while detect is high the hysteresis cell lowers the trip. Currents are in amperes, times in ns.
// The defaults are the model bench's figures at tt.

`timescale 1ns / 1ps

module kasor_model #(
    parameter real ZT_OHM = 3846.0,        // transimpedance at the gain-stage output
    parameter real POLE1_HZ = 328.0e6,     // -3 dB frequency of the chain
    parameter real POLE2_HZ = 726.0e6,     // higher poles, lumped by their group delay
    parameter real OFFSET_A = 0.0,         // input current at which sign rises with no correction
    parameter real LSB_A = 0.484e-6,       // DAC step, input referred
    parameter real CODE_ZERO = 26.5,       // code of no correction with half and quarter off
    parameter real HYSTERESIS_A = 1.93e-6, // trip lowered while detect is high
    parameter real TRIP_V = 0.0,           // comparator trip at the gain-stage output
    parameter real DELAY_NS = 0.99,        // limiter and buffer, gain-stage crossing to pin
    parameter real NOISE_A = 0.0,          // input noise, rms, redrawn every NOISE_STEP_NS
    parameter real NOISE_STEP_NS = 1.0,
    parameter int SEED = 1,
    parameter real STEP_NS = 0.01
) (
    input  real        in,
    input  logic [5:0] code,
    input  logic       half,
    input  logic       quarter,
    input  logic       cal_done,
    output logic       sign,
    output logic       detect
);

    localparam real PI = 3.141592653589793;

    // exact one-pole steps at STEP_NS
    localparam real DECAY1 = $exp(-2.0 * PI * POLE1_HZ * STEP_NS * 1.0e-9);
    localparam real DECAY2 = $exp(-2.0 * PI * POLE2_HZ * STEP_NS * 1.0e-9);

    real correction;
    real error;
    real noise;
    real first;
    real gain_out;
    logic decision;
    int seed;

    // DAC: the half and quarter cells take from the correction
    always @* begin
        correction = LSB_A * ($itor(code) - (half === 1'b1 ? 0.5 : 0.0)
                              - (quarter === 1'b1 ? 0.25 : 0.0) - CODE_ZERO);
    end

    // input noise, a fresh Gaussian draw every NOISE_STEP_NS
    initial begin
        seed = SEED;
        noise = 0.0;
        if (NOISE_A > 0.0) begin
            forever begin
                noise = NOISE_A * $dist_normal(seed, 0, 1000000) / 1.0e6;
                #(NOISE_STEP_NS);
            end
        end
    end

    // transimpedance and its two poles
    initial begin
        first = 0.0;
        gain_out = 0.0;
        decision = 1'b0;
        forever begin
            #(STEP_NS);
            error = in + noise - OFFSET_A - correction + (detect === 1'b1 ? HYSTERESIS_A : 0.0);
            first = DECAY1 * first + (1.0 - DECAY1) * ZT_OHM * error;
            gain_out = DECAY2 * gain_out + (1.0 - DECAY2) * first;
            decision = gain_out > TRIP_V;
        end
    end

    // limiter and buffer
    initial sign = 1'b0;
    always @(decision) sign <= #(DELAY_NS) decision;

    assign detect = sign & (cal_done === 1'b1);

endmodule
