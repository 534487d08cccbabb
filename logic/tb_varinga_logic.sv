// Varinga logic testbench

`timescale 1ns / 1ps

module tb_varinga_logic;

    localparam real VREF = 0.6;
    localparam real LSB = 1.2 / 256.0;
    localparam real HALF = 25.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test_mode = 1'b0;
    logic [6:1] dh = '0;
    logic [6:1] dl = '0;
    logic [2:0] thermometer = '0;

    logic [7:0] dout;
    logic [1:0] dither;
    logic       force1, fcode1, force2, fcode2;
    logic       trim_done, trim_error;
    logic [9:0] trim_w1, trim_w2;

    varinga_logic dut (
        .clk, .rst_n, .test_mode,
        .d1h(dh[1]), .d1l(dl[1]), .d2h(dh[2]), .d2l(dl[2]),
        .d3h(dh[3]), .d3l(dl[3]), .d4h(dh[4]), .d4l(dl[4]),
        .d5h(dh[5]), .d5l(dl[5]), .d6h(dh[6]), .d6l(dl[6]),
        .f0(thermometer[0]), .f1(thermometer[1]), .f2(thermometer[2]),
        .dout, .dither, .force1, .fcode1, .force2, .fcode2,
        .trim_done, .trim_error, .trim_w1, .trim_w2
    );

    real gain [1:6];
    real vin = 0.0;
    bit  check_codes = 1'b0;
    int  code_tolerance = 0;
    real code_scale = 1.0;
    int  code_checks = 0;
    int  code_errors = 0;
    int  timing_errors = 0;
    int  raised_threshold = 0;
    int  passed = 0;
    int  failed = 0;

    // Count a result
    task automatic check(input bit ok, input string name);
        if (ok) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // Drive the clock, falling at 50, 100, 150 ns
    initial
        forever begin
            #HALF clk = 1'b1;
            #HALF clk = 1'b0;
        end

    // Check that force pins move only on their own edges
    bit watching = 1'b0;
    realtime last_rise = 0, last_fall = 0, dither_changed = 0;

    always @(posedge clk)
        last_rise = $realtime;

    always @(negedge clk)
        last_fall = $realtime;

    always @(force1, fcode1)
        if (watching && $realtime != last_rise) begin
            timing_errors++;
            $display("  force1 or fcode1 moved at %0t, off a rising edge", $realtime);
        end

    always @(force2, fcode2)
        if (watching && $realtime != last_fall) begin
            timing_errors++;
            $display("  force2 or fcode2 moved at %0t, off a falling edge", $realtime);
        end

    always @(dither)
        dither_changed = $realtime;

    // Decide as a 1.5-bit stage, with each stage's lower threshold settable
    real lower [1:6];

    function automatic int sub_adc(input real x, input int k);
        if (x > VREF / 4)
            return 1;
        else if (x < lower[k])
            return -1;
        else
            return 0;
    endfunction

    // Convert one sample taken at t0
    // Each decision goes unknown 0.5 ns after the edge that captures it and is valid
    // again 3 ns after the next one, so a capture on the wrong edge reads x.
    task automatic convert(input real t0, input real sample, input bit checked,
                           input int tolerance, input real scale);
        real x = sample;
        bit  setting_a = 1'b0;
        int  d;
        int  expected;
        int  count;
        int  n;

        for (int k = 1; k <= 6; k++) begin
            #(t0 + HALF * (k - 1) + 0.5 - $realtime);
            dh[k] = 1'bx;
            dl[k] = 1'bx;
            #1.5;
            d = sub_adc(x, k);
            if (k == 1 && force1) begin
                d = fcode1 ? 1 : 0;
                setting_a = !fcode1;
            end

            // Raise the upper stage-2 threshold for the first samples of setting A only
            if (k == 2 && setting_a && !force2 && raised_threshold > 0) begin
                d = sub_adc(x - 0.12, k);
                raised_threshold--;
            end
            if (k == 2 && force2)
                d = fcode2 ? 1 : 0;
            x = gain[k] * (x - d * VREF / 2);
            #1;
            dh[k] = d == 1;
            dl[k] = d == -1;
        end

        // Strobe the flash
        #(t0 + 150.0 - $realtime);
        n = dither;
        #0.5;
        thermometer = 'x;
        #2.5;
        thermometer[0] = x > -0.3 - n * 0.075;
        thermometer[1] = x > 0.0 - n * 0.075;
        thermometer[2] = x > 0.3 - n * 0.075;

        // Check the dither over the flash window
        #(t0 + 174.9 - $realtime);
        if (dither_changed > t0 + 128.001) begin
            timing_errors++;
            $display("  dither moved at %0t, inside the window of the sample at %0t",
                     dither_changed, t0);
        end

        #(t0 + 176.0 - $realtime);
        if (checked) begin
            count = $floor(128.0 + sample * scale / LSB);
            expected = count < 0 ? 0 : count > 255 ? 255 : count;
            code_checks++;
            if (dout === 8'bx || dout > expected + tolerance || dout + tolerance < expected) begin
                code_errors++;
                if (code_errors <= 5)
                    $display("  vin %8.5f V: dout %0d, expected %0d", sample, dout, expected);
            end
        end
    endtask

    always @(negedge clk)
        fork
            convert($realtime, vin, check_codes, code_tolerance, code_scale);
        join_none

    // Check for unknown outputs before every edge
    int unknown_count = 0;

    always @(clk)
        if (watching) begin
            #(HALF - 1.0);
            if ((^{dout, dither, force1, fcode1, force2, fcode2,
                   trim_done, trim_error, trim_w1, trim_w2}) === 1'bx) begin
                unknown_count++;
                if (unknown_count <= 3)
                    $display("  unknown output at %0t: dout %b dither %b forces %b%b%b%b flags %b%b weights %b %b",
                             $realtime, dout, dither, force1, fcode1, force2, fcode2,
                             trim_done, trim_error, trim_w1, trim_w2);
            end
        end

    // Run a ramp and compare every code
    task automatic run_ramp(input int points, input real span, input int tolerance, input real scale);
        int errors_before = code_errors;
        int checks_before = code_checks;
        code_tolerance = tolerance;
        code_scale = scale;
        @(posedge clk);
        check_codes = 1'b1;
        for (int i = 0; i < points; i++) begin
            vin = span * (2.0 * (i + 0.37) / points - 1.0);
            @(posedge clk);
        end
        check_codes = 1'b0;
        repeat (5) @(posedge clk);
        $display("  %0d codes, %0d wrong", code_checks - checks_before, code_errors - errors_before);
    endtask

    // Run the test mode at a held input
    task automatic run_trim(input real level, output int clocks);
        vin = level;
        repeat (2) @(posedge clk);
        #3 test_mode = 1'b1;
        clocks = 0;
        while (!trim_done && !trim_error && clocks < 60) begin
            @(posedge clk);
            #1 clocks++;
        end
        $display("  trim_done %b trim_error %b after %0d clocks, W1 %0.2f, W2 %0.2f",
                 trim_done, trim_error, clocks, trim_w1 / 4.0, trim_w2 / 4.0);
    endtask

    task automatic leave_trim;
        repeat (3) @(posedge clk);
        #3 test_mode = 1'b0;
        repeat (4) @(posedge clk);
        #1;
    endtask

    real w1_true, w2_true;
    int  clocks;
    logic [9:0] w1_kept, w2_kept;

    initial begin
        for (int k = 1; k <= 6; k++) begin
            gain[k] = 2.0;
            lower[k] = -VREF / 4;
        end

        // Apply reset and check the reset values
        $display("reset");
        #1 rst_n = 1'b0;
        #36 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        check(trim_w1 == 10'd256 && trim_w2 == 10'd128, "weights reset to 64.00 and 32.00");
        check(!trim_done && !trim_error && !force1 && !force2, "flags and forces low after reset");
        repeat (4) @(posedge clk);
        watching = 1'b1;

        // Convert with ideal stages
        $display("ramp, ideal stages");
        run_ramp(300, 0.64, 0, 1.0);
        check(code_errors == 0 && code_checks >= 300, "ramp matches floor(128 + vin/LSB)");

        $display("test mode, ideal stages");
        run_trim(0.125, clocks);
        check(trim_done && !trim_error && trim_w1 == 10'd256 && trim_w2 == 10'd128,
              "ideal test mode gives 64.00 and 32.00");
        check(clocks <= 30, "test mode finishes within 30 clocks");
        leave_trim;
        check(!trim_done && !trim_error, "flags fall with test_mode");

        // Trim stages 1 and 2 with gain 1.94
        gain[1] = 1.94;
        gain[2] = 1.94;
        w2_true = 16.0 * gain[2];
        w1_true = 16.0 * gain[1] * gain[2];
        $display("test mode, gain 1.94 in stages 1 and 2 (W1 %0.3f, W2 %0.3f)", w1_true, w2_true);
        run_trim(0.125, clocks);
        check(trim_done && !trim_error, "trim_done raised");
        check(trim_w1 / 4.0 - w1_true <= 0.5 && w1_true - trim_w1 / 4.0 <= 0.5, "W1 within 0.5 LSB");
        check(trim_w2 / 4.0 - w2_true <= 0.5 && w2_true - trim_w2 / 4.0 <= 0.5, "W2 within 0.5 LSB");
        leave_trim;
        check(trim_w1 / 4.0 - w1_true <= 0.5 && trim_w2 / 4.0 - w2_true <= 0.5
              && w1_true - trim_w1 / 4.0 <= 0.5 && w2_true - trim_w2 / 4.0 <= 0.5,
              "weights kept after test_mode falls");

        // Stay inside the range that the back end can resolve with gains under 2
        $display("ramp, trimmed weights");
        run_ramp(300, 0.55, 1, gain[1] * gain[2] / 4.0);
        check(code_errors == 0, "trimmed ramp within 1 LSB of the scaled input");

        // Trim to weights with fractional bits, so the dither is used
        gain[1] = 2.0;
        gain[2] = 1.984375;
        $display("test mode, gain 1.984375 in stage 2 (W1 63.50, W2 31.75)");
        run_trim(0.125, clocks);
        check(trim_done && trim_w1 == 10'd254 && trim_w2 == 10'd127, "weights 63.50 and 31.75");
        leave_trim;

        $display("ramp, fractional weights");
        run_ramp(300, 0.58, 0, gain[1] * gain[2] / 4.0);
        check(code_errors == 0, "ramp matches floor(128 + vin/LSB) at the trimmed scale");

        // Accept a repeat in which d2 differs, since stage 2's redundancy covers it
        $display("test mode, stage-2 threshold raised for the first pass of setting A");
        raised_threshold = 4;
        run_trim(0.125, clocks);
        check(trim_done && !trim_error && trim_w1 == 10'd254 && trim_w2 == 10'd127,
              "repeat with another d2 accepted, weights 63.50 and 31.75");
        check(raised_threshold == 0, "four samples decided on the raised threshold");
        leave_trim;

        // Accept back-end decisions that the redundancy covers
        // At the +125 mV test input stages 3 and 5 hand -0.2 V to the next stage.
        // With the lower thresholds of stages 4 and 6 at -0.25 V (as the even
        // comparators behind a cell decided at slow) both decide 0, stage 6
        // hands the flash -0.4 V, and the flash reads code 0 at dither positions
        // 0 and 1. The residue is inside the flash's range, so the run stands.
        lower[4] = -0.25;
        lower[6] = -0.25;
        $display("test mode, lower thresholds of stages 4 and 6 at -0.25 V");
        run_trim(0.125, clocks);
        check(trim_done && !trim_error && trim_w1 == 10'd254 && trim_w2 == 10'd127,
              "late back-end decisions accepted, weights 63.50 and 31.75");
        leave_trim;

        $display("ramp, lower thresholds of stages 4 and 6 at -0.25 V");
        run_ramp(300, 0.58, 0, gain[1] * gain[2] / 4.0);
        check(code_errors == 0, "ramp still matches floor(128 + vin/LSB) at the trimmed scale");

        // Reject a run whose stage-6 residue falls below the flash's range
        // A stage-6 gain of 2.7 takes the same -0.2 V to -0.54 V, below the
        // lowest threshold at dither position 3 (-0.525 V).
        gain[6] = 2.7;
        w1_kept = trim_w1;
        w2_kept = trim_w2;
        $display("test mode, stage-6 residue below the flash's range");
        run_trim(0.125, clocks);
        check(trim_error && !trim_done, "trim_error raised for a flash code 0 at dither position 3");
        check(trim_w1 == w1_kept && trim_w2 == w2_kept, "old weights kept after the range error");
        leave_trim;
        gain[6] = 2.0;
        lower[4] = -VREF / 4;
        lower[6] = -VREF / 4;

        // Reject a run at a large input
        w1_kept = trim_w1;
        w2_kept = trim_w2;
        $display("test mode at 0.4 V");
        run_trim(0.4, clocks);
        check(trim_error && !trim_done, "trim_error raised");
        check(trim_w1 == w1_kept && trim_w2 == w2_kept, "old weights kept");
        leave_trim;

        // Report unknowns and control timing
        watching = 1'b0;
        check(unknown_count == 0, "no output x or z before any clock edge");
        check(timing_errors == 0, "force and dither steady in their windows");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
