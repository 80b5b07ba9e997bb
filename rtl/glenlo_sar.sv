`timescale 1ns/1ps

// Path select and 3-bit gain search for the LO amplifier. The selected path
// is enabled, and after every path change we hold off four clock periods so its
// bias can settle. A search sets one bit per comparison, holding each trial
// code for two periods so the comparator decides 7.5 ns after the code edge,
// and keeps the smallest code whose output reaches the target (7 if none does).
module glenlo_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sel,
    input  logic       cal,
    input  logic       cmp,
    output logic [2:0] code_tx,
    output logic       en_tx,
    output logic [2:0] code_rx,
    output logic       en_rx,
    output logic       busy,
    output logic       done
);

    localparam logic [2:0] CODE_RESET = 3'b100;
    localparam logic [1:0] WAIT_LAST = 2'd3;

    typedef enum logic [1:0] {
        WAIT,
        IDLE,
        SEARCH
    } state_t;

    state_t     state;
    logic       path;
    logic [1:0] wait_count;
    logic [2:0] trial;
    logic       hold;
    logic [2:0] result;
    logic [2:0] saved;
    logic       request;

    // sel and cal come from outside the clock domain
    logic sel_meta, sel_sync;
    logic cal_meta, cal_sync, cal_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel_meta <= 1'b0;
            sel_sync <= 1'b0;
            cal_meta <= 1'b0;
            cal_sync <= 1'b0;
            cal_last <= 1'b0;
        end else begin
            sel_meta <= sel;
            sel_sync <= sel_meta;
            cal_meta <= cal;
            cal_sync <= cal_meta;
            cal_last <= cal_sync;
        end
    end

    logic       cal_rise;
    logic       start;
    logic [2:0] decided;
    logic [2:0] next_trial;
    logic [2:0] next_code;

    assign cal_rise   = cal_sync & ~cal_last;
    assign decided    = cmp ? result : (result | trial);
    assign next_trial = trial >> 1;

    // Next trial code: bits decided so far, the next bit clear, ones below it
    assign next_code = decided | (next_trial >> 1);

    // A search starts on a cal edge, or at the end of a wait while cal is high
    always_comb begin
        case (state)
            WAIT:    start = (wait_count == WAIT_LAST) && (request || cal_rise || cal_sync);
            IDLE:    start = request || cal_rise;
            default: start = 1'b0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= WAIT;
            path       <= 1'b0;
            en_tx      <= 1'b1;
            en_rx      <= 1'b0;
            code_tx    <= CODE_RESET;
            code_rx    <= CODE_RESET;
            saved      <= CODE_RESET;
            wait_count <= 2'd0;
            trial      <= 3'b000;
            hold       <= 1'b0;
            result     <= 3'b000;
            request    <= 1'b0;
            busy       <= 1'b1;
            done       <= 1'b0;
        end else if (sel_sync != path) begin
            // Path change, abandoning any search and restoring the old code
            if (state == SEARCH) begin
                if (path) code_rx <= saved;
                else      code_tx <= saved;
            end
            path       <= sel_sync;
            en_tx      <= ~sel_sync;
            en_rx      <= sel_sync;
            state      <= WAIT;
            wait_count <= 2'd0;
            request    <= request | cal_rise;
            busy       <= 1'b1;
            done       <= 1'b0;
        end else if (start) begin
            // First trial code 3'b011
            if (path) begin
                saved   <= code_rx;
                code_rx <= 3'b011;
            end else begin
                saved   <= code_tx;
                code_tx <= 3'b011;
            end
            state   <= SEARCH;
            trial   <= 3'b100;
            hold    <= 1'b0;
            result  <= 3'b000;
            request <= 1'b0;
            busy    <= 1'b1;
            done    <= 1'b0;
        end else begin
            request <= request | cal_rise;

            case (state)
                WAIT: begin
                    if (wait_count == WAIT_LAST) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                    end else begin
                        wait_count <= wait_count + 2'd1;
                    end
                end

                SEARCH: begin
                    hold <= ~hold;

                    // cmp is taken on the second edge after the trial code was set
                    if (hold) begin
                        result <= decided;
                        trial  <= next_trial;
                        if (path) code_rx <= next_code;
                        else      code_tx <= next_code;

                        if (trial == 3'b001) begin
                            state <= IDLE;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
