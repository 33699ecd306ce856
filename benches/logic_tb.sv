// ============================================================================
// logic_tb.sv   digital top against the model and a direct sum
// ============================================================================
`timescale 1ns / 1ps

// ============================================================================
// Word checker
// ============================================================================
module logic_checker #(
    parameter string NAME = "main"
) (
    input logic               clk,
    input logic               rst_n,
    input logic               d1,
    input logic               d0,
    input logic signed [24:0] word,
    input logic               valid,
    input logic               chop
);

    localparam int RATIO    = 250;
    localparam int HALF     = 25;
    localparam int TAPS     = 3 * (RATIO - 1) + 1;
    localparam int CAPACITY = 1 << 16;

    // Word m, seen with valid at rising edge RATIO m after the release,
    // is registered at edge RATIO m - 1 from sums that lag the codes by
    // three clocks (sum1, then the registers of sum2 and sum3), so its
    // newest code is x[RATIO m - 4].
    localparam int LATENCY  = 4;

    longint kernel [0:TAPS-1];
    byte    codes  [0:CAPACITY-1];
    int     edges;

    int     mismatches = 0;
    int     unknowns   = 0;
    int     words      = 0;
    int     missing    = 0;
    int     chop_wrong = 0;
    bit     chop_was_wrong;
    longint lowest     = 0;
    longint highest    = 0;
    longint reference_lowest  = 0;
    longint reference_highest = 0;

    // ------------------------------------------------------------------------
    // Kernel
    // ------------------------------------------------------------------------
    initial begin
        longint folded [0:TAPS-1];
        longint total;

        for (int k = 0; k < TAPS; k++)
            kernel[k] = (k < RATIO) ? 1 : 0;

        repeat (2) begin
            for (int k = 0; k < TAPS; k++) begin
                folded[k] = 0;
                for (int j = 0; j < RATIO && j <= k; j++)
                    folded[k] += kernel[k - j];
            end
            for (int k = 0; k < TAPS; k++)
                kernel[k] = folded[k];
        end

        total = 0;
        for (int k = 0; k < TAPS; k++)
            total += kernel[k];
        if (total != longint'(RATIO) ** 3)
            $fatal(1, "%s: sinc3 kernel sums to %0d", NAME, total);
    end

    function automatic longint reference(input int m);
        longint total = 0;
        int     j;
        for (int k = 0; k < TAPS; k++) begin
            j = RATIO * m - LATENCY - k;
            if (j >= 0)
                total += kernel[k] * codes[j];
        end
        return total;
    endfunction

    // ------------------------------------------------------------------------
    // Every rising edge
    // ------------------------------------------------------------------------
    // A reset pulse can fall between two edges, so the count restarts on the
    // reset edge itself.
    always @(negedge rst_n) begin
        edges          = 0;
        chop_was_wrong = 1'b0;
    end

    always @(posedge clk) begin
        longint expected;

        if (rst_n === 1'b1) begin
            if (edges >= CAPACITY)
                $fatal(1, "%s: more than %0d clocks without a reset", NAME, CAPACITY);

            // unknown outputs
            unknowns += $countbits(word, 'x, 'z) + $countbits(valid, 'x, 'z) +
                        $countbits(chop, 'x, 'z);

            // word on its grid
            if (valid === 1'b1 && edges > 0 && edges % RATIO == 0) begin
                expected = reference(edges / RATIO);
                words++;
                reference_lowest  = (expected < reference_lowest)  ? expected : reference_lowest;
                reference_highest = (expected > reference_highest) ? expected : reference_highest;
                if ($countbits(word, 'x, 'z) != 0 || longint'(word) != expected) begin
                    mismatches++;
                    $display("%s word %0d at %0d ns: %0d, expected %0d",
                             NAME, edges / RATIO, $time, word, expected);
                end else begin
                    lowest  = (expected < lowest)  ? expected : lowest;
                    highest = (expected > highest) ? expected : highest;
                end
            end else if (valid === 1'b1) begin
                mismatches++;
                $display("%s strobe off the word grid at %0d ns, %0d clocks after release",
                         NAME, $time, edges);
            end else if (edges > 0 && edges % RATIO == 0) begin
                mismatches++;
                missing++;
                $display("%s word %0d missing at %0d ns", NAME, edges / RATIO, $time);
            end

            // CHOP period and phase
            // The logic toggles CHOP at edges HALF - 1, 2 HALF - 1 and so on,
            // so each edge sees (edges / HALF) mod 2. That is a period of
            // 2 HALF clocks with a fall at every rise of valid. Every wrong
            // edge is counted, and the first of each run is printed.
            if (chop !== 1'(edges / HALF % 2)) begin
                mismatches++;
                chop_wrong++;
                if (!chop_was_wrong)
                    $display("%s CHOP %b at %0d ns, %0d clocks after release, expected %b",
                             NAME, chop, $time, edges, 1'(edges / HALF % 2));
                chop_was_wrong = 1'b1;
            end else begin
                chop_was_wrong = 1'b0;
            end

            // Code record, two's complement on D1 D0. Unknown bits are counted
            // because Icarus 13 can return a stale compare result from
            // $isunknown on a concatenation.
            if ($countbits({d1, d0}, 'x, 'z) != 0) begin
                $display("%s code unknown at %0d ns", NAME, $time);
                codes[edges] = 0;
            end else begin
                codes[edges] = byte'($signed({d1, d0}));
            end
            edges++;
        end
    end

endmodule

// ============================================================================
// Testbench
// ============================================================================
module logic_tb;

    localparam real PERIOD        = 200.0;
    localparam real RELEASE_SKEW  = 37.0;
    localparam real ASSERT_SKEW   = 113.0;
    localparam real LOW_FULL      = 2.5e-6;
    localparam real HIGH_FULL     = 10e-6;
    localparam real PI            = 3.14159265358979;
    localparam int  RATIO         = 250;
    localparam int  EXTREME       = RATIO * RATIO * RATIO;
    localparam int  WATCHDOG      = 40000;

    logic               clk       = 1'b0;
    logic               rst_n     = 1'b0;
    logic               range_sel = 1'b0;
    real                i_inp     = 0.0;
    real                i_inm     = 0.0;
    logic               d1, d0;
    logic signed [24:0] word;
    logic               valid;
    logic               chop;

    logic               directed_d1 = 1'b0;
    logic               directed_d0 = 1'b0;
    logic signed [24:0] directed_word;
    logic               directed_valid;
    logic               directed_chop;

    int                 period_clocks = 0;
    int                 planned       = 0;

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Channel and digital tops
    // ------------------------------------------------------------------------
    meeqsense_model model (
        .clk, .rst_n, .range_sel, .chop, .i_inp, .i_inm, .d1, .d0
    );

    meeqsense_logic logic_top (
        .clk, .rst_n, .d1, .d0, .word, .valid, .chop
    );

    meeqsense_logic directed (
        .clk, .rst_n, .d1(directed_d1), .d0(directed_d0),
        .word(directed_word), .valid(directed_valid), .chop(directed_chop)
    );

    logic_checker #(.NAME("main")) main_check (
        .clk, .rst_n, .d1, .d0, .word, .valid, .chop
    );

    logic_checker #(.NAME("directed")) directed_check (
        .clk, .rst_n, .d1(directed_d1), .d0(directed_d0),
        .word(directed_word), .valid(directed_valid), .chop(directed_chop)
    );

    // ------------------------------------------------------------------------
    // Stimulus steps
    // ------------------------------------------------------------------------
    // Every change lands between two rising edges, RELEASE_SKEW or
    // ASSERT_SKEW after one, so the reset is asynchronous and a step of n
    // clocks spans exactly n rising edges.
    task automatic drive(input real current);
        i_inp =  current / 2.0;
        i_inm = -current / 2.0;
    endtask

    task automatic next_clock;
        @(posedge clk);
        #(RELEASE_SKEW);
        period_clocks++;
    endtask

    task automatic hold(input real current, input int clocks);
        drive(current);
        repeat (clocks) next_clock;
    endtask

    task automatic sine(input real amplitude, input real frequency, input int clocks);
        for (int i = 0; i < clocks; i++) begin
            drive(amplitude * $sin(2.0 * PI * frequency * i * PERIOD * 1e-9));
            next_clock;
        end
    endtask

    // The last word of a period shows one edge after it is taken.
    task automatic assert_reset;
        #(ASSERT_SKEW - RELEASE_SKEW);
        rst_n         = 1'b0;
        planned      += (period_clocks - 1) / RATIO;
        period_clocks = 0;
    endtask

    task automatic release_reset(input int clocks);
        repeat (clocks) @(posedge clk);
        #(RELEASE_SKEW);
        rst_n = 1'b1;
    endtask

    task automatic directed_run(input int code, input int clocks);
        repeat (clocks) begin
            @(posedge clk);
            {directed_d1, directed_d0} <= 2'(code);
        end
    endtask

    // ------------------------------------------------------------------------
    // Channel stimulus
    // ------------------------------------------------------------------------
    initial begin
        release_reset(5);

        // +/-2.5 uA range
        hold(0.0,              2000);
        hold( 0.6 * LOW_FULL,  2500);
        hold(-0.6 * LOW_FULL,  2500);
        hold( 1.1 * LOW_FULL,  5000);
        hold(-1.1 * LOW_FULL,  2500);
        sine(0.9 * LOW_FULL, 1e3, 10000);

        // range change while converting
        range_sel = 1'b1;
        hold( 0.6 * HIGH_FULL, 2500);

        assert_reset;
        release_reset(7);

        hold(-1.1 * HIGH_FULL, 2500);
        range_sel = 1'b0;
        hold( 0.3 * LOW_FULL,  2000);

        // reset shorter than a clock period
        assert_reset;
        release_reset(0);

        hold(-0.3 * LOW_FULL,  2500);

        assert_reset;
        repeat (2) @(posedge clk);
        report;
    end

    // ------------------------------------------------------------------------
    // Directed codes
    // ------------------------------------------------------------------------
    // Full runs of +1 and -1 take the word to +/-RATIO^3 exactly.
    initial begin
        wait (rst_n === 1'b1);
        directed_run( 0,  500);
        directed_run( 1, 1500);
        directed_run(-1, 1500);
        directed_run( 1, 1000);
        directed_run( 0,   10);
    end

    // watchdog by clock count
    initial begin
        repeat (WATCHDOG) @(posedge clk);
        $fatal(1, "stimulus still running after %0d clocks", WATCHDOG);
    end

    // ------------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------------
    task automatic report;
        if (main_check.words + main_check.missing < planned ||
            directed_check.words + directed_check.missing < planned)
            $fatal(1, "words on the grid: main %0d, directed %0d, stimulus %0d",
                   main_check.words + main_check.missing,
                   directed_check.words + directed_check.missing, planned);
        if (directed_check.reference_lowest != -EXTREME ||
            directed_check.reference_highest != EXTREME)
            $fatal(1, "directed codes reach %0d to %0d, not +/-%0d",
                   directed_check.reference_lowest, directed_check.reference_highest, EXTREME);

        $display("directed words span %0d to %0d", directed_check.lowest, directed_check.highest);
        $display("main words span %0d to %0d", main_check.lowest, main_check.highest);
        $display("CHOP wrong at %0d edges", main_check.chop_wrong + directed_check.chop_wrong);
        $display("mismatches = %0d", main_check.mismatches + directed_check.mismatches);
        $display("unknowns = %0d", main_check.unknowns + directed_check.unknowns);
        $display("words = %0d", main_check.words + directed_check.words);
        $display("logic_tb: end of run");
        $finish;
    endtask

endmodule
