// ============================================================================
// meeqsense_logic.sv   digital top, decimator and chop generator
// ============================================================================
`timescale 1ns / 1ps

module meeqsense_logic (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               d1,
    input  logic               d0,
    output logic signed [24:0] word,
    output logic               valid,
    output logic               chop
);

    localparam int RATIO = 250;
    localparam int HALF  = 25;

    logic [$clog2(RATIO)-1:0] count;

    sinc3_decimator #(.RATIO(RATIO)) decimator (
        .clk, .rst_n, .d1, .d0, .word, .valid, .count
    );

    chop_generator #(.RATIO(RATIO), .HALF(HALF)) chopper (
        .clk, .rst_n, .count, .chop
    );

endmodule
