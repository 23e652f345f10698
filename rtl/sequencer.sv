`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic fire,
    output logic tx_high,
    output logic tx_low,
    output logic rx,
    output logic rx_reset
);

    localparam int HALF_CYCLE = 8;
    localparam int BURST_CLOCKS = 4 * 2 * HALF_CYCLE;
    localparam int GUARD_AFTER_CLOCKS = 16;
    localparam int GUARD_BEFORE_CLOCKS = 4;
    localparam int GAP_CLOCKS = 2;
    localparam int RESET_CLOCKS = 8;

    typedef enum logic [2:0] {
        IDLE,
        GAP_TO_TRANSMIT,
        GUARD_BEFORE,
        BURST,
        GUARD_AFTER,
        GAP_TO_RECEIVE,
        RECEIVE
    } state_t;

    state_t state, state_next;
    logic [5:0] count, count_next;

    // reset asserts at once and releases on the clock
    logic reset_meta_n, reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_n <= reset_meta_n;
        end
    end

    // fire synchroniser, held high in reset so that an edge during reset is ignored
    logic fire_meta, fire_sync, fire_last;
    wire fire_rise = fire_sync & ~fire_last;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            fire_meta <= 1'b1;
            fire_sync <= 1'b1;
            fire_last <= 1'b1;
        end else begin
            fire_meta <= fire;
            fire_sync <= fire_meta;
            fire_last <= fire_sync;
        end
    end

    // next state
    always_comb begin
        state_next = state;
        count_next = count + 6'd1;
        case (state)
            IDLE: begin
                count_next = '0;
                if (fire_rise) state_next = GUARD_BEFORE;
            end
            GAP_TO_TRANSMIT: begin
                if (count == GAP_CLOCKS - 1) begin
                    state_next = GUARD_BEFORE;
                    count_next = '0;
                end
            end
            GUARD_BEFORE: begin
                if (count == GUARD_BEFORE_CLOCKS - 1) begin
                    state_next = BURST;
                    count_next = '0;
                end
            end
            BURST: begin
                if (count == BURST_CLOCKS - 1) begin
                    state_next = GUARD_AFTER;
                    count_next = '0;
                end
            end
            GUARD_AFTER: begin
                if (count == GUARD_AFTER_CLOCKS - 1) begin
                    state_next = GAP_TO_RECEIVE;
                    count_next = '0;
                end
            end
            GAP_TO_RECEIVE: begin
                if (count == GAP_CLOCKS - 1) begin
                    state_next = RECEIVE;
                    count_next = '0;
                end
            end
            RECEIVE: begin
                if (count == RESET_CLOCKS) count_next = count;
                if (fire_rise) begin
                    state_next = GAP_TO_TRANSMIT;
                    count_next = '0;
                end
            end
            default: begin
                state_next = IDLE;
                count_next = '0;
            end
        endcase
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            count <= '0;
        end else begin
            state <= state_next;
            count <= count_next;
        end
    end

    // outputs, each a flop fed from the next state
    wire high_next = state_next == BURST && count_next[3] == 1'b0;
    wire low_wanted = state_next == IDLE || state_next == GUARD_BEFORE || state_next == GUARD_AFTER
        || (state_next == BURST && count_next[3] == 1'b1);
    wire rx_next = state_next == RECEIVE;
    wire rx_reset_next = state_next == RECEIVE && count_next < RESET_CLOCKS;

    // rx_quiet: rx low after each of the last three clock edges
    logic rx_last, rx_quiet;
    wire rx_quiet_next = !(rx_next || rx || rx_last);

    // No reset on these flops, because rx_last and rx_quiet must keep their history through
    // a reset. rx and rx_reset fall on the first clock in reset, as the state is then IDLE.

    always_ff @(posedge clk) begin
        rx <= rx_next;
        rx_reset <= rx_reset_next;
        rx_last <= rx;
        rx_quiet <= rx_quiet_next;
    end

    // tx_high drops at once in reset
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) tx_high <= 1'b0;
        else tx_high <= high_next;
    end

    // In reset tx_low is set at once unless rx is or was recently asserted, so the NMOS
    // side takes over from a high half while a receive still gets its two quiet clocks.
    // rx is in the preset as well because a reset just ahead of the edge that raises rx
    // can reach the rx and rx_quiet flops at different times and leave both set.
    wire low_preset = !reset_n && rx_quiet && !rx;

    always_ff @(posedge clk or posedge low_preset) begin
        if (low_preset) tx_low <= 1'b1;
        else tx_low <= low_wanted && rx_quiet_next;
    end

endmodule
