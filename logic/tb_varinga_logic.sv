// Varinga logic testbench

`timescale 1ns / 1ps

module tb_varinga_logic;

    localparam real VREF = 0.6;
    localparam real LSB = 1.2 / 256.0;
    localparam real HALF = 25.0;
    localparam real TEST_INPUT = 0.075;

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
    int  moved_threshold = 0;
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

    // Count a result that signoff/pending lists as a miss
    // A listed case that passes counts as failed, so that the list is mended with it.
    int listed = 0;

    task automatic check_listed(input bit ok, input string name, input string row);
        if (ok) begin
            failed++;
            $display("FAIL %s (passes, so take %s off signoff/pending)", name, row);
        end else begin
            listed++;
            $display("MISS %s (listed as %s)", name, row);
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

    // Decide as a 1.5-bit stage, with both thresholds, the output offset and
    // the flash thresholds settable
    real upper [1:6];
    real lower [1:6];
    real shift [1:6];
    real flash_shift [0:2];

    // Stage 3's upper comparator can sit on the input of setting A, where it decides
    // against its own previous decision; elsewhere it decides +1 at that input
    bit alternating = 1'b0;
    bit previous_above = 1'b0;

    function automatic int sub_adc(input real x, input int k, input bit setting_a = 1'b0);
        if (k == 3 && alternating && x > upper[k] - 0.001 && x < upper[k] + 0.001) begin
            previous_above = setting_a ? !previous_above : 1'b1;
            return previous_above ? 1 : 0;
        end
        if (k == 3)
            previous_above = x > upper[k];
        if (x > upper[k])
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
        bit  forced_a = 1'b0;
        int  d;
        int  expected;
        int  count;
        int  n;

        for (int k = 1; k <= 6; k++) begin
            #(t0 + HALF * (k - 1) + 0.5 - $realtime);
            dh[k] = 1'bx;
            dl[k] = 1'bx;
            #1.5;
            d = sub_adc(x, k, forced_a);
            if (k == 1 && force1) begin
                d = fcode1 ? 1 : 0;
                setting_a = !fcode1;
            end

            // Lower the upper stage-2 threshold for the first samples of setting A only
            if (k == 2 && setting_a && !fcode2 && moved_threshold > 0) begin
                d = sub_adc(x + 0.12, k);
                moved_threshold--;
            end
            if (k == 2 && force2)
                d = fcode2 ? 1 : 0;
            if (k == 2)
                forced_a = setting_a && force2 && !fcode2;
            x = gain[k] * (x - d * VREF / 2) + shift[k];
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
        thermometer[0] = x > -0.3 - n * 0.075 + flash_shift[0];
        thermometer[1] = x > 0.0 - n * 0.075 + flash_shift[1];
        thermometer[2] = x > 0.3 - n * 0.075 + flash_shift[2];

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
    bit quiet = 1'b0;

    task automatic run_trim(input real level, output int clocks);
        vin = level;
        repeat (2) @(posedge clk);
        #3 test_mode = 1'b1;
        clocks = 0;
        while (!trim_done && !trim_error && clocks < 60) begin
            @(posedge clk);
            #1 clocks++;
        end
        if (!quiet)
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

    // Put every stage back to its design values
    task automatic nominal_stages;
        for (int k = 1; k <= 6; k++) begin
            gain[k] = 2.0;
            upper[k] = VREF / 4;
            lower[k] = -VREF / 4;
            shift[k] = 0.0;
        end
        for (int i = 0; i < 3; i++)
            flash_shift[i] = 0.0;
    endtask

    // Run the test mode and return the larger weight error against the stage gains
    // The true W2 is stage 2's DAC step over one LSB at its output (0.3 V / 16), and the
    // true W1 stage 1's step over one LSB at its output on the scale of the true W2.
    task automatic trim_error_lsb(output bit written, output real error);
        w2_true = 16.0 * gain[2];
        w1_true = gain[1] * w2_true;
        run_trim(TEST_INPUT, clocks);
        written = trim_done && !trim_error;
        error = trim_w1 / 4.0 - w1_true;
        if (error < 0)
            error = -error;
        if (trim_w2 / 4.0 - w2_true > error)
            error = trim_w2 / 4.0 - w2_true;
        if (w2_true - trim_w2 / 4.0 > error)
            error = w2_true - trim_w2 / 4.0;
        leave_trim;
    endtask

    int  combinations, rejected, missed, draws;
    real worst, error;
    bit  written;

    // Run the test mode and check the weights it writes
    task automatic expect_weights(input logic [9:0] w1, input logic [9:0] w2, input string name);
        run_trim(TEST_INPUT, clocks);
        check(trim_done && !trim_error && trim_w1 == w1 && trim_w2 == w2, name);
        leave_trim;
    endtask

    // Run the test mode and check that it keeps the old weights
    task automatic expect_rejection(input real level, input string name, input string kept);
        w1_kept = trim_w1;
        w2_kept = trim_w2;
        run_trim(level, clocks);
        check(trim_error && !trim_done, name);
        check(trim_w1 == w1_kept && trim_w2 == w2_kept, kept);
        leave_trim;
    endtask

    // Count one run of a sweep against the true weights
    task automatic tally(input string label, input int index);
        trim_error_lsb(written, error);
        if (!written) begin
            rejected++;
            if (rejected <= 3)
                $display("  %s %0d rejected", label, index);
        end else begin
            if (error > 1.0) begin
                missed++;
                if (missed <= 3)
                    $display("  %s %0d: W1 %0.2f against %0.3f, W2 %0.2f against %0.3f",
                             label, index, trim_w1 / 4.0, w1_true, trim_w2 / 4.0, w2_true);
            end
            if (error > worst)
                worst = error;
        end
    endtask

    // Draw a normal offset in volts
    int seed;

    task automatic draw(output real offset, input real sigma);
        offset = $dist_normal(seed, 0, 1000000) * 1.0e-6 * sigma;
    endtask


    initial begin
        nominal_stages;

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
        run_trim(TEST_INPUT, clocks);
        // The ideal stage-6 residue is 0 V, on the flash's middle threshold at dither
        // position 0, so each weight can read a quarter LSB either way.
        check(trim_done && !trim_error && trim_w1 >= 10'd255 && trim_w1 <= 10'd257
              && trim_w2 >= 10'd127 && trim_w2 <= 10'd129,
              "ideal test mode within a quarter LSB of 64.00 and 32.00");
        check(clocks <= 30, "test mode finishes within 30 clocks");
        leave_trim;
        check(!trim_done && !trim_error, "flags fall with test_mode");

        // Trim stages 1 and 2 with gain 1.94
        gain[1] = 1.94;
        gain[2] = 1.94;
        w2_true = 16.0 * gain[2];
        w1_true = 16.0 * gain[1] * gain[2];
        $display("test mode, gain 1.94 in stages 1 and 2 (W1 %0.3f, W2 %0.3f)", w1_true, w2_true);
        run_trim(TEST_INPUT, clocks);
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
        run_trim(TEST_INPUT, clocks);
        check(trim_done && trim_w1 == 10'd254 && trim_w2 == 10'd127, "weights 63.50 and 31.75");
        leave_trim;

        $display("ramp, fractional weights");
        run_ramp(300, 0.58, 0, gain[1] * gain[2] / 4.0);
        check(code_errors == 0, "ramp matches floor(128 + vin/LSB) at the trimmed scale");

        // Hold d2 at 0 in setting A against a comparator that decides +1
        // At the test input stage 2 sees +0.15 V in setting A, on its threshold, so the
        // force must hold d2 or the repeat and W1 follow the comparator.
        $display("test mode, stage-2 threshold lowered for the first pass of setting A");
        moved_threshold = 4;
        expect_weights(10'd254, 10'd127, "forced d2 holds against the comparator, weights 63.50 and 31.75");
        check(moved_threshold == 0, "four samples decided on the lowered threshold");

        // Accept back-end decisions that the redundancy covers
        // Stage 5 hands stage 6 -0.2 V, and with stage 6's lower threshold at -0.25 V
        // (as the even comparators behind a cell decided at slow) stage 6 decides 0 and
        // hands the flash -0.4 V. The flash reads code 0 at dither positions 0 and 1,
        // and the residue is inside the flash's range, so the run stands.
        shift[5] = -0.2;
        lower[6] = -0.25;
        $display("test mode, stage-6 residue at -0.4 V");
        expect_weights(10'd254, 10'd127, "late back-end decisions accepted, weights 63.50 and 31.75");

        // Convert with the late lower comparators of stages 4 and 6 alone, since the
        // shift of stage 5 is an offset of the whole converter
        shift[5] = 0.0;
        lower[4] = -0.25;
        $display("ramp, lower thresholds of stages 4 and 6 at -0.25 V");
        run_ramp(300, 0.58, 0, gain[1] * gain[2] / 4.0);
        check(code_errors == 0, "ramp still matches floor(128 + vin/LSB) at the trimmed scale");
        lower[4] = -VREF / 4;

        // Reject a run whose stage-6 residue falls below the flash's range
        // A stage-6 gain of 2.7 takes the same -0.2 V to -0.54 V, below the
        // lowest threshold at dither position 3 (-0.525 V).
        shift[5] = -0.2;
        gain[6] = 2.7;
        $display("test mode, stage-6 residue below the flash's range");
        expect_rejection(TEST_INPUT, "trim_error raised for a flash code 0 at dither position 3",
                         "old weights kept after the range error");
        gain[6] = 2.0;
        shift[5] = 0.0;
        lower[6] = -VREF / 4;

        // Accept a stage-6 residue below -0.525 V where stage 6 decided -1
        // Stage 5 hands stage 6 -0.56 to -0.58 V, near the bottom of its input range,
        // as an even comparator 120 mV outside its threshold and the stage offsets did
        // in a mismatch sample at typical. Stage 6 decides -1 and hands the flash -0.52
        // to -0.56 V, which the four dither positions still resolve.
        shift[5] = -0.57;
        $display("test mode, stage-6 residue below -0.525 V with d6 = -1");
        expect_weights(10'd254, 10'd127,
                       "stage-6 input near the bottom of its range accepted, weights 63.50 and 31.75");
        shift[5] = 0.0;

        // Accept a stage-6 residue above +0.3 V where stage 6 decided 0
        // Stage 5 hands stage 6 +0.14 to +0.18 V, under its upper threshold at +0.2 V,
        // so stage 6 decides 0 and its residue reaches +0.36 V. The flash reads code 3
        // at dither position 0 in setting C, which the four positions still resolve.
        shift[5] = 0.16;
        upper[6] = 0.2;
        $display("test mode, stage-6 residue above +0.3 V with d6 = 0");
        expect_weights(10'd254, 10'd127, "stage-6 redundancy accepted, weights 63.50 and 31.75");

        // Reject a stage-6 residue above +0.3 V where stage 6 decided +1
        // Stage 5 hands stage 6 +0.5 V, past the redundancy, stage 6 decides +1 and
        // hands the flash +0.4 V.
        shift[5] = 0.5;
        upper[6] = VREF / 4;
        $display("test mode, stage-6 input past the redundancy");
        expect_rejection(TEST_INPUT, "trim_error raised for a flash code 3 at position 0 with d6 = +1",
                         "old weights kept after the range error");
        shift[5] = 0.0;

        // Reject a run at a large input
        $display("test mode at 0.4 V");
        expect_rejection(0.4, "trim_error raised", "old weights kept");

        // Trim with comparators 45 mV (about 3 sigma) off in every combination
        // Stage gains of 1.99 and 1.984 put W1 and W2 within 1 % of the stage-bench
        // weights at typical (62.88 and 31.86, trim bench). Stage 1's upper threshold
        // sits at +110 mV, and each threshold of stages 2 to 6 and of the flash is
        // 45 mV up or down, in all 8192 combinations.
        $display("test mode, stage 1 upper threshold at +110 mV, other comparators +-45 mV");
        nominal_stages;
        gain[1] = 1.99;
        for (int k = 2; k <= 6; k++)
            gain[k] = 1.984;
        upper[1] = 0.110;
        rejected = 0;
        missed = 0;
        worst = 0.0;
        quiet = 1'b1;
        for (combinations = 0; combinations < 8192; combinations++) begin
            for (int k = 2; k <= 6; k++) begin
                upper[k] = VREF / 4 + (combinations[2 * k - 4] ? 0.045 : -0.045);
                lower[k] = -VREF / 4 + (combinations[2 * k - 3] ? 0.045 : -0.045);
            end
            for (int i = 0; i < 3; i++)
                flash_shift[i] = combinations[10 + i] ? 0.045 : -0.045;
            tally("combination", combinations);
        end
        quiet = 1'b0;
        $display("  %0d combinations, %0d rejected, %0d over 1 LSB, worst error %0.3f LSB",
                 combinations, rejected, missed, worst);
        check(rejected == 0, "every combination writes weights");
        check(missed == 0, "every combination within 1 LSB of the true weights");

        // Trim with stage 3's upper comparator alternating at the input of setting A
        // Setting A hands stage 3 about +0.296 V. In a mismatch sample of the converter at
        // typical that comparator's threshold sat there, and it decided 0 and +1 on
        // alternate samples of setting A, starting with 0.
        upper[3] = TEST_INPUT * gain[1] * gain[2];
        alternating = 1'b1;
        $display("test mode, stage-3 upper threshold at %0.4f V, alternating in setting A", upper[3]);
        trim_error_lsb(written, error);
        check_listed(written && error <= 1.0, "stage-3 alternation in setting A, weights within 1 LSB",
                     "logic_stage3_alternation");
        alternating = 1'b0;

        // Trim over draws of the measured comparator spread
        // Every comparator of the six stages and the flash is offset by a draw of
        // sigma 17.9 mV, more than the 15.4 mV of the strongarm bench at typical.
        $display("test mode, 200 draws of comparator offsets, sigma 17.9 mV");
        rejected = 0;
        missed = 0;
        worst = 0.0;
        seed = 19;
        quiet = 1'b1;
        for (draws = 0; draws < 200; draws++) begin
            for (int k = 1; k <= 6; k++) begin
                draw(upper[k], 0.0179);
                upper[k] += VREF / 4;
                draw(lower[k], 0.0179);
                lower[k] -= VREF / 4;
            end
            for (int i = 0; i < 3; i++)
                draw(flash_shift[i], 0.0179);
            tally("draw", draws);
        end
        quiet = 1'b0;
        $display("  %0d draws, %0d rejected, %0d over 1 LSB, worst error %0.3f LSB",
                 draws, rejected, missed, worst);
        check(rejected == 0, "every draw writes weights");
        check(missed == 0, "every draw within 1 LSB of the true weights");

        // Report unknowns and control timing
        watching = 1'b0;
        check(unknown_count == 0, "no output x or z before any clock edge");
        check(timing_errors == 0, "force and dither steady in their windows");

        $display("%0d passed, %0d failed, %0d listed misses", passed, failed, listed);
        $finish(0);
    end

endmodule
