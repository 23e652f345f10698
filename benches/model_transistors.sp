model bench: receive path of the channel at one range, with current probes for the model's parameters

.include header.spice
.include @CELLS@
.include @ROOT@/spice/channel.spice
.include @ROOT@/benches/parts.spice

* supplies from zero, then transmit idle, then receive with its reset pulse
* the dc values hold the same receive state for the operating point
Vdd vdd 0 dc {vdd} pwl(0 0 100n 0 300n {vdd})
Vhv vhv 0 dc {vhv} pwl(0 0 400n 0 1.4u {vhv})

* logic inputs, each through 100 ohm and a buffer
Vtx_high tx_high_source 0 0
Rtx_high tx_high_source tx_high_drive 100
Xtx_high tx_high_drive tx_high vdd 0 logic_buffer
Vtx_low tx_low_source 0 dc 0 pwl(0 0 300n 0 300.3n {vdd} 1.5u {vdd} 1.5003u 0)
Rtx_low tx_low_source tx_low_drive 100
Xtx_low tx_low_drive tx_low vdd 0 logic_buffer
Vrx rx_source 0 dc {vdd} pwl(0 0 1.54u 0 1.5403u {vdd})
Rrx rx_source rx_drive 100
Xrx rx_drive rx vdd 0 logic_buffer
Vrx_reset rx_reset_source 0 dc 0 pwl(0 0 1.54u 0 1.5403u {vdd} 1.732u {vdd} 1.7323u 0)
Rrx_reset rx_reset_source rx_reset_drive 100
Xrx_reset rx_reset_drive rx_reset vdd 0 logic_buffer
Vrange range_source 0 {range_level}
.param range_level=@RANGE_LEVEL@
Rrange range_source range_drive 100
Xrange range_drive range_low vdd 0 logic_buffer

* channel, transducer, load and echo
Xdut out vout tx_high tx_low rx rx_reset range_low vdd vhv 0 channel
@TRANSDUCER@
Cload vout 0 3p
Iecho 0 out dc 0 ac 1

@CONTROL@

.end
