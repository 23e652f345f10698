`timescale 1ns / 1ps

module sequencer_reset;

    localparam real PERIOD = 1000.0 / 41.6;
    localparam int CLOCKS = 50000;
    localparam int SHOWN = 10;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic fire = 1'b0;
    logic tx_high, tx_low, rx, rx_reset;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int seed = 1;
    int hold = 2;
    int unknown = 0;
    bit armed = 0;

    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    task automatic off_edge(input int clocks);
        repeat (clocks) @(posedge clk);
        #(1.0 + (PERIOD - 2.0) * pick(0, 1000) / 1000.0);
    endtask

    // the reduction stands in for $isunknown, which Icarus 13 takes as true inside this condition
    task automatic look(input string when);
        if (armed && (^{tx_high, tx_low, rx, rx_reset}) === 1'bx) begin
            unknown++;
            if (unknown <= SHOWN)
                $display("UNKNOWN at %0.3f ns (%s): tx_high %b tx_low %b rx %b rx_reset %b",
                    $realtime, when, tx_high, tx_low, rx, rx_reset);
        end
    endtask

    // every output change, and each clock just after its edge and in its middle
    always @(tx_high or tx_low or rx or rx_reset) look("change");
    always @(posedge clk) #0.1 look("edge");
    always @(negedge clk) look("middle");

    // power-up with every flop unknown, reset held for the given number of clock edges
    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("hold=%d", hold));
        off_edge(hold);
        rst_n = 1'b1;
        @(posedge clk);
        armed = 1;
    end

    // then fire and reset at random times, resets from a glitch to several clocks long
    initial begin
        wait (armed);
        fork
            forever begin
                off_edge(pick(2, 200));
                fire = ~fire;
            end
            forever begin
                off_edge(pick(20, 2000));
                rst_n = 1'b0;
                if (pick(0, 3) == 0) #(0.5 + 4.0 * pick(0, 1000) / 1000.0);
                else off_edge(pick(1, 6));
                rst_n = 1'b1;
            end
        join_none
        repeat (CLOCKS) @(posedge clk);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
