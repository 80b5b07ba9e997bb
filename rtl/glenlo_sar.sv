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
    logic [2:0] next_trial;
    logic [2:0] decided;
    logic [2:0] next_code;
    logic       decide;

    assign cal_rise   = cal_sync & ~cal_last;
    assign next_trial = trial >> 1;

    // cmp is taken on the second edge after the trial code was set
    assign decide = (state == SEARCH) && hold;

    // Bits decided so far: the trial code with the trial bit and those below it clear
    assign decided = (path ? code_rx : code_tx) & ~(trial | next_trial | (next_trial >> 1));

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

    // cmp arrives late in the period, as the comparator decides after the
    // falling edge. Each code's next value is therefore ready beforehand as
    // the value for cmp high, with the trial bit to raise if cmp is low, so
    // cmp passes through one gate into the code registers.
    logic [2:0] code_tx_next, code_rx_next;
    logic [2:0] raise_tx, raise_rx;

    always_comb begin
        code_tx_next = code_tx;
        code_rx_next = code_rx;
        raise_tx     = 3'b000;
        raise_rx     = 3'b000;

        if (sel_sync != path) begin
            // Path change, abandoning any search and restoring the old code
            if (state == SEARCH) begin
                if (path) code_rx_next = saved;
                else      code_tx_next = saved;
            end
        end else if (start) begin
            // First trial code 3'b011
            if (path) code_rx_next = 3'b011;
            else      code_tx_next = 3'b011;
        end else if (decide) begin
            // cmp high means the output reaches the target, so the trial bit stays clear
            if (path) begin
                code_rx_next = next_code;
                raise_rx     = trial;
            end else begin
                code_tx_next = next_code;
                raise_tx     = trial;
            end
        end
    end

    glenlo_sar_code #(
        .WIDTH(6),
        .RESET({CODE_RESET, CODE_RESET})
    ) codes (
        .clk,
        .rst_n,
        .cmp,
        .next ({code_tx_next, code_rx_next}),
        .raise({raise_tx, raise_rx}),
        .q    ({code_tx, code_rx})
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= WAIT;
            path       <= 1'b0;
            en_tx      <= 1'b1;
            en_rx      <= 1'b0;
            saved      <= CODE_RESET;
            wait_count <= 2'd0;
            trial      <= 3'b000;
            hold       <= 1'b0;
            request    <= 1'b0;
            busy       <= 1'b1;
            done       <= 1'b0;
        end else if (sel_sync != path) begin
            path       <= sel_sync;
            en_tx      <= ~sel_sync;
            en_rx      <= sel_sync;
            state      <= WAIT;
            wait_count <= 2'd0;
            request    <= request | cal_rise;
            busy       <= 1'b1;
            done       <= 1'b0;
        end else if (start) begin
            saved   <= path ? code_rx : code_tx;
            state   <= SEARCH;
            trial   <= 3'b100;
            hold    <= 1'b0;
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

                    if (decide) begin
                        trial <= next_trial;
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

// Code registers, each taking its next value with its raise bit set while
// cmp is low. Synthesis keeps the module apart, because it would otherwise
// merge this gate into the logic before it and put cmp several gates deep.
(* keep_hierarchy *)
module glenlo_sar_code #(
    parameter int WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             cmp,
    input  logic [WIDTH-1:0] next,
    input  logic [WIDTH-1:0] raise,
    output logic [WIDTH-1:0] q
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) q <= RESET;
        else        q <= next | (raise & {WIDTH{~cmp}});
    end

endmodule
