// kasor_search with one input and one output vector, the form in which ngspice's d_cosim takes
// the model that vlnggen builds, since vlnggen orders separate ports by its own rules

`timescale 1ns / 1ps

module kasor_search_cosim (
    input  wire [3:0] in,
    output wire [8:0] out
);
    wire [5:0] code;
    wire half, quarter, cal_done;

    kasor_search search (
        .clk(in[3]), .rst_n(in[2]), .sign(in[1]), .track(in[0]),
        .code(code), .half(half), .quarter(quarter), .cal_done(cal_done)
    );

    assign out = {code, half, quarter, cal_done};
endmodule
