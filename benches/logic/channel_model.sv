`timescale 1ns / 1ps

module channel_model (
    input  logic tx_high,
    input  logic tx_low,
    input  logic rx,
    output wire  high_on,
    output wire  low_on,
    output wire  switch_on
);

    localparam real ON_DELAY = 2.0;
    localparam real OFF_DELAY = 1.0;

    // Each side is enabled only after the other side's drive has gone, both tx inputs asserted
    // mean the NMOS side, and rx blocks the PMOS side. The delays are inertial because the
    // shifters give no drive for an enable shorter than their own delay.
    wire high_enable = tx_high && !tx_low && !rx && !low_on;
    wire low_enable = tx_low && !high_on;
    wire switch_enable = rx && !high_on;

    assign #(ON_DELAY, OFF_DELAY) high_on = high_enable;
    assign #(ON_DELAY, OFF_DELAY) low_on = low_enable;
    assign #(ON_DELAY, OFF_DELAY) switch_on = switch_enable;

endmodule
