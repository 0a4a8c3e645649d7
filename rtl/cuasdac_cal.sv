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
    output logic       mix
);

    typedef enum logic [2:0] {
        IDLE,
        LOAD,
        TRIAL,
        COMPARE,
        REPORT,
        DONE
    } state_t;

    localparam logic [5:0] TRIM_RESET = 6'd32;

    logic [1:0] sync;
    logic       rst_sync_n;

    state_t     state, state_next;
    logic       search, search_next;
    logic [2:0] bit_index, bit_index_next;
    logic       load_count, load_count_next;
    logic [5:0] code, code_next;
    logic [5:0] first, first_next;

    logic [5:0] trial;
    logic       keep;
    logic [5:0] mean;

    logic [5:0] trim_next;
    logic       sce_next, pat_next, sample_next, cmp_en_next, done_next;

    // Synchronise reset release
    always_ff @(posedge clk_cal or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign rst_sync_n = sync[1];

    // Decide the bit under test
    assign trial = code | (6'd1 << bit_index);
    assign keep  = search ? ~cmp : cmp;

    // Advance the sequence
    always_comb begin
        state_next      = state;
        search_next     = search;
        bit_index_next  = bit_index;
        load_count_next = load_count;
        code_next       = code;
        first_next      = first;

        case (state)
            IDLE: begin
                state_next      = LOAD;
                load_count_next = 1'b0;
            end

            LOAD: begin
                load_count_next = 1'b1;
                if (load_count) begin
                    state_next     = TRIAL;
                    search_next    = 1'b0;
                    bit_index_next = 3'd5;
                    code_next      = 6'd0;
                end
            end

            TRIAL: state_next = COMPARE;

            // The comparator output is sampled directly because its latch
            // resolves within 8 ns of the strobe, 2 ns ahead of this edge.
            COMPARE: begin
                if (keep) code_next = trial;
                if (bit_index == 3'd0) begin
                    state_next = REPORT;
                end else begin
                    state_next     = TRIAL;
                    bit_index_next = bit_index - 3'd1;
                end
            end

            REPORT: begin
                if (search) begin
                    state_next = DONE;
                end else begin
                    state_next     = TRIAL;
                    search_next    = 1'b1;
                    bit_index_next = 3'd5;
                    first_next     = code;
                    code_next      = 6'd0;
                end
            end

            DONE: state_next = DONE;

            default: state_next = IDLE;
        endcase
    end

    // Round the mean of both codes half up
    assign mean = {1'b0, first_next[5:1]} + {1'b0, code_next[5:1]}
                + {5'd0, first_next[0] | code_next[0]};

    // Decode the outputs of the next state
    // Every output except mix comes straight from a flop, so the analog
    // side never sees a decode glitch on trim, pat or sample.
    always_comb begin
        trim_next   = TRIM_RESET;
        sce_next    = 1'b1;
        pat_next    = 1'b1;
        sample_next = 1'b1;
        cmp_en_next = 1'b1;
        done_next   = 1'b0;

        case (state_next)
            // Keep the comparator off the outputs until calibration starts
            IDLE: begin
                sce_next    = 1'b0;
                sample_next = 1'b0;
                cmp_en_next = 1'b0;
            end

            LOAD: trim_next = TRIM_RESET;

            TRIAL: begin
                trim_next = code_next | (6'd1 << bit_index_next);
                pat_next  = ~search_next;
            end

            // The delay line reloads its pattern only at the next 400 MHz
            // edge after pat changes, so sample may fall on the same edge.
            COMPARE: begin
                trim_next   = code_next | (6'd1 << bit_index_next);
                pat_next    = search_next;
                sample_next = 1'b0;
            end

            REPORT: trim_next = code_next;

            DONE: begin
                trim_next   = mean;
                sce_next    = 1'b0;
                sample_next = 1'b0;
                cmp_en_next = 1'b0;
                done_next   = 1'b1;
            end

            default: begin
                sce_next    = 1'b0;
                sample_next = 1'b0;
            end
        endcase
    end

    // Register state and outputs
    always_ff @(posedge clk_cal or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state      <= IDLE;
            search     <= 1'b0;
            bit_index  <= 3'd5;
            load_count <= 1'b0;
            code       <= 6'd0;
            first      <= 6'd0;
            trim       <= TRIM_RESET;
            sce        <= 1'b0;
            pat        <= 1'b1;
            sample     <= 1'b0;
            cmp_en     <= 1'b0;
            cal_done   <= 1'b0;
        end else begin
            state      <= state_next;
            search     <= search_next;
            bit_index  <= bit_index_next;
            load_count <= load_count_next;
            code       <= code_next;
            first      <= first_next;
            trim       <= trim_next;
            sce        <= sce_next;
            pat        <= pat_next;
            sample     <= sample_next;
            cmp_en     <= cmp_en_next;
            cal_done   <= done_next;
        end
    end

    // Strobe the comparator mid-way through the compare cycle
    always_ff @(negedge clk_cal or negedge rst_sync_n) begin
        if (!rst_sync_n) strobe <= 1'b0;
        else             strobe <= (state == COMPARE);
    end

    // Obey mode once calibrated
    assign mix = cal_done & mode;

endmodule
