// Reset test of the offset search: no output may be unknown once reset is asserted

`timescale 1ns / 1ps

module reset_bench;

    localparam int CHECKPOINTS = 351;

    // cold: no clock edge until its first checks are made. warm: clocked from power-up.
    logic clk_cold = 1'b0;
    logic clk_warm = 1'b0;
    bit cold_running = 1'b0;
    logic rst_cold_n;
    logic rst_warm_n;
    logic sign;
    logic track;
    logic sign_warm = 1'bx;
    logic track_warm = 1'bx;

    logic [5:0] code_cold, code_warm;
    logic half_cold, half_warm;
    logic quarter_cold, quarter_warm;
    logic cal_done_cold, cal_done_warm;

    kasor_search cold (
        .clk(clk_cold), .rst_n(rst_cold_n), .sign(sign), .track(track),
        .code(code_cold), .half(half_cold), .quarter(quarter_cold), .cal_done(cal_done_cold)
    );

    kasor_search warm (
        .clk(clk_warm), .rst_n(rst_warm_n), .sign(sign_warm), .track(track_warm),
        .code(code_warm), .half(half_warm), .quarter(quarter_warm), .cal_done(cal_done_warm)
    );

    always #5 clk_warm = !clk_warm;
    always #5 if (cold_running) clk_cold = !clk_cold;

    int unknown_outputs = 0;
    int checkpoints = 0;

    // Icarus 13 misreads $isunknown of a concatenation, so each output is tested on its own
    function automatic bit unknown(input logic [5:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic void check_outputs(input string instance_name, input string when,
                                          input logic [5:0] code, input logic half,
                                          input logic quarter, input logic cal_done);
        checkpoints++;
        if (unknown(code)) begin
            unknown_outputs++;
            $display("unknown %s.code (%b) %s, at %0t", instance_name, code, when, $time);
        end
        if (unknown({5'b0, half})) begin
            unknown_outputs++;
            $display("unknown %s.half %s, at %0t", instance_name, when, $time);
        end
        if (unknown({5'b0, quarter})) begin
            unknown_outputs++;
            $display("unknown %s.quarter %s, at %0t", instance_name, when, $time);
        end
        if (unknown({5'b0, cal_done})) begin
            unknown_outputs++;
            $display("unknown %s.cal_done %s, at %0t", instance_name, when, $time);
        end
    endfunction

    function automatic void check_cold(input string when);
        check_outputs("cold", when, code_cold, half_cold, quarter_cold, cal_done_cold);
    endfunction

    function automatic void check_warm(input string when);
        check_outputs("warm", when, code_warm, half_warm, quarter_warm, cal_done_warm);
    endfunction

    // Cold start: reset from unknown to asserted with the clock stopped
    initial begin
        $timeformat(-9, 1, " ns", 0);
        rst_cold_n = 1'bx;
        sign = 1'bx;
        track = 1'bx;
        #1 rst_cold_n = 1'b0;
        #0.5 check_cold("after reset, before any clock edge, sign and track unknown");
        #20 check_cold("after reset, before any clock edge, sign and track unknown");

        // Clocks with reset held, sign and track unknown, floating, then clean
        cold_running = 1'b1;
        repeat (8) @(posedge clk_cold) #1 check_cold("reset held, sign and track unknown");
        sign = 1'bz;
        track = 1'bz;
        repeat (8) @(posedge clk_cold) #1 check_cold("reset held, sign and track floating");
        sign = 1'b1;
        track = 1'b1;
        repeat (4) @(posedge clk_cold) #1 check_cold("reset held, sign and track 1");
        sign = 1'b0;
        track = 1'b0;
        repeat (4) @(posedge clk_cold) #1 check_cold("reset held, sign and track 0");

        // Released with sign and track unknown, through the search and past cal_done
        sign = 1'bx;
        track = 1'bx;
        @(negedge clk_cold) rst_cold_n = 1'b1;
        repeat (120) @(posedge clk_cold) #1 check_cold("search with sign and track unknown");

        // Tracking windows with the sign unknown, track high, floating and low
        track = 1'b1;
        repeat (30) @(posedge clk_cold) #1 check_cold("track high, sign unknown");
        track = 1'bz;
        repeat (10) @(posedge clk_cold) #1 check_cold("track floating, sign unknown");
        track = 1'b0;
        repeat (10) @(posedge clk_cold) #1 check_cold("track low, sign unknown");

        // Asserted in the middle of a window, between clock edges
        track = 1'b1;
        repeat (8) @(posedge clk_cold) #1 check_cold("window with sign unknown");
        #2 rst_cold_n = 1'b0;
        #0.5 check_cold("reset asserted in a window, sign unknown");
        track = 1'bx;
        repeat (8) @(posedge clk_cold) #1 check_cold("reset held after a window, sign and track unknown");

        // Asserted again in the middle of a search, between clock edges
        sign = 1'b1;
        rst_cold_n = 1'b0;
        @(negedge clk_cold) rst_cold_n = 1'b1;
        repeat (40) @(posedge clk_cold);
        sign = 1'bx;
        #3 rst_cold_n = 1'b0;
        #0.5 check_cold("reset asserted mid-search, sign and track unknown");
        repeat (8) @(posedge clk_cold) #1 check_cold("reset held after a search, sign and track unknown");
    end

    // Warm start: clocked with reset, sign and track unknown, then reset asserted between edges
    initial begin
        rst_warm_n = 1'bx;
        #23 rst_warm_n = 1'b0;
        #0.5 check_warm("reset asserted with the clock running, sign and track unknown");
        repeat (8) @(posedge clk_warm) #1 check_warm("reset held, sign and track unknown");
        repeat (120) @(negedge clk_warm) check_warm("reset held, sign and track unknown");
    end

    initial begin
        #4000;
        if (checkpoints != CHECKPOINTS)
            $fatal(1, "reset test made %0d checkpoints, expected %0d", checkpoints, CHECKPOINTS);
        $display("reset test made %0d checkpoints on four outputs each", checkpoints);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
