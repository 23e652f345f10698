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
    localparam int RESET_CLOCKS = 8;

    typedef enum logic [2:0] {
        IDLE,
        GUARD_BEFORE,
        BURST,
        GUARD_AFTER,
        RECEIVE
    } state_t;

    state_t state, state_next;
    logic [5:0] count, count_next;

    // fire comes from outside the clock domain
    logic fire_meta, fire_sync, fire_last;
    wire fire_rise = fire_sync & ~fire_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fire_meta <= 1'b0;
            fire_sync <= 1'b0;
            fire_last <= 1'b0;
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
                    state_next = RECEIVE;
                    count_next = '0;
                end
            end
            RECEIVE: begin
                if (count == RESET_CLOCKS) count_next = count;
                if (fire_rise) begin
                    state_next = GUARD_BEFORE;
                    count_next = '0;
                end
            end
            default: begin
                state_next = IDLE;
                count_next = '0;
            end
        endcase
    end

    // outputs are registered from the next state, so each one is a flop
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            tx_high <= 1'b0;
            tx_low <= 1'b1;
            rx <= 1'b0;
            rx_reset <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            tx_high <= state_next == BURST && (count_next / HALF_CYCLE) % 2 == 0;
            tx_low <= !(state_next == BURST && (count_next / HALF_CYCLE) % 2 == 0)
                && state_next != RECEIVE;
            rx <= state_next == RECEIVE;
            rx_reset <= state_next == RECEIVE && count_next < RESET_CLOCKS;
        end
    end

endmodule
