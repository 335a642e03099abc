// Real-number model of the Kasor receiver channel.
//
// The photodiode current, less the input-referred trip of the channel and the DAC's correction,
// passes through the transimpedance and its two poles to the comparator, whose sign reaches the
// pins after the fixed delay of the limiter and buffer. detect is sign gated by cal_done, and
// while detect is high two hysteresis cells lower the trip, one at the input and a fast one at the
// comparator. The DAC's trim scales its LSB and its hysteresis cell together. Currents are in
// amperes, times in ns.
// The defaults are the model bench's figures at tt.

`timescale 1ns / 1ps

module kasor_model #(
    parameter real ZT_OHM = 3846.0,        // transimpedance at the gain-stage output
    parameter real POLE1_HZ = 328.0e6,     // -3 dB frequency to the comparator's input
    parameter real POLE2_HZ = 726.0e6,     // higher poles, lumped by their group delay
    parameter real OFFSET_A = 0.0,         // input current at which sign rises with no correction
    parameter real LSB_A = 0.484e-6,       // DAC step, input referred, at trim TRIM_REF
    parameter real CODE_ZERO = 26.5,       // code of no correction with half and quarter off
    parameter real HYSTERESIS_A = 0.97e-6, // trip lowered at the input while detect is high, at TRIM_REF
    parameter real FAST_HYSTERESIS_A = 1.2e-6, // and at the comparator, input referred
    parameter real TRIP_V = 0.0,           // comparator trip at the gain-stage output
    parameter real DELAY_NS = 0.99,        // buffer, comparator-input crossing to pin
    parameter real NOISE_A = 0.0,          // input-referred noise at the comparator, rms
    parameter real NOISE_STEP_NS = 1.0,
    parameter int SEED = 1,
    parameter real STEP_NS = 0.01,
    parameter int TRIM_BASE = 53,          // fixed diode units of the DAC's reference
    parameter int TRIM_REF = 16            // trim code at which LSB_A and HYSTERESIS_A hold
) (
    input  real        in,
    input  logic [4:0] trim,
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

    real trim_scale;
    real correction;
    real error;
    real noise;
    real noise_gain;
    real draw_a;
    real first;
    real gain_out;
    logic decision;
    int seed;

    // Trim: each code adds a diode unit to the reference, which lowers the unit current. An
    // unknown trim is taken as TRIM_REF, so that a bench that leaves the pins open sees the
    // corner's own LSB.
    always @* begin
        if ($isunknown(trim)) trim_scale = 1.0;
        else trim_scale = $itor(TRIM_BASE + TRIM_REF) / $itor(TRIM_BASE + trim);
    end

    // DAC: the half and quarter cells take from the correction
    always @* begin
        correction = LSB_A * trim_scale * ($itor(code) - (half === 1'b1 ? 0.5 : 0.0)
                                           - (quarter === 1'b1 ? 0.25 : 0.0) - CODE_ZERO);
    end

    // Variance gain of the two poles for noise held over NOISE_STEP_NS, averaged over the place
    // in the hold. Each draw is scaled by it so that NOISE_A is the rms at gain_out / ZT_OHM, and
    // not the rms before the poles, which only about 70 % of reaches the comparator.
    function automatic real held_noise_gain();
        int hold;
        int steps;
        real stage1;
        real stage2;
        real sums[$];
        real total;
        real block;

        hold = $rtoi(NOISE_STEP_NS / STEP_NS + 0.5);
        if (hold < 1) hold = 1;

        // step response H(k), the running sum of the impulse response, until it has settled
        stage1 = 0.0;
        stage2 = 0.0;
        steps = 0;
        while (steps < hold || 1.0 - stage2 > 1.0e-9) begin
            stage1 = DECAY1 * stage1 + (1.0 - DECAY1);
            stage2 = DECAY2 * stage2 + (1.0 - DECAY2) * stage1;
            sums.push_back(stage2);
            steps++;
        end

        // at phase j the held draws cover lags 0 to j, then blocks of hold lags each
        total = 0.0;
        for (int phase = 0; phase < hold; phase++) begin
            total += sums[phase] ** 2;
            for (int last = phase + hold; last - hold < steps - 1; last += hold) begin
                block = (last < steps ? sums[last] : 1.0) - sums[last - hold];
                total += block ** 2;
            end
        end
        return total / hold;
    endfunction

    // input noise, a fresh Gaussian draw every NOISE_STEP_NS
    initial begin
        seed = SEED;
        noise = 0.0;
        noise_gain = 1.0;
        draw_a = 0.0;
        if (NOISE_A > 0.0) begin
            noise_gain = held_noise_gain();
            draw_a = NOISE_A / $sqrt(noise_gain);
            forever begin
                noise = draw_a * $dist_normal(seed, 0, 1000000) / 1.0e6;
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
            error = in + noise - OFFSET_A - correction
                    + (detect === 1'b1 ? HYSTERESIS_A * trim_scale : 0.0);
            first = DECAY1 * first + (1.0 - DECAY1) * ZT_OHM * error;
            gain_out = DECAY2 * gain_out + (1.0 - DECAY2) * first;
            decision = gain_out > TRIP_V - (detect === 1'b1 ? ZT_OHM * FAST_HYSTERESIS_A : 0.0);
        end
    end

    // limiter and buffer
    initial sign = 1'b0;
    always @(decision) sign <= #(DELAY_NS) decision;

    assign detect = sign & (cal_done === 1'b1);

endmodule
