// cuasdac calibration controller testbench

`timescale 1ns/1ps

module cuasdac_cal_tb;

    localparam real HALF_PERIOD     = 10.0;
    localparam int  CAL_CYCLES      = 31;
    localparam int  REPORT_1_CYCLE  = 17;
    localparam int  REPORT_2_CYCLE  = 30;
    localparam int  MAX_CYCLES      = 80;
    localparam int  DECISIONS       = 12;
    localparam real STROBE_WIDTH    = 20.0;
    localparam real COMPARATOR_TIME = 3.0;
    localparam real WATCHDOG_NS     = 40000.0;

    logic       clk_cal = 1'b0;
    logic       clk_dac = 1'b0;
    logic       rst_n   = 1'b1;
    logic       cmp;
    logic       mode    = 1'b0;
    logic [5:0] trim;
    logic       sce, pat, sample, strobe, cmp_en, cal_done, mix;

    cuasdac_cal dut (.*);

    int errors = 0;

    // Count a failed check
    task automatic fail(input string what);
        errors++;
        $display("  FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // Run both clocks
    // The 400 MHz edge leads each clk_cal edge by 0.3 ns, as after the
    // divider, so a pattern change is taken 2.2 ns after the clk_cal edge.
    always #(HALF_PERIOD) clk_cal = ~clk_cal;

    initial begin
        #2.2;
        forever begin
            clk_dac = 1'b1;
            #1.25;
            clk_dac = 1'b0;
            #1.25;
        end
    end

    // Analog side
    // Mismatch and offset are in trim codes. A positive mismatch makes tap 5
    // strong, so the balanced code is 32 - mismatch, and a positive offset
    // pushes the comparator towards cmp = 1.
    real mismatch;
    real offset;
    logic pattern;
    logic pattern_valid = 1'b0;
    real held;
    logic held_pattern;
    logic held_valid;
    int strobes;
    real strobe_rise = 0.0;

    function automatic real level(input logic pattern_a, input logic [5:0] code);
        real imbalance;
        imbalance = real'(code) - 32.0 + mismatch;
        return pattern_a ? imbalance / 2.0 : -imbalance / 2.0;
    endfunction

    // Load the pattern on the 400 MHz clock
    always @(posedge clk_dac) begin
        pattern       <= pat;
        pattern_valid <= sce;
    end

    // Hold the level when sampling ends
    always @(negedge sample) begin
        held         = level(pattern, trim);
        held_pattern = pattern;
        held_valid   = pattern_valid;
    end

    // Decide at the strobe
    always @(posedge strobe) begin
        logic decision;
        strobes++;
        strobe_rise = $realtime;
        if (clk_cal !== 1'b0) fail("strobe rose outside the low half of clk_cal");
        if (sample !== 1'b0) fail("strobe while sampling");
        if (cmp_en !== 1'b1) fail("strobe with the comparator disabled");
        if (!held_valid || !pattern_valid || sce !== 1'b1)
            fail("decision on a level that is not a calibration pattern");
        if (pattern === held_pattern) fail("pattern did not change before the strobe");
        if (held_pattern !== (strobes <= DECISIONS / 2 ? 1'b1 : 1'b0))
            fail("wrong polarity order between the searches");
        decision = (level(pattern, trim) - held + offset) > 0.0;
        #(COMPARATOR_TIME);
        cmp = decision;
    end

    // Check the strobe width
    always @(negedge strobe) begin
        if (strobe_rise > 0.0 && $realtime - strobe_rise != STROBE_WIDTH)
            fail($sformatf("strobe high for %0.3f ns", $realtime - strobe_rise));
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
        if ({trim, sce, pat, sample, strobe, cmp_en, cal_done, mix} !==
            {6'd32, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0})
            fail($sformatf("reset values trim=%0d sce=%b pat=%b sample=%b strobe=%b cmp_en=%b cal_done=%b mix=%b",
                           trim, sce, pat, sample, strobe, cmp_en, cal_done, mix));
    endtask

    // Reduce with XOR because Icarus 13 flags a known concatenation as unknown
    task automatic check_known();
        if ((^{trim, sce, pat, sample, strobe, cmp_en, cal_done, mix}) === 1'bx)
            fail($sformatf("unknown output trim=%b sce=%b pat=%b sample=%b strobe=%b cmp_en=%b cal_done=%b mix=%b",
                           trim, sce, pat, sample, strobe, cmp_en, cal_done, mix));
    endtask

    // Assert reset mid-cycle and release it mid-cycle
    task automatic apply_reset();
        @(negedge clk_cal);
        #3.0;
        rst_n   = 1'b0;
        strobes = 0;
        #1.0;
        check_known();
        check_reset_values();
        repeat (3) @(posedge clk_cal);
        #1.0;
        check_reset_values();
        @(negedge clk_cal);
        #3.0;
        rst_n = 1'b1;
    endtask

    // Run one calibration and compare with the expected codes
    task automatic calibrate(input real case_mismatch, input real case_offset);
        int  cycles, expected_first, expected_second, expected_final;
        int  first_code, second_code;
        real released, ideal;

        mismatch = case_mismatch;
        offset   = case_offset;
        $display("case mismatch %0.2f codes, offset %0.2f codes", mismatch, offset);

        // Search 1 keeps codes below 32 - m + o, search 2 codes up to 32 - m - o
        expected_first  = $rtoi($ceil(32.0 - mismatch + offset)) - 1;
        expected_second = $rtoi($floor(32.0 - mismatch - offset));
        if (expected_first < 0) expected_first = 0;
        if (expected_first > 63) expected_first = 63;
        if (expected_second < 0) expected_second = 0;
        if (expected_second > 63) expected_second = 63;
        expected_final = (expected_first + expected_second + 1) / 2;
        ideal = 32.0 - mismatch;

        mode = 1'b1;
        apply_reset();
        released    = $realtime;
        cycles      = 0;
        first_code  = -1;
        second_code = -1;

        while (cal_done !== 1'b1 && cycles < MAX_CYCLES) begin
            @(posedge clk_cal);
            cycles++;
            #1.0;
            check_known();
            if (cal_done !== 1'b1 && mix !== 1'b0) fail("mix high before cal_done");
            if (cycles == REPORT_1_CYCLE) first_code = int'(trim);
            if (cycles == REPORT_2_CYCLE) second_code = int'(trim);
        end

        $display("  cal_done at clk_cal edge %0d, %0.1f ns after rst_n release",
                 cycles, $realtime - 1.0 - released);
        $display("  search codes %0d and %0d, final trim %0d (expected %0d %0d %0d, ideal %0.2f)",
                 first_code, second_code, trim, expected_first, expected_second,
                 expected_final, ideal);

        if (cycles != CAL_CYCLES) fail($sformatf("cal_done after %0d cycles", cycles));
        if (strobes != DECISIONS) fail($sformatf("%0d strobes", strobes));
        if (first_code != expected_first) fail("first search code");
        if (second_code != expected_second) fail("second search code");
        if (int'(trim) != expected_final) fail("final trim");
        if ((real'(trim) - ideal) > 1.0 || (ideal - real'(trim)) > 1.0)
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
        if (cal_done !== 1'b1 || int'(trim) != expected_final || strobes != DECISIONS)
            fail("final state not held");
        mode = 1'b1;
        #1.0;
        if (mix !== 1'b1) fail("mix does not follow mode = 1");
    endtask

    // Abort a calibration part-way with reset
    task automatic abort_midway();
        $display("case reset during the first search");
        mismatch = 0.0;
        offset   = 0.0;
        mode     = 1'b1;
        apply_reset();
        repeat (9) @(posedge clk_cal);
        #1.0;
        if (sample !== 1'b1 || sce !== 1'b1) fail("not searching at cycle 9");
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

        abort_midway();

        calibrate( 8.0,  16.0);
        calibrate( 8.0, -16.0);
        calibrate(-8.0,  16.0);
        calibrate(-8.0, -16.0);
        calibrate( 0.0,   0.0);
        calibrate( 0.0,  16.0);
        calibrate( 3.3,  -7.6);
        calibrate(-5.5,  12.25);

        errors_before = errors;
        abort_midway();
        calibrate(-2.0, 1.0);
        if (errors != errors_before) $display("  restart after reset failed");

        $display("%0d errors", errors);
        if (errors == 0) $display("BENCH PASS");
        else             $display("BENCH FAIL");
        $finish;
    end

endmodule
