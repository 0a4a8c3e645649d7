// cuasdac calibration controller testbench

`timescale 1ns/1ps

module cuasdac_cal_tb;

    localparam real HALF_PERIOD     = 10.0;
    localparam real DAC_PERIOD      = 2.5;
    localparam real CLOCK_LAG       = 1.0;
    localparam real DRIVER_DELAY    = 0.8;
    localparam real TRIM_DELAY      = 1.0;
    localparam real STROBE_DELAY    = 0.5;
    localparam real COMPARATOR_TIME = 8.0;
    localparam real EDGE_CHECK      = 0.1;
    localparam int  LOAD_CYCLE      = 3;
    localparam int  FIRST_STROBE    = 6;
    localparam int  REPORT_A_CYCLE  = 29;
    localparam int  REPORT_B_CYCLE  = 30;
    localparam int  CAL_CYCLES      = 31;
    localparam int  MAX_CYCLES      = 80;
    localparam int  DECISIONS       = 12;
    localparam real DECISION_TIME   = 40.0;
    localparam real SAMPLE_WIDTH    = 10.0;
    localparam real STROBE_WIDTH    = 20.0;
    localparam real MIN_LAUNCH      = 18.0;
    localparam real MIN_ARRIVAL     = 10.0;
    localparam real WATCHDOG_NS     = 60000.0;

    logic       clk_cal = 1'b0;
    logic       clk_dac = 1'b0;
    logic       rst_n   = 1'b1;
    logic       cmp;
    logic       mode    = 1'b0;
    logic [5:0] trim;
    logic       sce, pat, sample, strobe, cmp_en, cal_done, cal_fail, mix;

    cuasdac_cal dut (.*);

    int errors = 0;

    // Count a failed check
    task automatic fail(input string what);
        errors++;
        $display("  FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // Run both clocks
    // clk_cal comes from a divider on the 400 MHz clock and lags it by
    // CLOCK_LAG, so a pattern change is taken 1.5 ns after its clk_cal edge.
    always #(HALF_PERIOD) clk_cal = ~clk_cal;

    initial begin
        #(DAC_PERIOD - CLOCK_LAG);
        forever begin
            clk_dac = 1'b1;
            #(DAC_PERIOD / 2.0);
            clk_dac = 1'b0;
            #(DAC_PERIOD / 2.0);
        end
    end

    // Count clk_cal edges since the reset release
    // A falling edge takes the number of the rising edge before it, so the
    // trim, cal_done and cal_fail flops switch on edges numbered n + 0.5.
    int  edges     = 0;
    real last_fall = -1.0;

    always @(posedge clk_cal) edges++;

    always @(negedge clk_cal) last_fall = $realtime;

    // Analog side
    // Mismatch and offset are in trim codes. A positive mismatch makes tap 5
    // strong, so the balanced code is 32 - mismatch, and a positive offset
    // pushes the comparator towards cmp = 1.
    real  mismatch = 0.0;
    real  offset   = 0.0;
    logic retimed, loaded, loaded_valid;
    logic applied, applied_valid = 1'b0;
    logic [5:0] trim_applied;
    real  level_moved   = 0.0;
    real  pattern_moved = 0.0;

    function automatic real level(input logic pattern_a, input logic [5:0] code);
        real imbalance;
        imbalance = real'(code) - 32.0 + mismatch;
        return pattern_a ? imbalance / 2.0 : -imbalance / 2.0;
    endfunction

    // Retime the pattern bit, then load taps 5 and 6 from it
    always @(posedge clk_dac) begin
        retimed      <= pat;
        loaded       <= retimed;
        loaded_valid <= sce;
    end

    // Drive the outputs once the tap latches open
    always @(negedge clk_dac) begin
        applied       <= #(DRIVER_DELAY) loaded;
        applied_valid <= #(DRIVER_DELAY) loaded_valid;
    end

    // Move the trim ladder
    always @(trim) trim_applied <= #(TRIM_DELAY) trim;

    always @(applied or applied_valid or trim_applied) level_moved = $realtime;

    always @(applied or applied_valid) pattern_moved = $realtime;

    // Comparator and its checks
    real        held;
    logic       held_pattern, held_valid;
    logic [5:0] held_trim;
    int         strobes;
    int         reference [2];
    real        pat_launch, sample_rise, strobe_rise, trim_change;
    real        launch_margin, arrival_margin, settle_margin, latch_margin;

    always @(pat) pat_launch = $realtime;

    // Move the trim only on a falling edge, never with the strobe
    // The strobe block repeats the strobe check, because the two blocks wake
    // in either order when they share an edge.
    always @(trim) if (rst_n === 1'b1) begin
        trim_change = $realtime;
        if (trim_change == strobe_rise)
            fail("trim moved on the strobe's edge");
        else if (trim_change != last_fall)
            fail($sformatf("trim moved to %0d off a falling clk_cal edge", trim));
        if (strobe === 1'b1 && trim_change > strobe_rise) begin
            if (trim_change - strobe_rise < COMPARATOR_TIME)
                fail($sformatf("trim moved %0.3f ns after the strobe, before the latch resolved",
                               trim_change - strobe_rise));
            if (trim_change - strobe_rise < latch_margin) latch_margin = trim_change - strobe_rise;
        end
    end

    // Tie each trim move to sample during the search and to the report after it
    // The check waits EDGE_CHECK after the falling edge, so it sees sample and
    // trim whichever of them updated first.
    always @(negedge clk_cal) if (rst_n === 1'b1) begin
        #(EDGE_CHECK);
        if (trim_change == last_fall) begin
            if (strobes < DECISIONS) begin
                if (sample_rise != last_fall)
                    fail($sformatf("trim moved to %0d without sample", trim));
            end else if (edges != REPORT_A_CYCLE && edges != REPORT_B_CYCLE
                         && edges != CAL_CYCLES) begin
                fail($sformatf("trim moved to %0d after clk_cal edge %0d", trim, edges));
            end
        end
    end

    // Move cal_done and cal_fail only on a falling edge
    always @(cal_done or cal_fail) if (rst_n === 1'b1) begin
        if ($realtime != last_fall) fail("cal_done or cal_fail moved off a falling clk_cal edge");
    end

    // Check the sample window against the decision schedule
    always @(posedge sample) if (rst_n === 1'b1) begin
        if (edges != FIRST_STROBE - 2 + 2 * strobes)
            fail($sformatf("sample rose after clk_cal edge %0d", edges));
        if (sample_rise >= 0.0 && $realtime - sample_rise != DECISION_TIME)
            fail($sformatf("samples %0.3f ns apart", $realtime - sample_rise));
        sample_rise = $realtime;
        if (sample_rise == strobe_rise) fail("sample rose on the strobe's edge");
    end

    // Hold the level when sampling ends
    // The trial code arrives with sample and reaches the ladder TRIM_DELAY
    // later, so only the pattern must stay still for the whole window.
    always @(negedge sample) if (rst_n === 1'b1) begin
        if ($realtime - sample_rise != SAMPLE_WIDTH)
            fail($sformatf("sample high for %0.3f ns", $realtime - sample_rise));
        if (pattern_moved > sample_rise) fail("pattern moved while sampling");
        if (level_moved > sample_rise + TRIM_DELAY)
            fail($sformatf("level moved %0.3f ns into the sample", level_moved - sample_rise));
        if (trim_applied !== trim) fail("trim not settled at the hold");
        if ($realtime - level_moved < settle_margin) settle_margin = $realtime - level_moved;
        held         = level(applied, trim_applied);
        held_pattern = applied;
        held_valid   = applied_valid;
        held_trim    = trim_applied;
    end

    // Decide at the strobe and follow the search in a reference model
    always @(posedge strobe) if (rst_n === 1'b1) begin
        int         search, position;
        logic [5:0] trial;
        logic       decision;

        search   = strobes % 2;
        position = 5 - strobes / 2;
        trial    = 6'(reference[search]) | (6'd1 << position);
        strobes++;

        if (edges != FIRST_STROBE - 2 + 2 * strobes)
            fail($sformatf("strobe %0d rose at clk_cal edge %0d", strobes, edges));
        if (strobe_rise >= 0.0 && $realtime - strobe_rise != DECISION_TIME)
            fail($sformatf("strobes %0.3f ns apart", $realtime - strobe_rise));
        strobe_rise = $realtime;
        if (strobe_rise == sample_rise) fail("strobe rose on the sample's edge");
        if (strobes > DECISIONS) fail("more strobes than decisions");

        if (sample !== 1'b0) fail("strobe while sampling");
        if (cmp_en !== 1'b1) fail("strobe with the comparator disabled");
        if (!held_valid || !applied_valid || sce !== 1'b1)
            fail("decision on a level that is not a calibration pattern");
        if (applied === held_pattern) fail("pattern did not change before the strobe");
        if (held_pattern !== (search == 0 ? 1'b1 : 1'b0))
            fail($sformatf("search %s sampled the wrong pattern", search == 0 ? "A" : "B"));
        if (held_trim !== trial)
            fail($sformatf("trial code %0d instead of %0d", held_trim, trial));
        if (trim_applied !== held_trim) fail("trim moved between the sample and the strobe");
        if (trim_change == strobe_rise)
            fail("trim moved on the strobe's edge");
        else if (trim_change > sample_rise)
            fail($sformatf("trim moved %0.3f ns after sample rose", trim_change - sample_rise));

        if (strobe_rise - pat_launch < MIN_LAUNCH)
            fail($sformatf("compared pattern launched %0.3f ns before the strobe",
                           strobe_rise - pat_launch));
        if (strobe_rise - level_moved < MIN_ARRIVAL)
            fail($sformatf("compared pattern arrived %0.3f ns before the strobe",
                           strobe_rise - level_moved));
        if (strobe_rise - pat_launch < launch_margin) launch_margin = strobe_rise - pat_launch;
        if (strobe_rise - level_moved < arrival_margin) arrival_margin = strobe_rise - level_moved;

        decision = (level(applied, trim_applied) - held + offset) > 0.0;
        if ((search == 0 ? decision : ~decision) == 1'b1)
            reference[search] = reference[search] | (1 << position);

        // Make cmp unknown until the latch resolves, so a result taken early shows
        #(STROBE_DELAY);
        cmp = 1'bx;
        #(COMPARATOR_TIME - STROBE_DELAY);
        cmp = decision;
    end

    // Check the strobe width
    always @(negedge strobe) if (rst_n === 1'b1) begin
        if ($realtime - strobe_rise != STROBE_WIDTH)
            fail($sformatf("strobe high for %0.3f ns", $realtime - strobe_rise));
        if ($realtime == sample_rise) fail("strobe fell on the sample's edge");
    end

    // Stop a hung run
    initial begin
        #(WATCHDOG_NS);
        $display("watchdog expired at %0.1f ns", $realtime);
        $display("BENCH FAIL");
        $finish;
    end

    // Check every output against its reset value
    task automatic check_reset_values();
        if ({trim, sce, pat, sample, strobe, cmp_en, cal_done, cal_fail, mix} !==
            {6'd32, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0})
            fail($sformatf("reset values trim=%0d sce=%b pat=%b sample=%b strobe=%b cmp_en=%b cal_done=%b cal_fail=%b mix=%b",
                           trim, sce, pat, sample, strobe, cmp_en, cal_done, cal_fail, mix));
    endtask

    // Reduce with XOR because Icarus 13 flags a known concatenation as unknown
    task automatic check_known();
        if ((^{trim, sce, pat, sample, strobe, cmp_en, cal_done, cal_fail, mix}) === 1'bx)
            fail($sformatf("unknown output trim=%b sce=%b pat=%b sample=%b strobe=%b cmp_en=%b cal_done=%b cal_fail=%b mix=%b",
                           trim, sce, pat, sample, strobe, cmp_en, cal_done, cal_fail, mix));
    endtask

    // Assert reset mid-cycle and release it mid-cycle
    task automatic apply_reset();
        @(negedge clk_cal);
        #3.0;
        rst_n = 1'b0;
        #1.0;
        check_known();
        check_reset_values();
        repeat (3) @(posedge clk_cal);
        #1.0;
        check_reset_values();
        @(negedge clk_cal);
        #3.0;
        strobes        = 0;
        reference      = '{0, 0};
        sample_rise    = -1.0;
        strobe_rise    = -1.0;
        trim_change    = -1.0;
        launch_margin  = 1.0e9;
        arrival_margin = 1.0e9;
        settle_margin  = 1.0e9;
        latch_margin   = 1.0e9;
        edges          = 0;
        rst_n          = 1'b1;
    endtask

    // Clamp a code to the trim range
    function automatic int clamp(input int code);
        return code < 0 ? 0 : (code > 63 ? 63 : code);
    endfunction

    // Run one calibration and compare with the expected codes
    task automatic calibrate(input real case_mismatch, input real case_offset);
        int   expected_a, expected_b, expected_final;
        logic expected_fail;
        int   code_a, code_b;
        int   shown [4];
        logic falling, comparator_on;
        real  released, ideal;

        mismatch = case_mismatch;
        offset   = case_offset;
        $display("case mismatch %0.2f codes, offset %0.2f codes", mismatch, offset);

        // Search A keeps codes below 32 - m + o, search B codes up to 32 - m - o
        expected_a     = clamp($rtoi($ceil(32.0 - mismatch + offset)) - 1);
        expected_b     = clamp($rtoi($floor(32.0 - mismatch - offset)));
        expected_final = (expected_a + expected_b + 1) / 2;
        expected_fail  = expected_a == 0 || expected_a == 63 || expected_b == 0 || expected_b == 63;
        ideal          = 32.0 - mismatch;

        mode = 1'b1;
        apply_reset();
        released = $realtime;
        shown    = '{-1, -1, -1, -1};
        falling  = 1'b0;

        // Check the outputs after every clk_cal edge
        // sce and cmp_en fall on edge CAL_CYCLES, half a cycle ahead of cal_done.
        while (cal_done !== 1'b1 && edges < MAX_CYCLES) begin
            @(clk_cal);
            #1.0;
            falling = clk_cal === 1'b0;
            check_known();
            if (cal_done !== 1'b1) begin
                comparator_on = edges >= LOAD_CYCLE && edges < CAL_CYCLES;
                if (mix !== 1'b0) fail("mix high before cal_done");
                if (cal_fail !== 1'b0) fail("cal_fail high before cal_done");
                if (!comparator_on && (sce !== 1'b0 || cmp_en !== 1'b0))
                    fail("comparator or pattern on outside the calibration");
                if (comparator_on && (sce !== 1'b1 || cmp_en !== 1'b1))
                    fail("comparator or pattern off during the calibration");
                shown = '{shown[1], shown[2], shown[3], int'(trim)};
            end
        end

        // Read both codes back from cal_done, a whole cycle each
        code_a = shown[0];
        code_b = shown[2];
        if (shown[1] != code_a) fail($sformatf("code A shown as %0d then %0d", shown[0], shown[1]));
        if (shown[3] != code_b) fail($sformatf("code B shown as %0d then %0d", shown[2], shown[3]));

        $display("  cal_done at clk_cal edge %0.1f, %0.1f ns after rst_n release",
                 real'(edges) + (falling ? 0.5 : 0.0), $realtime - 1.0 - released);
        $display("  compared pattern launched %0.1f ns and applied %0.1f ns before each strobe",
                 launch_margin, arrival_margin);
        $display("  trim settled %0.1f ns before each hold and moved %0.1f ns after each strobe",
                 settle_margin, latch_margin);
        $display("  search codes %0d and %0d, final trim %0d, cal_fail %b (expected %0d %0d %0d %b, ideal %0.2f)",
                 code_a, code_b, trim, cal_fail, expected_a, expected_b, expected_final,
                 expected_fail, ideal);

        if (edges != CAL_CYCLES || !falling)
            fail($sformatf("cal_done after clk_cal edge %0d%s", edges, falling ? ".5" : ""));
        if (strobes != DECISIONS) fail($sformatf("%0d strobes", strobes));
        if (reference[0] != expected_a || reference[1] != expected_b)
            fail($sformatf("bench decisions give codes %0d and %0d", reference[0], reference[1]));
        if (code_a != expected_a) fail("code of search A");
        if (code_b != expected_b) fail("code of search B");
        if (int'(trim) != expected_final) fail("final trim");
        if (cal_fail !== expected_fail) fail("cal_fail");
        if (!expected_fail && ((real'(trim) - ideal) > 1.0 || (ideal - real'(trim)) > 1.0))
            fail("final trim more than one step from the ideal code");

        // Check the final state holds and mode is obeyed
        if ({sce, sample, strobe, cmp_en, mix} !== 5'b00001)
            fail("final state outputs");
        mode = 1'b0;
        #1.0;
        if (mix !== 1'b0) fail("mix does not follow mode = 0");
        repeat (8) @(posedge clk_cal);
        #1.0;
        check_known();
        if (cal_done !== 1'b1 || cal_fail !== expected_fail || int'(trim) != expected_final
            || strobes != DECISIONS)
            fail("final state not held");
        mode = 1'b1;
        #1.0;
        if (mix !== 1'b1) fail("mix does not follow mode = 1");
    endtask

    // Abort a calibration part-way with reset
    task automatic abort_at(input int cycle, input logic expect_sample, input logic expect_strobe);
        $display("case reset in cycle %0d", cycle);
        mismatch = 0.0;
        offset   = 0.0;
        mode     = 1'b1;
        apply_reset();
        repeat (cycle) @(posedge clk_cal);
        @(negedge clk_cal);
        #3.0;
        check_known();
        if (sce !== 1'b1 || cmp_en !== 1'b1 || cal_done !== 1'b0
            || sample !== expect_sample || strobe !== expect_strobe)
            fail($sformatf("cycle %0d sce=%b cmp_en=%b cal_done=%b sample=%b strobe=%b",
                           cycle, sce, cmp_en, cal_done, sample, strobe));
        rst_n = 1'b0;
        #1.0;
        check_known();
        check_reset_values();
    endtask

    initial begin
        int errors_before;

        // Wait for a clock edge in reset because Verilator starts the
        // synchroniser at zero and sees no reset edge at power-up
        $display("cuasdac_cal bench");
        #1.0;
        rst_n = 1'b0;
        @(posedge clk_cal);
        #1.0;
        check_known();
        check_reset_values();
        $display("power-up reset checked");

        abort_at(8, 1'b1, 1'b1);

        // Mismatch and offset at their limits
        calibrate( 8.0,  16.0);
        calibrate( 8.0, -16.0);
        calibrate(-8.0,  16.0);
        calibrate(-8.0, -16.0);

        // Ordinary cases
        calibrate( 0.0,   0.0);
        calibrate( 0.0,  16.0);
        calibrate( 3.3,  -7.6);
        calibrate(-5.5,  12.25);

        // Searches ending next to and at either end of the range
        calibrate(-15.0,  16.0);
        calibrate(-15.0,  16.5);
        calibrate( 14.5, -16.0);
        calibrate( 15.0, -16.0);
        calibrate(-14.5, -16.0);
        calibrate(-15.0, -16.0);
        calibrate( 15.0,  16.0);
        calibrate( 15.5,  16.0);

        // Mismatch or offset beyond the trim range
        calibrate( 40.0,   0.0);
        calibrate(-40.0,   0.0);
        calibrate(  0.0,  40.0);
        calibrate(  0.0, -40.0);

        errors_before = errors;
        abort_at(30, 1'b0, 1'b0);
        calibrate(-2.0, 1.0);
        if (errors != errors_before) $display("  restart after reset failed");

        $display("%0d errors", errors);
        if (errors == 0) $display("BENCH PASS");
        else             $display("BENCH FAIL");
        $finish;
    end

endmodule
