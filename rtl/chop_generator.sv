// ============================================================================
// chop_generator.sv   input chopping clock from the decimation count
// ============================================================================
`timescale 1ns / 1ps

module chop_generator #(
    parameter int RATIO = 250,
    parameter int HALF  = 25
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic [$clog2(RATIO)-1:0] count,
    output logic                     chop
);

    // Every word must span whole chop periods at one phase.
    if (RATIO % (2 * HALF) != 0)
        $error("chop_generator: RATIO is no multiple of 2 HALF");

    // ------------------------------------------------------------------------
    // Toggle points
    // ------------------------------------------------------------------------
    // count mod HALF == HALF - 1, written as a list of equalities so that
    // synthesis builds small comparators rather than a divider.
    localparam int COUNT_WIDTH = $clog2(RATIO);
    logic toggle;

    always_comb begin
        toggle = 1'b0;
        for (int point = HALF - 1; point < RATIO; point += HALF)
            toggle |= (count == COUNT_WIDTH'(point));
    end

    // ------------------------------------------------------------------------
    // CHOP register
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            chop <= 1'b0;
        else if (toggle)
            chop <= ~chop;
    end

endmodule
