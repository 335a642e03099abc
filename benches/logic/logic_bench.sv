// Self-checking bench of the offset search around the channel's real-number model

`timescale 1ns / 1ps

module logic_bench;

    // DAC transfer, set here so that the expected codes do not follow the model's defaults
    localparam real LSB_A = 0.484e-6;
    localparam real CODE_ZERO = 26.5;
    localparam logic [4:0] TRIM = 5'd16;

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

    typedef enum {CLEAN, NOISY, FORCED_X, FORCED_Z, BALANCE_X, VOTES, TRACK_VOTES} source_t;

    logic clk = 1'b0;
    logic rst_n;
    logic sign;
    logic track = 1'b0;
    logic [5:0] code;
    logic half;
    logic quarter;
    logic cal_done;
    logic sign_clean, detect_clean;
    logic sign_noisy, detect_noisy;

    source_t source = CLEAN;
    real offset_a = 0.0;
    real light_a = 0.0;
    real background_a = 0.0;
    real ramp_a_per_ns = 0.0;
    real channel_in = 0.0;
    real null_code = CODE_ZERO;

    always #5 clk = !clk;

    kasor_search dut (
        .clk(clk), .rst_n(rst_n), .sign(sign), .track(track),
        .code(code), .half(half), .quarter(quarter), .cal_done(cal_done)
    );

    kasor_model #(
        .OFFSET_A(0.0), .LSB_A(LSB_A), .CODE_ZERO(CODE_ZERO), .TRIP_V(0.0), .NOISE_A(0.0)
    ) clean (
        .in(channel_in), .trim(TRIM), .code(code), .half(half), .quarter(quarter), .cal_done(cal_done),
        .sign(sign_clean), .detect(detect_clean)
    );

    kasor_model #(
        .OFFSET_A(0.0), .LSB_A(LSB_A), .CODE_ZERO(CODE_ZERO), .TRIP_V(0.0), .NOISE_A(NOISE_A),
        .NOISE_STEP_NS(1.0), .SEED(NOISE_SEED)
    ) noisy (
        .in(channel_in), .trim(TRIM), .code(code), .half(half), .quarter(quarter), .cal_done(cal_done),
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

    // Tracking votes: sign driven sample by sample in a window, with window_edge the window's last
    // rising edge. Half edge 2e is edge e and 2e + 1 the falling edge after it, so the 21 samples of
    // the vote are half edges 9 to 29. The first track_highs of them read high, and every other
    // edge reads against the majority.
    logic track_vote_sign = 1'b0;
    int window_edge = 0;
    int track_highs = 0;

    function automatic logic track_vote_level(input int half_edge);
        if (half_edge >= 9 && half_edge <= 29) return half_edge - 9 < track_highs;
        return 2 * track_highs < 21;
    endfunction

    always @(posedge clk) #2.5 track_vote_sign = track_vote_level(2 * window_edge + 1);
    always @(negedge clk) #2.5 track_vote_sign = track_vote_level(2 * window_edge + 2);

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
            TRACK_VOTES: sign = track_vote_sign;
            default: sign = 1'bx;
        endcase
    end

    // Channel input: the offset is applied as a steady input current, and the background light
    // follows its ramp in 1 ns steps
    always @(offset_a or light_a or background_a) channel_in = light_a + background_a - offset_a;

    always #1 if (ramp_a_per_ns != 0.0) background_a = background_a + ramp_a_per_ns;

    // Monitors
    int unknown_outputs = 0;
    int early_detects = 0;
    int detect_edges = 0;
    bit watching = 1'b0;
    bit tracking = 1'b0;
    logic [5:0] searched_code;
    logic searched_half;

    always @(negedge clk) begin
        if (watching && unknown({code, half, quarter, cal_done})) unknown_outputs++;
        if (quarter === 1'b1 && !tracking) begin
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

    // Tracking reference. The null is a level L = 4 code - 2 half - quarter in quarter LSBs, held
    // within the DAC's range, and the threshold lies 40 quarters above it. A window is timed from
    // the first rising edge that samples track high (edge 1).
    localparam int NULL_BOTTOM = -3;
    localparam int NULL_TOP = 252;
    localparam int THRESHOLD_QUARTERS = 40;
    localparam int TRACK_SAMPLES = 21;
    localparam int WINDOW_START_EDGE = 3;
    localparam int WINDOW_DECISION_EDGE = 16;
    localparam int WINDOW_MOVE_EDGE = 18;
    localparam int WINDOW_CYCLES = 20;
    localparam int WINDOW_LIMIT_CYCLES = 20;
    localparam int HIGH_EDGES = 24;
    localparam int PERIOD_EDGES = 30;
    localparam int TOP_RANK = 5;

    // Two LSB of background per window, a window every PERIOD_EDGES cycles
    localparam real RAMP_A_PER_NS = 2.0 * LSB_A / (PERIOD_EDGES * 10.0);

    int ref_null;
    int ref_rank;
    bit ref_up;
    bit ref_moved;
    bit window_open = 1'b0;
    int window_detects = 0;
    realtime window_end = -1.0;

    always @(posedge detect_clean) if (window_open) window_detects++;
    always @(posedge detect_noisy) if (window_open) window_detects++;

    function automatic int step_quarters(input int rank);
        int table_quarters[TOP_RANK+1] = '{1, 2, 4, 8, 8, 12};
        return table_quarters[rank];
    endfunction

    // Code, half and quarter of a level: the code rounds the level up, and the cells take the rest
    function automatic logic [7:0] setting(input int level);
        int setting_code;
        int rest;
        setting_code = (level + 3) / 4;
        rest = 4 * setting_code - level;
        if (setting_code > TOP_CODE) setting_code = TOP_CODE;
        return {setting_code[5:0], rest >= 2, rest % 2 == 1};
    endfunction

    // The step law, from the count of high samples of a vote
    function automatic int rank_after(input int rank, input int highs);
        bit up;
        int dissent;
        up = 2 * highs > TRACK_SAMPLES;
        dissent = up ? TRACK_SAMPLES - highs : highs;
        if (!ref_moved || up != ref_up) return 0;
        if (dissent >= 7) return rank > 2 ? rank - 2 : 0;
        if (dissent == 0) return rank < TOP_RANK ? rank + 1 : TOP_RANK;
        if (dissent == 1) return rank;
        return rank > 0 ? rank - 1 : 0;
    endfunction

    function automatic int clamp_null(input int level);
        if (level < NULL_BOTTOM) return NULL_BOTTOM;
        if (level > NULL_TOP) return NULL_TOP;
        return level;
    endfunction

    // Balance of the channel in quarter LSBs, with the background it sees now
    function automatic real balance_quarters();
        return 4.0 * (null_code + background_a / LSB_A);
    endfunction

    task automatic start_reference();
        ref_null = 4 * searched_code - 2 * searched_half;
        ref_rank = 0;
        ref_up = 1'b0;
        ref_moved = 1'b0;
    endtask

    // One window. track rises 3 ns before edge 1 and is sampled low from edge fall_edge, or from
    // edge HIGH_EDGES + 1 where fall_edge is 0. With first_edge 3, track is already high and the
    // window opens on the next rising edge. The expected outputs after every edge come from the
    // reference, whose vote counts the sign that the bench itself samples on the same edges as
    // the search.
    task automatic run_window(input int fall_edge, input int first_edge);
        int highs;
        int rank;
        int moved;
        int abort_edge;
        int fell_at;
        int rose_at;
        int mismatches;
        int detect_highs;
        int unknown_before;
        int detects_before;
        bit expected_cal_done;
        logic [7:0] expected_setting;
        string first_miss;

        unknown_before = unknown_outputs;
        detects_before = window_detects;
        abort_edge = fall_edge > 0 && fall_edge + 2 <= WINDOW_CYCLES + 1 ? fall_edge + 2 : 0;
        highs = 0;
        rank = ref_rank;
        moved = ref_null;
        fell_at = 0;
        rose_at = 0;
        mismatches = 0;
        detect_highs = 0;
        first_miss = "";

        // A window that follows another at once starts where that one ended
        if (first_edge == 1) begin
            if ($realtime != window_end) begin
                @(negedge clk);
                #2;
            end
            track = 1'b1;
        end

        for (int e = first_edge; e <= PERIOD_EDGES; e++) begin
            @(posedge clk);
            window_edge = e;
            if (e >= WINDOW_START_EDGE + 2 && e <= WINDOW_DECISION_EDGE - 2 && sign === 1'b1) highs++;

            if (e < WINDOW_START_EDGE || (abort_edge != 0 && e >= abort_edge)) begin
                expected_setting = setting(ref_null + THRESHOLD_QUARTERS);
                expected_cal_done = 1'b1;
            end else if (e < WINDOW_MOVE_EDGE) begin
                expected_setting = setting(ref_null);
                expected_cal_done = 1'b0;
            end else begin
                expected_setting = setting(moved + THRESHOLD_QUARTERS);
                expected_cal_done = e > WINDOW_CYCLES;
            end
            window_open = !expected_cal_done;

            #1;
            if ({code, half, quarter, cal_done} !== {expected_setting, expected_cal_done}) begin
                if (mismatches == 0)
                    first_miss = $sformatf("edge %0d: code %0d half %b quarter %b cal_done %b, expected %0d %b %b %b",
                                           e, code, half, quarter, cal_done, expected_setting[7:2],
                                           expected_setting[1], expected_setting[0], expected_cal_done);
                mismatches++;
            end
            if (cal_done === 1'b0 && fell_at == 0) fell_at = e;
            if (cal_done === 1'b1 && fell_at != 0 && rose_at == 0) rose_at = e;
            if (!expected_cal_done && (detect_clean !== 1'b0 || detect_noisy !== 1'b0)) detect_highs++;

            @(negedge clk);
            if (e >= WINDOW_START_EDGE + 1 && e <= WINDOW_DECISION_EDGE - 2 && sign === 1'b1) highs++;
            if (e == WINDOW_DECISION_EDGE - 2) begin
                rank = rank_after(ref_rank, highs);
                moved = clamp_null(ref_null + (2 * highs > TRACK_SAMPLES ? 1 : -1) * step_quarters(rank));
            end
            #2;
            if (e + 1 == fall_edge || e == HIGH_EDGES) track = 1'b0;
        end
        window_open = 1'b0;
        window_end = $realtime;
        window_edge = 0;

        check(mismatches == 0, $sformatf("%0d edges off the reference, first at %s", mismatches, first_miss));
        if (abort_edge == 0) begin
            check(fell_at == WINDOW_START_EDGE && rose_at - 1 == WINDOW_CYCLES && rose_at - 1 <= WINDOW_LIMIT_CYCLES,
                  $sformatf("cal_done low from edge %0d to edge %0d, expected a window of %0d cycles",
                            fell_at, rose_at, WINDOW_CYCLES));
            ref_null = moved;
            ref_rank = rank;
            ref_up = 2 * highs > TRACK_SAMPLES;
            ref_moved = 1'b1;
        end else begin
            check(fell_at == WINDOW_START_EDGE && rose_at == abort_edge,
                  $sformatf("cal_done low from edge %0d to edge %0d, expected back at edge %0d",
                            fell_at, rose_at, abort_edge));
        end
        check(detect_highs == 0 && window_detects == detects_before,
              $sformatf("detect high at %0d edges of the window, %0d rising edges", detect_highs,
                        window_detects - detects_before));
        check(unknown_outputs == unknown_before,
              $sformatf("%0d cycles with an unknown output", unknown_outputs - unknown_before));
    endtask

    // Calibration ahead of the tracking cases, checked as run_case checks it
    task automatic calibrate_for_tracking(input real null_at, input source_t from);
        real threshold;
        int cycles;
        bit timed_out;

        assert_reset();
        tracking = 1'b0;
        ramp_a_per_ns = 0.0;
        source = from;
        set_null(null_at);
        calibrate(cycles, timed_out);
        check_timing(cycles, timed_out);
        if (from == CLEAN)
            check_search(null_at + background_a / LSB_A, 0.0, inside_range(null_at + background_a / LSB_A),
                         threshold);
        tracking = 1'b1;
        start_reference();
        check({code, half, quarter} === setting(ref_null + THRESHOLD_QUARTERS),
              $sformatf("code %0d half %b quarter %b after calibration, not the threshold of null %0d",
                        code, half, quarter, ref_null));
    endtask

    task automatic end_tracking();
        track = 1'b0;
        ramp_a_per_ns = 0.0;
        background_a = 0.0;
        repeat (4) @(posedge clk);
        tracking = 1'b0;
        source = CLEAN;
        end_case();
    endtask

    // Background step or ramp, with windows before and after. After a step the null must come
    // within a quarter LSB of balance by window settle_windows, and overshoot it by no more than
    // overshoot_quarters. Over the last three windows of a ramp it must stay within lag_quarters of
    // balance, since the first windows of a ramp are the catch-up from rest and a reversal on the
    // ramp costs another catch-up. After the last window it must lie within settle_quarters.
    task automatic run_tracking_case(input string name, input real null_at, input source_t from,
                                     input real step_a, input real ramp_per_ns, input int ramp_windows,
                                     input int windows, input int settle_windows,
                                     input real overshoot_quarters, input real lag_quarters,
                                     input real settle_quarters);
        real error;
        real worst_lag;
        real overshoot;
        int settled_at;

        begin_case(name);
        background_a = 0.0;
        calibrate_for_tracking(null_at, from);
        repeat (2) run_window(0, 1);
        background_a = step_a;
        ramp_a_per_ns = ramp_per_ns;
        worst_lag = 0.0;
        overshoot = 0.0;
        settled_at = 0;
        for (int w = 1; w <= ramp_windows + windows; w++) begin
            if (w == ramp_windows + 1) ramp_a_per_ns = 0.0;
            run_window(0, 1);
            error = ref_null - balance_quarters();
            $display("%s: window %0d, null %0d, %.2f quarters from balance", case_name, w, ref_null, error);
            if (w > ramp_windows - 3 && w <= ramp_windows && abs_real(error) > worst_lag) worst_lag = abs_real(error);
            if ((step_a > 0.0 ? error : -error) > overshoot) overshoot = step_a > 0.0 ? error : -error;
            if (settled_at == 0 && abs_real(error) <= 1.0) settled_at = w;
        end
        if (ramp_windows > 0) begin
            check(worst_lag <= lag_quarters,
                  $sformatf("null %.2f quarters from balance on the ramp, over %.2f", worst_lag, lag_quarters));
        end else begin
            check(settled_at > 0 && settled_at <= settle_windows,
                  $sformatf("null within a quarter LSB of balance from window %0d, expected by window %0d",
                            settled_at, settle_windows));
            check(overshoot <= overshoot_quarters,
                  $sformatf("overshoot of %.2f quarters, over %.2f", overshoot, overshoot_quarters));
        end
        check(abs_real(error) <= settle_quarters,
              $sformatf("null %.2f quarters from balance after the last window, over %.2f", error,
                        settle_quarters));
        end_tracking();
    endtask

    // Background beyond an end of the DAC's range: the null must stop there
    task automatic run_saturation_case(input string name, input real null_at, input real calibration_a,
                                       input real background_after_a, input int expected_null);
        begin_case(name);
        background_a = calibration_a;
        calibrate_for_tracking(null_at, CLEAN);
        background_a = background_after_a;
        repeat (12) run_window(0, 1);
        check(ref_null == expected_null,
              $sformatf("null %0d after 12 windows, expected the end of the range at %0d", ref_null,
                        expected_null));
        end_tracking();
    endtask

    // track high from before reset release: the search runs as without it, cal_done rises on the
    // 97th edge, and the first window opens on the next edge
    task automatic run_track_in_search_case(input string name, input real null_at);
        real threshold;
        int cycles;
        bit timed_out;

        begin_case(name);
        assert_reset();
        tracking = 1'b0;
        source = CLEAN;
        set_null(null_at);
        track = 1'b1;
        calibrate(cycles, timed_out);
        check_timing(cycles, timed_out);
        check_search(null_at, 0.0, inside_range(null_at), threshold);
        tracking = 1'b1;
        start_reference();
        run_window(0, WINDOW_START_EDGE);
        background_a = 1.0e-6;
        repeat (2) run_window(0, 1);
        end_tracking();
    endtask

    // Reset partway through a window, then a new calibration and windows from a fresh reference
    task automatic run_track_reset_case(input string name, input real first_null, input int reset_edge,
                                        input real second_null);
        begin_case(name);
        background_a = 0.0;
        calibrate_for_tracking(first_null, CLEAN);
        background_a = 1.5e-6;
        run_window(0, 1);
        @(negedge clk);
        #2 track = 1'b1;
        repeat (reset_edge) @(posedge clk);
        #3 rst_n = 1'b0;
        #1 check_reset_values("at once");
        track = 1'b0;
        repeat (5) @(posedge clk);
        #1 check_reset_values("with reset held");
        background_a = 0.0;
        calibrate_for_tracking_released(second_null);
        background_a = -1.0e-6;
        repeat (3) run_window(0, 1);
        end_tracking();
    endtask

    // Release from a reset that is already asserted, with the checks of calibrate_for_tracking
    task automatic calibrate_for_tracking_released(input real null_at);
        real threshold;
        int cycles;
        bit timed_out;

        tracking = 1'b0;
        source = CLEAN;
        set_null(null_at);
        calibrate(cycles, timed_out);
        check_timing(cycles, timed_out);
        check_search(null_at, 0.0, inside_range(null_at), threshold);
        tracking = 1'b1;
        start_reference();
    endtask

    // track falling before cal_done is back: no step, threshold and cal_done back at once. Sampled
    // low from edge 20 on, track falls after a complete window.
    int fall_edges[9] = '{2, 6, 14, 15, 16, 17, 18, 19, 20};

    task automatic run_early_fall_case(input string name, input real null_at);
        begin_case(name);
        background_a = 0.0;
        calibrate_for_tracking(null_at, CLEAN);
        background_a = 1.2e-6;
        foreach (fall_edges[i]) begin
            run_window(fall_edges[i], 1);
            $display("%s: track sampled low from edge %0d, null %0d", case_name, fall_edges[i], ref_null);
        end
        run_window(0, 1);
        end_tracking();
    endtask

    // Votes driven by the bench, one count of highs a window, across the classes of the step law:
    // unanimous, one dissent, two and six dissents, near balance at 7 and 14 highs, reversals
    int vote_counts[20] = '{21, 21, 21, 20, 21, 19, 21, 15, 21, 14, 21, 7, 0, 0, 1, 7, 10, 11, 13, 21};
    int vote_ranks[20] = '{0, 1, 2, 2, 3, 2, 3, 2, 3, 1, 2, 0, 1, 2, 2, 0, 0, 0, 0, 1};

    task automatic run_track_votes_case(input string name, input real null_at);
        begin_case(name);
        background_a = 0.0;
        calibrate_for_tracking(null_at, CLEAN);
        source = TRACK_VOTES;
        foreach (vote_counts[i]) begin
            track_highs = vote_counts[i];
            run_window(0, 1);
            check(ref_rank == vote_ranks[i],
                  $sformatf("window %0d of %0d highs: reference rank %0d, expected %0d", i + 1, track_highs,
                            ref_rank, vote_ranks[i]));
        end
        end_tracking();
    endtask

    // Noisy channel at rest: the null must stay within limit_quarters of balance at every window
    task automatic run_noisy_balance_case(input string name, input real null_at, input int windows,
                                          input real limit_quarters);
        real error;
        real worst;
        int lowest;
        int highest;

        begin_case(name);
        background_a = 0.0;
        calibrate_for_tracking(null_at, NOISY);
        worst = 0.0;
        lowest = ref_null;
        highest = ref_null;
        for (int w = 0; w < windows; w++) begin
            run_window(0, 1);
            error = ref_null - balance_quarters();
            if (abs_real(error) > worst) worst = abs_real(error);
            if (ref_null < lowest) lowest = ref_null;
            if (ref_null > highest) highest = ref_null;
        end
        $display("%s: null from %0d to %0d quarters over %0d windows, balance %.2f", case_name, lowest, highest,
                 windows, balance_quarters());
        check(worst <= limit_quarters,
              $sformatf("null %.2f quarters from balance at rest, over %.2f", worst, limit_quarters));
        end_tracking();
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

        run_tracking_case("track_step_up", 20.3, CLEAN, 2.0e-6, 0.0, 0, 12, 8, 8.0, 0.0, 1.0);
        run_tracking_case("track_step_down", 33.6, CLEAN, -2.0e-6, 0.0, 0, 12, 8, 8.0, 0.0, 1.0);
        run_tracking_case("track_ramp_up", 15.2, CLEAN, 0.0, RAMP_A_PER_NS, 10, 10, 0, 0.0, 24.0, 1.0);
        run_tracking_case("track_ramp_down", 38.2, CLEAN, 0.0, -RAMP_A_PER_NS, 10, 10, 0, 0.0, 24.0, 1.0);
        run_saturation_case("track_saturates_top", 55.3, 0.0, 6.0e-6, NULL_TOP);
        run_saturation_case("track_saturates_bottom", -5.4, 3.0e-6, 0.0, NULL_BOTTOM);
        run_track_in_search_case("track_during_search", 44.4);
        run_track_reset_case("reset_during_tracking", 12.6, 9, 47.6);
        run_early_fall_case("track_falls_early", 26.5);
        run_track_votes_case("track_votes", 26.5);
        run_tracking_case("noisy_track_step_up", 26.5, NOISY, 2.0e-6, 0.0, 0, 12, 8, 4.0, 0.0, 2.0);
        run_tracking_case("noisy_track_step_down", 29.8, NOISY, -2.0e-6, 0.0, 0, 12, 8, 4.0, 0.0, 2.0);
        run_tracking_case("noisy_track_ramp_up", 15.2, NOISY, 0.0, RAMP_A_PER_NS, 10, 10, 0, 0.0, 24.0, 2.0);
        run_noisy_balance_case("noisy_track_at_rest", 33.2, 16, 2.0);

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
