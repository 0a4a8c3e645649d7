// cuasdac calibration controller

`timescale 1ns/1ps

module cuasdac_cal (
    input  logic       clk_cal,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       mode,
    output logic [5:0] trim,
    output logic       sce,
    output logic       pat,
    output logic       sample,
    output logic       strobe,
    output logic       cmp_en,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       mix
);

    typedef enum logic [2:0] {
        IDLE,
        LOAD,
        SAMPLE,
        SETTLE,
        LAST_STROBE,
        REPORT_A,
        REPORT_B,
        DONE
    } state_t;

    localparam logic [5:0] TRIM_RESET = 6'd32;
    localparam logic [5:0] FIRST_BIT  = 6'd32;
    localparam logic       PATTERN_A  = 1'b1;
    localparam logic       PATTERN_B  = 1'b0;

    logic [1:0] sync;
    logic       rst_sync_n;

    // Searches are named by the pattern they sample (search = 0 for A)
    state_t     state, state_next;
    logic       search, search_next;
    logic [5:0] code_a, code_a_next;
    logic [5:0] code_b, code_b_next;
    logic [5:0] mask_a, mask_a_next;
    logic [5:0] mask_b, mask_b_next;
    logic       window, window_next;
    logic       window_late;

    logic       result_search;
    logic       keep;
    logic [5:0] mean;
    logic       railed;

    logic [5:0] trial, trim_next;
    logic       done, failed;
    logic       sce_next, pat_next, strobe_next, cmp_en_next, done_next, fail_next;

    // Synchronise reset release
    always_ff @(posedge clk_cal or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign rst_sync_n = sync[1];

    // Decide the bit under test
    // The result registered on an edge comes from the strobe one cycle
    // earlier, by when search has moved on to the other search.
    assign result_search = ~search;
    assign keep          = result_search ? ~cmp : cmp;

    // Round the mean of both codes half up
    assign mean = {1'b0, code_a[5:1]} + {1'b0, code_b[5:1]}
                + {5'd0, code_a[0] | code_b[0]};

    // Flag a search that ended at either end of the range
    assign railed = (code_a == 6'd0) || (code_a == 6'd63)
                 || (code_b == 6'd0) || (code_b == 6'd63);

    // Advance the sequence
    always_comb begin
        state_next      = state;
        search_next     = search;
        code_a_next     = code_a;
        code_b_next     = code_b;
        mask_a_next     = mask_a;
        mask_b_next     = mask_b;
        window_next     = 1'b0;
        strobe_next     = 1'b0;
        trim_next       = trial;
        sce_next        = sce;
        pat_next        = pat;
        cmp_en_next     = cmp_en;
        done_next       = done;
        fail_next       = failed;

        // Register the decision strobed on the last edge
        // cmp is taken straight from the comparator because its latch
        // resolves within 8 ns of the strobe, 12 ns ahead of this edge.
        if (strobe) begin
            if (result_search) begin
                if (keep) code_b_next = code_b | mask_b;
                mask_b_next = mask_b >> 1;
            end else begin
                if (keep) code_a_next = code_a | mask_a;
                mask_a_next = mask_a >> 1;
            end
        end

        case (state)
            // Load pattern A and connect the comparator
            IDLE: begin
                state_next  = LOAD;
                sce_next    = 1'b1;
                pat_next    = PATTERN_A;
                cmp_en_next = 1'b1;
            end

            // Launch the first trial of search A on pattern A
            LOAD: begin
                state_next  = SAMPLE;
                search_next = 1'b0;
                trim_next   = code_a | mask_a;
                window_next = 1'b1;
            end

            // Apply the compared pattern 20 ns ahead of the strobe
            SAMPLE: begin
                state_next = SETTLE;
                pat_next   = search ? PATTERN_A : PATTERN_B;
            end

            // Strobe, and launch the other search's trial unless it is done
            // The compared pattern just applied is that trial's sampled one.
            SETTLE: begin
                strobe_next = 1'b1;
                search_next = ~search;
                if ((search ? mask_a : mask_b) != 6'd0) begin
                    state_next  = SAMPLE;
                    trim_next   = search ? (code_a | mask_a) : (code_b | mask_b);
                    window_next = 1'b1;
                end else begin
                    state_next = LAST_STROBE;
                end
            end

            // Show both codes for a cycle each
            LAST_STROBE: begin
                state_next = REPORT_A;
                trim_next  = code_a;
            end

            REPORT_A: begin
                state_next = REPORT_B;
                trim_next  = code_b;
            end

            // Set the trim and hand over to the datapath
            REPORT_B: begin
                state_next  = DONE;
                trim_next   = mean;
                sce_next    = 1'b0;
                cmp_en_next = 1'b0;
                done_next   = 1'b1;
                fail_next   = railed;
            end

            DONE: state_next = DONE;
        endcase
    end

    // Register state and outputs
    always_ff @(posedge clk_cal or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state      <= IDLE;
            search     <= 1'b0;
            code_a     <= 6'd0;
            code_b     <= 6'd0;
            mask_a     <= FIRST_BIT;
            mask_b     <= FIRST_BIT;
            window     <= 1'b0;
            trial      <= TRIM_RESET;
            sce        <= 1'b0;
            pat        <= PATTERN_A;
            strobe     <= 1'b0;
            cmp_en     <= 1'b0;
            done       <= 1'b0;
            failed     <= 1'b0;
        end else begin
            state      <= state_next;
            search     <= search_next;
            code_a     <= code_a_next;
            code_b     <= code_b_next;
            mask_a     <= mask_a_next;
            mask_b     <= mask_b_next;
            window     <= window_next;
            trial      <= trim_next;
            sce        <= sce_next;
            pat        <= pat_next;
            strobe     <= strobe_next;
            cmp_en     <= cmp_en_next;
            done       <= done_next;
            failed     <= fail_next;
        end
    end

    // Launch the trim half a cycle after the strobe
    // A trim launched on the strobe edge reaches the comparator input while its
    // latch is still deciding, so the pins follow the register on the next
    // falling edge, with sample. cal_done and cal_fail rise with the final code.
    always_ff @(negedge clk_cal or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            trim     <= TRIM_RESET;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            trim     <= trial;
            cal_done <= done;
            cal_fail <= failed;
        end
    end

    // Delay the sample window by half a cycle
    always_ff @(negedge clk_cal or negedge rst_sync_n) begin
        if (!rst_sync_n) window_late <= 1'b0;
        else             window_late <= window;
    end

    // Sample in the second half of the launch cycle
    // sample rises on a falling edge and falls on a rising edge, which no
    // single flop can do. Its two flops never change on the same edge, so
    // the AND cannot glitch.
    assign sample = window & window_late;

    // Obey mode once calibrated
    assign mix = cal_done & mode;

endmodule
