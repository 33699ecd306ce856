// ============================================================================
// sinc3_decimator.sv   sinc3 decimator by 250 for the three-level code
// ============================================================================
`timescale 1ns / 1ps

module sinc3_decimator #(
    parameter int RATIO = 250,
    parameter int WIDTH = 25
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic                     d1,
    input  logic                     d0,
    output logic signed [WIDTH-1:0]  word,
    output logic                     valid,
    output logic [$clog2(RATIO)-1:0] count
);

    // ------------------------------------------------------------------------
    // Code decode
    // ------------------------------------------------------------------------
    // D1 marks -1 and D0 alone +1. The channel never gives 10.
    logic signed [WIDTH-1:0] code;
    assign code = d1 ? -WIDTH'(1) : (d0 ? WIDTH'(1) : '0);

    // ------------------------------------------------------------------------
    // Integrators at the clock rate
    // ------------------------------------------------------------------------
    // The sums wrap modulo 2^WIDTH. The combs undo the wrap, because the
    // final word, at most RATIO^3 = 15 625 000 in size, fits in WIDTH bits.
    logic signed [WIDTH-1:0] sum1, sum2, sum3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum1 <= '0;
            sum2 <= '0;
            sum3 <= '0;
        end else begin
            sum1 <= sum1 + code;
            sum2 <= sum2 + sum1;
            sum3 <= sum3 + sum2;
        end
    end

    // ------------------------------------------------------------------------
    // Decimation count
    // ------------------------------------------------------------------------
    // The count is a port, because the chop generator takes its phase from it.
    localparam int COUNT_WIDTH = $clog2(RATIO);
    logic take;

    assign take = (count == COUNT_WIDTH'(RATIO - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (take)
            count <= '0;
        else
            count <= count + 1'b1;
    end

    // ------------------------------------------------------------------------
    // Combs at the output rate
    // ------------------------------------------------------------------------
    logic signed [WIDTH-1:0] last3, last4, last5;
    logic signed [WIDTH-1:0] diff3, diff4, diff5;

    assign diff3 = sum3 - last3;
    assign diff4 = diff3 - last4;
    assign diff5 = diff4 - last5;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last3 <= '0;
            last4 <= '0;
            last5 <= '0;
            word  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= take;
            if (take) begin
                last3 <= sum3;
                last4 <= diff3;
                last5 <= diff4;
                word  <= diff5;
            end
        end
    end

endmodule
