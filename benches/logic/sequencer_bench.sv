`timescale 1ns / 1ps

module sequencer_bench;

    localparam real PERIOD = 1000.0 / 41.6;
    localparam real SEPARATION = 40.0;
    localparam real NONOVERLAP = 10.0;
    localparam real TOLERANCE = 4.0;
    localparam int WANTED_BURSTS = 500;
    localparam int MOST_CLOCKS = 400000;
    localparam int SHOWN_FAILURES = 30;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic fire = 1'b0;
    logic tx_high, tx_low, rx, rx_reset;
    logic high_on, low_on, switch_on;

    sequencer dut (.*);
    channel_model channel (.*);

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    function automatic void fail(input string message);
        failures++;
        if (failures <= SHOWN_FAILURES) $display("FAIL at %0.3f ns: %s", $realtime, message);
    endfunction

    // expected outputs, {tx_high, tx_low, rx, rx_reset}
    logic [3:0] expected;
    logic [3:0] plan[$];
    logic rx_after[0:2];
    int receive_clocks;
    bit receiving;
    bit started = 0;
    bit checking = 0;

    // edge counts
    int edge_count = 0;
    int live_from = 1 << 30;
    bit release_seen = 0;
    bit fire_rose = 0;
    bit fire_armed = 0;
    int fire_acts[$];

    // coverage
    int accepted_from_idle = 0;
    int accepted_from_receive = 0;
    int ignored_busy = 0;
    int resets_high = 0;
    int resets_receive = 0;
    int resets_other = 0;
    int resets_receive_start = 0;
    int held_fires = 0;
    int bursts = 0;

    function automatic void add(input logic [3:0] value, input int clocks);
        repeat (clocks) plan.push_back(value);
    endfunction

    // burst sequence from the clock that takes the fire up to the first clock of receive
    function automatic void plan_burst(input bit from_receive);
        plan.delete();
        if (from_receive) add(4'b0000, 2);
        add(4'b0100, 4);
        repeat (4) begin
            add(4'b1000, 8);
            add(4'b0100, 8);
        end
        add(4'b0100, 16);
        add(4'b0000, 2);
        add(4'b0011, 1);
    endfunction

    // reference model, one step a clock
    always @(posedge clk) begin
        logic [3:0] next;
        bit acting;

        edge_count++;
        if (release_seen) begin
            live_from = edge_count + 2;
            release_seen = 0;
        end
        // a fire edge counts once fire has been seen low after reset
        if (fire_rose && edge_count >= live_from && fire_armed) fire_acts.push_back(edge_count + 2);
        fire_rose = 0;
        if (edge_count >= live_from && !fire) fire_armed = 1;
        acting = fire_acts.size() > 0 && fire_acts[0] == edge_count;
        if (acting) void'(fire_acts.pop_front());

        if (edge_count < live_from) begin
            plan.delete();
            receiving = 0;
            next = 4'b0100;
        end else if (plan.size() > 0) begin
            next = plan.pop_front();
            if (plan.size() == 0) begin
                receiving = 1;
                receive_clocks = 1;
            end
            if (acting) ignored_busy++;
        end else if (acting) begin
            if (receiving) accepted_from_receive++;
            else accepted_from_idle++;
            plan_burst(receiving);
            receiving = 0;
            next = plan.pop_front();
        end else if (receiving) begin
            next = {3'b001, receive_clocks < 8};
            if (receive_clocks < 8) receive_clocks++;
        end else begin
            next = 4'b0100;
        end

        // tx_low waits until rx has been low after three edges in a row
        if (next[1] || rx_after[0] || rx_after[1]) next[2] = 1'b0;
        rx_after[2] = rx_after[1];
        rx_after[1] = rx_after[0];
        rx_after[0] = next[1];
        expected = next;
        if (started && edge_count >= live_from) checking = 1;
    end

    // reset takes tx_high away at once, and hands OUT to the NMOS side unless rx was recent
    always @(negedge rst_n) begin
        if (started) begin
            bit high_before;
            high_before = expected[3];
            if (expected[3]) resets_high++;
            else if (expected[1]) resets_receive++;
            else resets_other++;
            if (expected[1] && !rx_after[1]) resets_receive_start++;
            live_from = 1 << 30;
            fire_armed = 0;
            fire_acts.delete();
            plan.delete();
            receiving = 0;
            expected[3] = 1'b0;
            if (!rx_after[0] && !rx_after[1] && !rx_after[2]) expected[2] = 1'b1;
            #0.1;
            if (tx_high !== 1'b0) fail("tx_high still asserted in reset");
            if (high_before && tx_low !== 1'b1) fail("no tx_low to take over from tx_high in reset");
        end
    end

    always @(posedge rst_n) release_seen = 1;
    always @(posedge fire) fire_rose = 1;

    // outputs against the model in the middle of each clock
    always @(negedge clk) begin
        if (checking && {tx_high, tx_low, rx, rx_reset} !== expected)
            fail($sformatf("outputs %b, expected %b (tx_high tx_low rx rx_reset)",
                {tx_high, tx_low, rx, rx_reset}, expected));
    end

    // neither tx input nor rx for 40 ns at each change, in time
    wire tx_any = tx_high || tx_low;
    realtime tx_fall = -1.0e9;
    realtime rx_fall = -1.0e9;
    realtime least_separation = 1.0e9;

    // checks wait 10 ps so that edges of one instant have all landed
    always @(posedge tx_any) begin
        realtime rise;
        rise = $realtime;
        #0.01;
        if (checking) begin
            if (rx) fail("a tx input asserted with rx");
            else if (rise - rx_fall < SEPARATION)
                fail($sformatf("a tx input %0.2f ns after rx", rise - rx_fall));
            if (rise - rx_fall < least_separation) least_separation = rise - rx_fall;
        end
    end

    always @(negedge tx_any) tx_fall = $realtime;

    always @(posedge rx) begin
        realtime rise;
        rise = $realtime;
        #0.01;
        if (checking) begin
            if (tx_any) fail("rx asserted with a tx input");
            else if (rise - tx_fall < SEPARATION)
                fail($sformatf("rx %0.2f ns after a tx input", rise - tx_fall));
            if (rise - tx_fall < least_separation) least_separation = rise - tx_fall;
        end
    end

    always @(negedge rx) rx_fall = $realtime;

    // OUT in the channel model
    typedef enum {DRIVEN_HIGH, DRIVEN_LOW, RECEIVING, FLOATING} out_t;
    out_t out_state = DRIVEN_LOW;
    out_t float_from = DRIVEN_LOW;
    realtime float_start = 0.0;
    bit float_flagged = 0;

    always @(high_on or low_on or switch_on) begin
        out_t now_state;
        realtime length;

        if (high_on && (low_on || switch_on)) fail("both sides of the pulser on");
        if (low_on && switch_on) fail("NMOS side driving with the receive switch on");
        if (high_on) now_state = DRIVEN_HIGH;
        else if (low_on) now_state = DRIVEN_LOW;
        else if (switch_on) now_state = RECEIVING;
        else now_state = FLOATING;
        length = $realtime - float_start;
        if (checking && now_state != out_state) begin
            if (now_state == FLOATING) begin
                float_from = out_state;
                float_start = $realtime;
                float_flagged = 0;
            end else if (out_state == FLOATING) begin
                case (float_from)
                    DRIVEN_HIGH:
                        if (now_state != DRIVEN_LOW || length > NONOVERLAP)
                            fail($sformatf("OUT floats %0.2f ns after a high half", length));
                    DRIVEN_LOW:
                        if (now_state == RECEIVING && length < SEPARATION)
                            fail($sformatf("receive %0.2f ns after the NMOS side", length));
                        else if (now_state == DRIVEN_HIGH && length > NONOVERLAP)
                            fail($sformatf("OUT floats %0.2f ns before a high half", length));
                    RECEIVING:
                        if (now_state != DRIVEN_LOW || length < SEPARATION)
                            fail($sformatf("OUT %0.2f ns between receive and drive", length));
                    default: ;
                endcase
            end
        end
        out_state = now_state;
    end

    always @(negedge clk) begin
        if (checking && out_state == FLOATING && !float_flagged
                && $realtime - float_start > 3 * PERIOD + TOLERANCE) begin
            fail("OUT left floating");
            float_flagged = 1;
        end
    end

    // pulses at OUT, grouped into bursts by their 16-clock pitch
    realtime pulse_rise = -1.0e9;
    realtime pulse_fall = -1.0e9;
    realtime low_rise = -1.0e9;
    realtime low_since = -1.0e9;
    int pulses = 0;
    bit cut = 0;

    realtime reset_time = -1.0e9;

    always @(posedge low_on) low_rise = $realtime;

    always @(negedge rst_n) begin
        cut = 1;
        reset_time = $realtime;
    end

    function automatic void close_burst(input string why);
        if (pulses > 0 && !cut && pulses != 4) fail($sformatf("%0d pulses in a burst (%s)", pulses, why));
        pulses = 0;
    endfunction

    always @(posedge high_on) begin
        if (checking) begin
            if (pulses > 0 && $realtime - pulse_rise > 16 * PERIOD - TOLERANCE
                    && $realtime - pulse_rise < 16 * PERIOD + TOLERANCE) begin
                pulses++;
            end else begin
                close_burst("next burst");

                // a reset just before the rise still shortens this pulse in the model
                cut = !rst_n || $realtime - reset_time < NONOVERLAP;
                pulses = 1;
                if ($realtime - low_rise < 4 * PERIOD - TOLERANCE)
                    fail($sformatf("NMOS side on %0.2f ns before the first pulse", $realtime - low_rise));
            end
        end
        pulse_rise = $realtime;
    end

    always @(negedge high_on) begin
        if (checking && reset_time < pulse_rise - NONOVERLAP && ($realtime - pulse_rise < 8 * PERIOD - TOLERANCE
                || $realtime - pulse_rise > 8 * PERIOD + TOLERANCE))
            fail($sformatf("pulse of %0.2f ns", $realtime - pulse_rise));
        pulse_fall = $realtime;
    end

    always @(posedge switch_on) begin
        if (checking && pulses > 0) begin
            if (!cut && pulses == 4) bursts++;
            if (!cut && ($realtime - pulse_fall < 26 * PERIOD - TOLERANCE
                    || $realtime - pulse_fall > 26 * PERIOD + TOLERANCE))
                fail($sformatf("receive %0.2f ns after the last pulse", $realtime - pulse_fall));
            close_burst("receive");
        end
    end

    // rx_reset for the first 8 clocks of receive
    realtime rx_rise = 0.0;

    always @(posedge rx) rx_rise = $realtime;

    always @(posedge rx_reset) begin
        #0.01;
        if (checking && (!rx || $realtime - rx_rise > 0.02)) fail("rx_reset rises apart from rx");
    end

    always @(negedge rx_reset) begin
        #0.01;
        if (checking && rx && ($realtime - rx_rise < 8 * PERIOD - 0.5 || $realtime - rx_rise > 8 * PERIOD + 0.5))
            fail($sformatf("rx_reset for %0.2f ns", $realtime - rx_rise));
    end

    // seeded stimulus away from the clock edges
    int seed = 1;
    bit done = 0;

    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    task automatic off_edge(input int clocks);
        repeat (clocks) @(posedge clk);
        #(1.0 + (PERIOD - 2.0) * pick(0, 1000) / 1000.0);
    endtask

    initial begin : fire_source
        int high_clocks;

        void'($value$plusargs("seed=%d", seed));
        wait (started);
        while (!done) begin
            off_edge(pick(2, 250));
            fire = 1'b1;
            high_clocks = pick(0, 9) == 0 ? pick(100, 400) : pick(2, 40);
            if (high_clocks >= 100) held_fires++;
            off_edge(high_clocks);
            fire = 1'b0;
        end
    end

    initial begin : reset_source
        off_edge(6);
        rst_n = 1'b1;
        started = 1;
        while (!done) begin
            off_edge(pick(50, 1500));

            // a third of the resets land within two clocks of an output edge
            if (pick(0, 2) == 0) begin
                case (pick(0, 3))
                    0: begin
                        @(posedge rx);
                        off_edge(0);
                    end
                    1: begin
                        @(posedge tx_high);
                        off_edge(pick(0, 2));
                    end
                    2: begin
                        @(negedge rx);
                        off_edge(pick(0, 2));
                    end
                    default: begin
                        @(negedge tx_low);
                        off_edge(pick(0, 2));
                    end
                endcase
            end
            if (done) break;
            rst_n = 1'b0;
            if (pick(0, 3) == 0) #(0.5 + 4.0 * pick(0, 1000) / 1000.0);
            else off_edge(pick(1, 6));
            rst_n = 1'b1;
        end
    end

    initial begin
        wait (started);
        while (bursts < WANTED_BURSTS && edge_count < MOST_CLOCKS) @(posedge clk);
        done = 1;
        if (bursts < WANTED_BURSTS) fail($sformatf("only %0d whole bursts in %0d clocks", bursts, edge_count));
        if (accepted_from_idle < 10) fail("fewer than 10 bursts from idle");
        if (accepted_from_receive < 100) fail("fewer than 100 bursts from receive");
        if (ignored_busy < 20) fail("fewer than 20 fires during a burst");
        if (held_fires < 20) fail("fewer than 20 fires held across a burst");
        if (resets_high < 10) fail("fewer than 10 resets in a high half");
        if (resets_receive < 10) fail("fewer than 10 resets in receive");
        if (resets_receive_start < 5) fail("fewer than 5 resets in the first clock of receive");
        $display("bursts = %0d", bursts);
        $display("bursts_from_idle = %0d", accepted_from_idle);
        $display("bursts_from_receive = %0d", accepted_from_receive);
        $display("fires_ignored = %0d", ignored_busy);
        $display("resets_in_high_half = %0d", resets_high);
        $display("resets_in_receive = %0d", resets_receive);
        $display("resets_in_first_receive_clock = %0d", resets_receive_start);
        $display("resets_elsewhere = %0d", resets_other);
        $display("least_separation_ns = %0.2f", least_separation);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
