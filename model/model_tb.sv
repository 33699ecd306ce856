// ============================================================================
// model_tb.sv   drives the model with a DC or sine input
// ============================================================================
`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD_NS  = 200.0;
    localparam real RELEASE_NS = 390.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic range_sel;
    logic chop = 1'b0;
    real  i_inp = 0.0;
    real  i_inm = 0.0;
    logic d1, d0;

    meeqsense_model dut (.*);

    // ------------------------------------------------------------------------
    // Run settings
    // ------------------------------------------------------------------------
    string  codes_path, states_path;
    int     cycles, hirange, handle, states_handle;
    real    idiff, amplitude, frequency;
    bit     unchopped;

    initial begin
        if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("cycles=%d", cycles) ||
            !$value$plusargs("hirange=%d", hirange))
            $fatal(1, "model_tb: +codes, +cycles and +hirange are needed");
        if (!$value$plusargs("idiff=%f", idiff))
            idiff = 0.0;
        if (!$value$plusargs("amplitude=%f", amplitude))
            amplitude = 0.0;
        if (!$value$plusargs("frequency=%f", frequency))
            frequency = 0.0;
        unchopped = $test$plusargs("unchopped");
        range_sel = hirange[0];
        handle = $fopen(codes_path, "w");
        if (handle == 0)
            $fatal(1, "model_tb: cannot write %s", codes_path);
        states_handle = 0;
        if ($value$plusargs("states=%s", states_path)) begin
            states_handle = $fopen(states_path, "w");
            if (states_handle == 0)
                $fatal(1, "model_tb: cannot write %s", states_path);
        end
    end

    // ------------------------------------------------------------------------
    // Clock, reset and input
    // ------------------------------------------------------------------------
    // Rising edges at 100 ns + k 200 ns, as in the channel deck. The input is
    // split evenly between INP and INM and set once a period.
    initial begin
        #(PERIOD_NS / 2.0);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2.0);
            clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    initial #(RELEASE_NS) rst_n = 1'b1;

    int written = 0;
    int edges   = 0;

    // CHOP has the phase of the logic's generator. With edge 0 the first
    // rising edge after release, the logic toggles CHOP at edges 24, 49, 74
    // and so on, so it is high from edge 24 to edge 49.
    always @(posedge clk)
        if (rst_n) begin
            edges++;
            chop <= !unchopped && (edges / 25) % 2 == 1;
        end

    always @(negedge clk) begin
        real t, value;
        t = $realtime * 1.0e-9;
        value = idiff + amplitude * $sin(2.0 * 3.141592653589793 * frequency * t);
        i_inp =  value / 2.0;
        i_inm = -value / 2.0;
        if (rst_n && $realtime > RELEASE_NS + PERIOD_NS / 2.0) begin
            $fdisplay(handle, "%0d", d1 ? -1 : (d0 ? 1 : 0));
            // The model moves its state only at rising edges, so the value
            // read here is the one of the edge that opened this cycle.
            if (states_handle != 0)
                $fdisplay(states_handle, "%.9e", dut.across);
            written++;
            if (written == cycles) begin
                $fclose(handle);
                if (states_handle != 0)
                    $fclose(states_handle);
                $finish;
            end
        end
    end

endmodule
