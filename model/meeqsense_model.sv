// ============================================================================
// meeqsense_model.sv   real-number model of the meeqsense modulator
// ============================================================================
`timescale 1ns / 1ps

module meeqsense_model (
    input  logic clk,
    input  logic rst_n,
    input  logic range_sel,
    input  logic chop,
    input  real  i_inp,
    input  real  i_inm,
    output logic d1,
    output logic d0
);

    // ------------------------------------------------------------------------
    // Parameters from the block simulations
    // ------------------------------------------------------------------------
    // Index 0 and 1 are the two ranges. Array currents are the net currents
    // into XP and XM for each CHOP level and the key states plus, minus,
    // zero_a and zero_b.
    localparam int STATES = 4;
    localparam int POINTS = 64;
    localparam int STEPS  = 5;

    real cint      [2];
    real cx        [2];
    real rs        [2];
    real ota_gain  [2];
    real ota_ugf   [2];
    real noise_a   [2];
    bit  have_range[2];
    real array_p   [2][2][STATES];
    real array_m   [2][2][STATES];

    // Tables as read: the control current of each ring against the
    // integrator output, and each ring's frequency against its current.
    localparam int ROWS       = 64;
    localparam int CURVE_P    = 0;
    localparam int CURVE_M    = 1;
    localparam int RING_P     = 2;
    localparam int RING_M     = 3;

    real table_x   [4][ROWS];
    real table_y   [4][ROWS];
    int  table_rows[4];

    real grid_low, grid_step;
    real frequency [2][POINTS];

    integer noise_seed;
    bit     noise_on;

    // ------------------------------------------------------------------------
    // Table look-up
    // ------------------------------------------------------------------------
    function automatic real interpolate(input int which, input real at);
        int last, k;
        last = table_rows[which] - 1;
        if (at <= table_x[which][0])
            return table_y[which][0];
        if (at >= table_x[which][last])
            return table_y[which][last];
        k = 1;
        while (table_x[which][k] < at)
            k++;
        return table_y[which][k - 1] + (table_y[which][k] - table_y[which][k - 1]) *
               (at - table_x[which][k - 1]) / (table_x[which][k] - table_x[which][k - 1]);
    endfunction

    function automatic void append(input int which, input real x, input real y,
                                   input string path, input int line_number);
        int row;
        row = table_rows[which];
        if (row >= ROWS)
            $fatal(1, "meeqsense_model: %s line %0d: more than %0d rows", path, line_number, ROWS);
        if (row > 0 && x <= table_x[which][row - 1])
            $fatal(1, "meeqsense_model: %s line %0d: table not rising", path, line_number);
        table_x[which][row] = x;
        table_y[which][row] = y;
        table_rows[which] = row + 1;
    endfunction

    // The rings are read on a uniform grid of the integrator output, which
    // folds the transconductor's clamp and both tables into one look-up.
    // Both rings are read at once, into ring_p and ring_m.
    real ring_p, ring_m;

    task automatic read_rings(input real v_out);
        real position, share;
        int  k;
        position = (v_out - grid_low) / grid_step;
        if (position <= 0.0) begin
            ring_p = frequency[0][0];
            ring_m = frequency[1][0];
        end else if (position >= POINTS - 1) begin
            ring_p = frequency[0][POINTS - 1];
            ring_m = frequency[1][POINTS - 1];
        end else begin
            k = $rtoi(position);
            share = position - k;
            ring_p = frequency[0][k] + share * (frequency[0][k + 1] - frequency[0][k]);
            ring_m = frequency[1][k] + share * (frequency[1][k + 1] - frequency[1][k]);
        end
    endtask

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    function automatic int state_index(input string name);
        if (name == "plus")
            return 0;
        if (name == "minus")
            return 1;
        if (name == "zero_a")
            return 2;
        if (name == "zero_b")
            return 3;
        return -1;
    endfunction

    task automatic read_parameters(input string path);
        int    handle, count, line_number, range_index, chop_index, state;
        string line, key, name;
        real   a, b, c;
        int    seen_array [2];

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "meeqsense_model: parameter file %s cannot be read", path);
        seen_array = '{0, 0};
        cint       = '{0.0, 0.0};
        cx         = '{-1.0, -1.0};
        rs         = '{-1.0, -1.0};
        ota_gain   = '{0.0, 0.0};
        ota_ugf    = '{0.0, 0.0};
        noise_a    = '{-1.0, -1.0};
        table_rows = '{0, 0, 0, 0};
        line_number = 0;
        while ($fgets(line, handle)) begin
            line_number++;
            if (line.len() < 2 || line[0] == "#")
                continue;
            count = $sscanf(line, "%s", key);
            if (count != 1)
                continue;
            if (key == "cint" || key == "cx" || key == "rs" || key == "ota_gain" || key == "ota_ugf" || key == "noise") begin
                if ($sscanf(line, "%s %d %f", key, range_index, a) != 3 || range_index < 0 || range_index > 1)
                    $fatal(1, "meeqsense_model: %s line %0d is garbled", path, line_number);
                if (key == "cint")
                    cint[range_index] = a;
                else if (key == "cx")
                    cx[range_index] = a;
                else if (key == "rs")
                    rs[range_index] = a;
                else if (key == "ota_gain")
                    ota_gain[range_index] = a;
                else if (key == "ota_ugf")
                    ota_ugf[range_index] = a;
                else
                    noise_a[range_index] = a;
            end else if (key == "array") begin
                if ($sscanf(line, "%s %d %d %s %f %f", key, range_index, chop_index, name, a, b) != 6 ||
                    range_index < 0 || range_index > 1 || chop_index < 0 || chop_index > 1 ||
                    state_index(name) < 0)
                    $fatal(1, "meeqsense_model: %s line %0d is garbled", path, line_number);
                state = state_index(name);
                array_p[range_index][chop_index][state] = a;
                array_m[range_index][chop_index][state] = b;
                seen_array[range_index] |= 1 << (STATES * chop_index + state);
            end else if (key == "curve") begin
                if ($sscanf(line, "%s %f %f %f", key, a, b, c) != 4)
                    $fatal(1, "meeqsense_model: %s line %0d is garbled", path, line_number);
                append(CURVE_P, a, b, path, line_number);
                append(CURVE_M, a, c, path, line_number);
            end else if (key == "ico_p" || key == "ico_m") begin
                if ($sscanf(line, "%s %f %f", key, a, b) != 3)
                    $fatal(1, "meeqsense_model: %s line %0d is garbled", path, line_number);
                append(key == "ico_p" ? RING_P : RING_M, a, b, path, line_number);
            end else begin
                $fatal(1, "meeqsense_model: %s line %0d: unknown key %s", path, line_number, key);
            end
        end
        $fclose(handle);

        for (int k = 0; k < 2; k++)
            have_range[k] = seen_array[k] == 2 ** (2 * STATES) - 1 && cint[k] > 0.0 && cx[k] >= 0.0 && rs[k] >= 0.0 &&
                            ota_gain[k] > 1.0 && ota_ugf[k] > 0.0 && noise_a[k] >= 0.0;
        if (!have_range[0] && !have_range[1])
            $fatal(1, "meeqsense_model: %s holds no complete range", path);
        if (table_rows[CURVE_P] < 3 || table_rows[RING_P] < 3 || table_rows[RING_M] < 3)
            $fatal(1, "meeqsense_model: %s lacks the transconductor or ring tables", path);
    endtask

    // ------------------------------------------------------------------------
    // Loop state
    // ------------------------------------------------------------------------
    // ideal integral of the input current and the OTA's output, both as the
    // differential integrator output intp - intm in volts
    real    ideal_out, v_out;
    // voltage across Cint, output less input node
    real    across;
    real    phase_p, phase_m;
    real    last_edge;
    bit     level_p, level_m;
    bit     outp, outm;
    bit     turn;
    int     key_state;
    int     next_key;
    bit     next_d1, next_d0;
    int     chop_state;
    bit     running;

    initial begin
        string path;
        real   v_low, v_high, v, current_p, current_m;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "meeqsense_model: no +params=FILE given");
        read_parameters(path);
        if (!$value$plusargs("noise_seed=%d", noise_seed))
            noise_seed = 0;
        noise_on = $test$plusargs("inject_noise");

        // ring frequency against integrator output, on a uniform grid
        v_low     = table_x[CURVE_P][0];
        v_high    = table_x[CURVE_P][table_rows[CURVE_P] - 1];
        grid_low  = v_low;
        grid_step = (v_high - v_low) / (POINTS - 1);
        for (int k = 0; k < POINTS; k++) begin
            v = v_low + k * grid_step;
            current_p = interpolate(CURVE_P, v);
            current_m = interpolate(CURVE_M, v);
            frequency[0][k] = interpolate(RING_P, current_p);
            frequency[1][k] = interpolate(RING_M, current_m);
        end

        ideal_out = 0.0;
        v_out     = 0.0;
        phase_p   = 0.0;
        phase_m   = 0.5;
        last_edge = 0.0;
        running   = 1'b0;
        clear();
    end

    task automatic clear();
        level_p    = 1'b0;
        level_m    = 1'b0;
        outp       = 1'b0;
        outm       = 1'b0;
        turn       = 1'b0;
        key_state  = 2;
        next_key   = 2;
        next_d1    = 1'b0;
        next_d0    = 1'b0;
        chop_state = 0;
        ideal_out  = 0.0;
        v_out      = 0.0;
        across     = 0.0;
        d1 <= 1'b0;
        d0 <= 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // One clock period
    // ------------------------------------------------------------------------
    // The input and array currents are held over the period. The ideal
    // integral ramps, and the OTA's output follows it through its single pole,
    // solved exactly for a ramp, so the step count only sets the rings'
    // phase integration.
    task automatic advance(input real span, input bit integrating);
        int  r;
        real i_diff, ramp, drop, dt, a, b, decay, e1, z0, v0, v_in;
        real f_start_p, f_start_m;

        r  = range_sel ? 1 : 0;
        dt = span / STEPS;
        if (!have_range[r])
            $fatal(1, "meeqsense_model: RANGE = %0d, whose parameters were not given", r);
        if (integrating) begin
            i_diff = (i_inp + array_p[r][chop_state][key_state]) -
                     (i_inm + array_m[r][chop_state][key_state]);
            if (noise_on)
                i_diff += noise_a[r] * $sqrt(0.5 / span) * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
            ramp = -i_diff / cint[r];
        end else begin
            ramp = 0.0;
        end
        // The bank's series resistance, mostly the range switches, adds its
        // drop to the output that the loop aims at.
        drop  = rs[r] * cint[r] * ramp;
        b     = 2.0 * 3.141592653589793 * ota_ugf[r];
        a     = b * (1.0 + ota_gain[r]) / ota_gain[r];
        decay = $exp(-a * dt);
        e1    = (1.0 - decay) / a;

        read_rings(v_out);
        for (int k = 0; k < STEPS; k++) begin
            f_start_p = ring_p;
            f_start_m = ring_m;
            z0 = ideal_out;
            v0 = v_out;
            ideal_out = z0 + ramp * dt;
            if (integrating) begin
                v_out = decay * v0 + b * ((z0 + drop) * e1 + ramp * (dt - e1) / a);
                read_rings(v_out);
            end
            phase_p += (f_start_p + ring_p) * dt;
            phase_m += (f_start_m + ring_m) * dt;
        end

        // Neither ideal_out nor v_out is the charge on Cint. ideal_out is all
        // the charge delivered, divided by Cint, and v_out lags it and the
        // drop while the OTA settles. The lag leaves v_in on the input nodes,
        // whose cx holds that part of the charge until it moves on to Cint:
        // Cint (v_out - v_in - ideal_out - drop) = cx v_in.
        v_in   = (v_out - ideal_out - drop) * cint[r] / (cint[r] + cx[r]);
        across = v_out - v_in;
    endtask

    // ------------------------------------------------------------------------
    // Chop state
    // ------------------------------------------------------------------------
    // CHOP turns just after a rising edge, so its level at the falling edge
    // is the one the array holds over the period. An unknown CHOP counts as
    // low.
    always @(negedge clk)
        chop_state = (chop === 1'b1) ? 1 : 0;

    // ------------------------------------------------------------------------
    // Converters, decode, keys and the code register
    // ------------------------------------------------------------------------
    // Each converter gives 1 when its ring's output level changed since the
    // last edge. T toggles after every zero, and a zero sends A to XP while T
    // is low. The register takes the decoded code one edge later, so the keys
    // and D1, D0 hold the code of the previous edge.
    always @(posedge clk or negedge rst_n) begin
        real now;
        bit  sample_p, sample_m, was_zero;

        now = $realtime * 1.0e-9;
        if (!rst_n) begin
            if (running)
                advance(now - last_edge, 1'b0);
            clear();
        end else begin
            if (running)
                advance(now - last_edge, 1'b1);
            sample_p  = $rtoi($floor(phase_p)) % 2;
            sample_m  = $rtoi($floor(phase_m)) % 2;
            was_zero  = (outp == outm);
            outp      = sample_p ^ level_p;
            outm      = sample_m ^ level_m;
            level_p   = sample_p;
            level_m   = sample_m;
            turn      = turn ^ was_zero;

            // register
            key_state = next_key;
            d0 <= next_d0;
            d1 <= next_d1;

            // decode of this edge
            if (outp && !outm)
                next_key = 0;
            else if (!outp && outm)
                next_key = 1;
            else
                next_key = turn ? 3 : 2;
            next_d0 = outp ^ outm;
            next_d1 = !outp && outm;
        end
        last_edge = now;
        running   = 1'b1;
    end

endmodule
