// Self-checking bench of the offset search around the channel's real-number model

`timescale 1ns / 1ps

module logic_bench;

    // DAC transfer, set here so that the expected codes do not follow the model's defaults
    localparam real LSB_A = 0.484e-6;
    localparam real CODE_ZERO = 26.5;

    localparam real NOISE_A = 400.0e-9;
    localparam int NOISE_SEED = 13;

    localparam int TOP_CODE = 63;
    localparam int THRESHOLD_STEP = 10;
    localparam int CAL_CYCLES = 97;
    localparam int CAL_LIMIT_CYCLES = 100;
    localparam int WAIT_LIMIT_CYCLES = 200;
    localparam int HOLD_CYCLES = 20;
    localparam real RESIDUAL_LIMIT_A = 0.5e-6;

    // A band this wide leaves the reference comparator low at every trial
    localparam real NEVER_HIGH = 1.0e6;

    typedef enum {CLEAN, NOISY, FORCED_X, FORCED_Z, BALANCE_X, VOTES} source_t;

    logic clk = 1'b0;
    logic rst_n;
    logic sign;
    logic [5:0] code;
    logic half;
    logic quarter;
    logic cal_done;
    logic sign_clean, detect_clean;
    logic sign_noisy, detect_noisy;

    source_t source = CLEAN;
    real offset_a = 0.0;
    real light_a = 0.0;
    real channel_in = 0.0;
    real null_code = CODE_ZERO;

    always #5 clk = !clk;

    kasor_search dut (
        .clk(clk), .rst_n(rst_n), .sign(sign),
        .code(code), .half(half), .quarter(quarter), .cal_done(cal_done)
    );

    kasor_model #(
        .OFFSET_A(0.0), .LSB_A(LSB_A), .CODE_ZERO(CODE_ZERO), .TRIP_V(0.0), .NOISE_A(0.0)
    ) clean (
        .in(channel_in), .code(code), .half(half), .quarter(quarter), .cal_done(cal_done),
        .sign(sign_clean), .detect(detect_clean)
    );

    kasor_model #(
        .OFFSET_A(0.0), .LSB_A(LSB_A), .CODE_ZERO(CODE_ZERO), .TRIP_V(0.0), .NOISE_A(NOISE_A),
        .NOISE_STEP_NS(1.0), .SEED(NOISE_SEED)
    ) noisy (
        .in(channel_in), .code(code), .half(half), .quarter(quarter), .cal_done(cal_done),
        .sign(sign_noisy), .detect(detect_noisy)
    );

    // Reference: DAC level in codes, and the ideal search over it
    function automatic real dac_level(input int trial_code, input bit trial_half, input bit trial_quarter);
        return trial_code - 0.5 * trial_half - 0.25 * trial_quarter;
    endfunction

    // The ideal comparator reads high while the trial lies below the null by more than band codes.
    // A band of 0.5 stands for a sign that is unknown near balance and must read as 0.
    function automatic bit reads_high(input real level, input real null_at, input real band);
        return level < null_at - band;
    endfunction

    task automatic ideal_search(input real null_at, input real band, output int found_code,
                                output bit found_half);
        found_code = 0;
        for (int b = 5; b >= 0; b--) begin
            if (reads_high(dac_level(found_code + (1 << b), 1'b1, 1'b1), null_at, band))
                found_code += 1 << b;
        end
        found_half = !reads_high(dac_level(found_code, 1'b0, 1'b1), null_at, band);
    endtask

    // Icarus 13 misreads $isunknown of a concatenation, so we test the XOR of the bits instead
    function automatic bit unknown(input logic [8:0] value);
        return (^value) === 1'bx;
    endfunction

    // Votes: sign driven sample by sample, on both clock edges. The first trial is applied on the
    // 2nd rising edge after rst_n is released, when the search leaves its own reset, and each
    // further trial when the one before has run its cycles. A trial of n cycles votes over the 2n - 5
    // edges from the falling edge after its 1st rising edge to the falling edge after its (n - 2)th.
    // Outside those edges sign reads the opposite of the trial's wanted bit, so that a sample taken
    // early or late shows. sign is set 2.5 ns ahead of the edge that samples it.
    localparam int FIRST_TRIAL_EDGE = 2;
    localparam int TRIALS = 7;

    function automatic int trial_cycles(input int trial);
        case (trial)
            0: return 7;
            1: return 8;
            2: return 9;
            3: return 11;
            4: return 14;
            5: return 18;
            default: return 23;
        endcase
    endfunction

    typedef enum {FIRST_AND_LAST, LAST_MAJORITY, FIRST_MAJORITY, FALLING_EDGES, ALL_WANTED} pattern_t;

    logic vote_sign = 1'b0;
    int released_edges = 0;
    bit [TRIALS-1:0] vote_bits;
    pattern_t vote_pattern;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) released_edges <= 0;
        else released_edges <= released_edges + 1;
    end

    // Sample s of a trial's count of samples: a wanted 1 gets the least majority of highs, and a
    // wanted 0 one high fewer, the same pattern inverted
    function automatic bit sample_high(input pattern_t pattern, input bit wanted, input int s,
                                       input int samples);
        int majority;
        bit high_for_one;
        majority = (samples + 1) / 2;
        case (pattern)
            FIRST_AND_LAST: high_for_one = s < majority || s == samples;
            LAST_MAJORITY: high_for_one = s >= majority;
            FIRST_MAJORITY: high_for_one = s <= majority;
            FALLING_EDGES: high_for_one = s % 2 == 1;
            default: return wanted;
        endcase
        return wanted ? high_for_one : !high_for_one;
    endfunction

    // Half edges count from release: 2P at the Pth rising edge, 2P + 1 at the falling edge after it
    function automatic logic vote_level(input int half_edge);
        int start;
        int position;
        int samples;
        bit wanted;
        if (rst_n !== 1'b1) return 1'b0;
        start = 2 * FIRST_TRIAL_EDGE;
        for (int trial = 0; trial < TRIALS; trial++) begin
            position = half_edge - start;
            if (position >= 0 && position < 2 * trial_cycles(trial)) begin
                wanted = vote_bits[TRIALS-1-trial];
                samples = 2 * trial_cycles(trial) - 5;
                if (position - 2 >= 1 && position - 2 <= samples)
                    return sample_high(vote_pattern, wanted, position - 2, samples);
                return !wanted;
            end
            start += 2 * trial_cycles(trial);
        end
        return 1'b0;
    endfunction

    always @(posedge clk) #2.5 vote_sign = vote_level(2 * released_edges + 1);
    always @(negedge clk) #2.5 vote_sign = vote_level(2 * released_edges + 2);

    // Sign into the search
    always @* begin
        case (source)
            CLEAN: sign = sign_clean;
            NOISY: sign = sign_noisy;
            FORCED_X: sign = 1'bx;
            FORCED_Z: sign = 1'bz;
            BALANCE_X: begin
                if (unknown({code, half, quarter, 1'b0})) sign = 1'bx;
                else if ((dac_level(code, half, quarter) - null_code) ** 2 < 0.25) sign = 1'bx;
                else sign = sign_clean;
            end
            VOTES: sign = vote_sign;
            default: sign = 1'bx;
        endcase
    end

    // Channel input: the offset is applied as a steady input current
    always @(offset_a or light_a) channel_in = light_a - offset_a;

    // Monitors
    int unknown_outputs = 0;
    int early_detects = 0;
    int detect_edges = 0;
    bit watching = 1'b0;
    logic [5:0] searched_code;
    logic searched_half;

    always @(negedge clk) begin
        if (watching && unknown({code, half, quarter, cal_done})) unknown_outputs++;
        if (quarter === 1'b1) begin
            searched_code = code;
            searched_half = half;
        end
    end

    always @(posedge detect_clean) begin
        detect_edges++;
        if (cal_done !== 1'b1) early_detects++;
    end

    always @(posedge detect_noisy) begin
        if (cal_done !== 1'b1) early_detects++;
    end

    // Bookkeeping
    int checks = 0;
    int failures = 0;
    int case_checks;
    int case_misses;
    string case_name;
    string failed_list[$];

    function automatic void check(input bit ok, input string what);
        checks++;
        case_checks++;
        if (!ok) begin
            failures++;
            case_misses++;
            $display("miss %s: %s", case_name, what);
        end
    endfunction

    task automatic begin_case(input string name);
        case_name = name;
        case_checks = 0;
        case_misses = 0;
    endtask

    task automatic end_case();
        if (case_misses == 0) begin
            $display("pass %s (%0d checks)", case_name, case_checks);
        end else begin
            $display("FAIL %s (%0d of %0d checks missed)", case_name, case_misses, case_checks);
            failed_list.push_back(case_name);
        end
    endtask

    function automatic real residual_a(input int searched, input bit with_half, input real null_at);
        return LSB_A * (dac_level(searched, with_half, 1'b0) - null_at);
    endfunction

    function automatic real abs_real(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Offset whose null lies at the given code (with half and quarter off)
    function automatic real offset_for(input real null_at);
        return LSB_A * (CODE_ZERO - null_at);
    endfunction

    task automatic set_null(input real null_at);
        null_code = null_at;
        offset_a = offset_for(null_at);
    endtask

    // Stimulus
    task automatic assert_reset();
        @(negedge clk);
        #2 rst_n = 1'b0;
        repeat (4) @(posedge clk);
    endtask

    task automatic calibrate(output int cycles, output bit timed_out);
        @(negedge clk) rst_n = 1'b1;
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < WAIT_LIMIT_CYCLES) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        timed_out = cal_done !== 1'b1;
    endtask

    task automatic check_reset_values(input string when);
        check(code === 6'd32, $sformatf("%s: code %0d, expected 32", when, code));
        check(half === 1'b1, $sformatf("%s: half %b, expected 1", when, half));
        check(quarter === 1'b1, $sformatf("%s: quarter %b, expected 1", when, quarter));
        check(cal_done === 1'b0, $sformatf("%s: cal_done %b, expected 0", when, cal_done));
    endtask

    // Timing and state after a calibration, whatever the expected code
    task automatic check_timing(input int cycles, input bit timed_out);
        check(!timed_out, $sformatf("no cal_done within %0d cycles", WAIT_LIMIT_CYCLES));
        check(cycles == CAL_CYCLES, $sformatf("cal_done after %0d cycles, expected %0d", cycles, CAL_CYCLES));
        check(cycles <= CAL_LIMIT_CYCLES, $sformatf("cal_done after %0d cycles, over 1 us", cycles));
        check(quarter === 1'b0, $sformatf("quarter %b after calibration, expected 0", quarter));
    endtask

    task automatic check_held();
        logic [8:0] settled;
        logic changed;
        settled = {code, half, quarter, cal_done};
        changed = 1'b0;
        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            #1;
            if ({code, half, quarter, cal_done} !== settled) changed = 1'b1;
        end
        check(!changed, $sformatf("outputs moved within %0d cycles after cal_done", HOLD_CYCLES));
    endtask

    // Dark after calibration: detect is high only where the step could not lift the trip above zero
    task automatic check_dark(input logic detect, input real threshold);
        check(detect === (threshold < 0.0),
              $sformatf("detect %b in the dark, expected %b with the trip at %.3f uA", detect,
                        threshold < 0.0, threshold * 1.0e6));
    endtask

    task automatic check_clean_run(input int unknown_before, input int early_before);
        check(unknown_outputs == unknown_before,
              $sformatf("%0d cycles with an unknown output", unknown_outputs - unknown_before));
        check(early_detects == early_before,
              $sformatf("%0d detect edges before cal_done", early_detects - early_before));
    endtask

    // Search against the reference. The residual and threshold windows apply where the null lies
    // inside the DAC's range and the step does not saturate.
    task automatic check_search(input real null_at, input real band, input bit in_range,
                                output real expected_threshold);
        int expected_code;
        bit expected_half;
        int stepped;
        real residual;
        real threshold;

        ideal_search(null_at, band, expected_code, expected_half);
        stepped = expected_code + THRESHOLD_STEP > TOP_CODE ? TOP_CODE : expected_code + THRESHOLD_STEP;
        expected_threshold = residual_a(stepped, expected_half, null_at);

        check(searched_code === expected_code[5:0],
              $sformatf("searched code %0d, expected %0d", searched_code, expected_code));
        check(searched_half === expected_half,
              $sformatf("searched half %b, expected %b", searched_half, expected_half));
        check(code === stepped[5:0], $sformatf("code %0d after the step, expected %0d", code, stepped));
        check(half === expected_half, $sformatf("half %b after the step, expected %b", half, expected_half));

        if (in_range) begin
            residual = residual_a(searched_code, searched_half, null_at);
            check(abs_real(residual) <= 0.25 * LSB_A + 1.0e-12,
                  $sformatf("residual %.3f uA, over a quarter LSB", residual * 1.0e6));
        end
        if (in_range && expected_code + THRESHOLD_STEP <= TOP_CODE) begin
            threshold = residual_a(code, half, null_at);
            check(abs_real(threshold - THRESHOLD_STEP * LSB_A) <= 0.25 * LSB_A + 1.0e-12,
                  $sformatf("threshold %.3f uA, not within a quarter LSB of 10 LSB", threshold * 1.0e6));
        end
    endtask

    // One whole calibration from reset with a given sign source
    task automatic run_case(input string name, input real null_at, input source_t from,
                            input real band, input bit in_range);
        real threshold;
        int cycles;
        bit timed_out;
        int unknown_before;
        int early_before;

        begin_case(name);
        assert_reset();
        source = from;
        set_null(null_at);
        unknown_before = unknown_outputs;
        early_before = early_detects;
        calibrate(cycles, timed_out);
        check_timing(cycles, timed_out);
        check_search(null_at, band, in_range, threshold);
        check_held();
        check_dark(detect_clean, threshold);
        check_clean_run(unknown_before, early_before);
        end_case();
    endtask

    // Noisy sign: only the residual is bounded, since the code depends on the noise
    task automatic run_noisy_case(input string name, input real null_at);
        int cycles;
        bit timed_out;
        int unknown_before;
        int early_before;
        int stepped;
        real residual;
        int ideal_code;
        bit ideal_half;

        begin_case(name);
        assert_reset();
        source = NOISY;
        set_null(null_at);
        unknown_before = unknown_outputs;
        early_before = early_detects;
        calibrate(cycles, timed_out);
        check_timing(cycles, timed_out);
        residual = residual_a(searched_code, searched_half, null_at);
        ideal_search(null_at, 0.0, ideal_code, ideal_half);
        $display("%s: searched code %0d half %b, residual %.3f uA (noiseless: code %0d half %b)", case_name,
                 searched_code, searched_half, residual * 1.0e6, ideal_code, ideal_half);
        check(abs_real(residual) <= RESIDUAL_LIMIT_A,
              $sformatf("residual %.3f uA at code %0d half %b, over 0.5 uA", residual * 1.0e6,
                        searched_code, searched_half));
        stepped = searched_code + THRESHOLD_STEP > TOP_CODE ? TOP_CODE : searched_code + THRESHOLD_STEP;
        check(code === stepped[5:0], $sformatf("code %0d after the step, expected %0d", code, stepped));
        check_held();
        check_dark(detect_noisy, residual_a(stepped, searched_half, null_at));
        check_clean_run(unknown_before, early_before);
        end_case();
    endtask

    // Reset asserted partway, then a full search on another offset
    task automatic run_reset_case(input string name, input real first_null, input int reset_after,
                                  input real second_null, input bit in_range);
        real threshold;
        int cycles;
        bit timed_out;
        int unknown_before;
        int early_before;

        begin_case(name);
        assert_reset();
        source = CLEAN;
        set_null(first_null);
        unknown_before = unknown_outputs;
        early_before = early_detects;
        @(negedge clk) rst_n = 1'b1;
        repeat (reset_after) @(posedge clk);
        #3 rst_n = 1'b0;
        #1 check_reset_values("at once");
        repeat (5) @(posedge clk);
        #1 check_reset_values("with reset held");

        set_null(second_null);
        calibrate(cycles, timed_out);
        check_timing(cycles, timed_out);
        check_search(second_null, 0.0, in_range, threshold);
        check_held();
        check_dark(detect_clean, threshold);
        check_clean_run(unknown_before, early_before);
        end_case();
    endtask

    // Light on through reset and search: detect must wait for cal_done
    task automatic run_light_case(input string name, input real light);
        real threshold;
        int cycles;
        bit timed_out;
        int early_before;
        int edges_before;
        real null_at;

        begin_case(name);
        assert_reset();
        source = CLEAN;
        set_null(CODE_ZERO);
        light_a = light;
        null_at = CODE_ZERO + light / LSB_A;
        early_before = early_detects;
        edges_before = detect_edges;
        calibrate(cycles, timed_out);
        check_timing(cycles, timed_out);
        check_search(null_at, 0.0, 1'b0, threshold);
        repeat (3) @(posedge clk);
        #1;
        check(early_detects == early_before,
              $sformatf("%0d detect edges before cal_done", early_detects - early_before));
        check(detect_edges - edges_before == 1,
              $sformatf("%0d detect edges after cal_done, expected 1", detect_edges - edges_before));
        light_a = 0.0;
        end_case();
    endtask

    // Pulses after a calibration at zero offset
    task automatic run_pulse_case(input string name);
        int edges_before;

        run_case(name, CODE_ZERO, CLEAN, 0.0, 1'b1);
        begin_case({name, " pulses"});
        edges_before = detect_edges;
        #7 light_a = 10.0e-6;
        #4 light_a = 0.0;
        #40;
        check(detect_edges - edges_before == 1,
              $sformatf("%0d detect edges for a 10 uA pulse, expected 1", detect_edges - edges_before));
        edges_before = detect_edges;
        light_a = 3.0e-6;
        #4 light_a = 0.0;
        #40;
        check(detect_edges - edges_before == 0,
              $sformatf("%0d detect edges for a 3 uA pulse, expected 0", detect_edges - edges_before));
        end_case();
    endtask

    // Majority votes: the wanted bit of each trial has the least majority of its samples, or one
    // high fewer
    task automatic run_vote_case(input string name, input bit [TRIALS-1:0] bits, input pattern_t pattern);
        int cycles;
        bit timed_out;
        int unknown_before;
        int expected_code;
        int stepped;

        begin_case(name);
        assert_reset();
        set_null(CODE_ZERO);
        vote_bits = bits;
        vote_pattern = pattern;
        source = VOTES;
        unknown_before = unknown_outputs;
        calibrate(cycles, timed_out);
        check_timing(cycles, timed_out);
        expected_code = bits[TRIALS-1:1];
        stepped = expected_code + THRESHOLD_STEP > TOP_CODE ? TOP_CODE : expected_code + THRESHOLD_STEP;
        check(searched_code === expected_code[5:0],
              $sformatf("searched code %0d, expected %0d", searched_code, expected_code));
        check(searched_half === !bits[0], $sformatf("searched half %b, expected %b", searched_half, !bits[0]));
        check(code === stepped[5:0], $sformatf("code %0d after the step, expected %0d", code, stepped));
        check(unknown_outputs == unknown_before,
              $sformatf("%0d cycles with an unknown output", unknown_outputs - unknown_before));
        source = CLEAN;
        end_case();
    endtask

    // Cases
    real sweep[$] = '{-6.0, -0.9, -0.5, 0.2, 0.8, 3.4, 7.2, 7.8, 12.6, 15.2, 15.8, 20.3, 24.4, 26.5,
                      29.2, 29.8, 31.5, 33.6, 38.2, 38.8, 44.4, 47.6, 52.2, 53.2, 53.8, 55.3,
                      58.6, 62.2, 62.8, 63.1, 63.6, 70.0};
    real noisy_nulls[$] = '{3.7, 11.3, 18.9, 26.5, 33.2, 40.6, 47.4, 52.9};

    function automatic bit inside_range(input real null_at);
        return null_at > -0.75 && null_at <= TOP_CODE + 0.25;
    endfunction

    initial begin
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        watching = 1'b1;

        foreach (sweep[i])
            run_case($sformatf("null_at_%.1f", sweep[i]), sweep[i], CLEAN, 0.0, inside_range(sweep[i]));

        run_case("sign_x", 20.3, FORCED_X, NEVER_HIGH, 1'b0);
        run_case("sign_z", 44.4, FORCED_Z, NEVER_HIGH, 1'b0);
        run_case("sign_x_near_balance_20.3", 20.3, BALANCE_X, 0.5, 1'b0);
        run_case("sign_x_near_balance_44.6", 44.6, BALANCE_X, 0.5, 1'b0);

        run_vote_case("votes_first_and_last", 7'b1011001, FIRST_AND_LAST);
        run_vote_case("votes_first_and_last_inverted", 7'b0100110, FIRST_AND_LAST);
        run_vote_case("votes_middle", 7'b1101010, LAST_MAJORITY);
        run_vote_case("votes_all_high", 7'b1111111, ALL_WANTED);
        run_vote_case("votes_all_low", 7'b0000000, ALL_WANTED);
        run_vote_case("votes_middle_inverted", 7'b0010101, LAST_MAJORITY);
        run_vote_case("votes_first_majority", 7'b1010011, FIRST_MAJORITY);
        run_vote_case("votes_first_majority_inverted", 7'b0101100, FIRST_MAJORITY);
        run_vote_case("votes_falling_edges", 7'b1001101, FALLING_EDGES);
        run_vote_case("votes_falling_edges_inverted", 7'b0110010, FALLING_EDGES);

        foreach (noisy_nulls[i])
            run_noisy_case($sformatf("noisy_null_at_%.1f", noisy_nulls[i]), noisy_nulls[i]);

        run_reset_case("reset_mid_search", 20.3, 40, 44.4, 1'b1);
        run_reset_case("reset_in_half_decision", 7.8, 84, 33.6, 1'b1);
        run_reset_case("reset_after_cal_done", 12.6, 120, 58.6, 1'b1);
        run_reset_case("reset_in_settle", 62.8, 3, 0.8, 1'b1);

        run_light_case("light_through_search", 20.0e-6);
        run_pulse_case("zero_offset");

        if (failed_list.size() == 0) begin
            $display("every case passed");
        end else begin
            $display("failing cases:");
            foreach (failed_list[i]) $display("  %s", failed_list[i]);
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // A run that hangs has failed
    initial begin
        #200000;
        $fatal(1, "logic bench still running at 200 us");
    end

endmodule
