startup bench: bias settling after the receiver supply ramp

.include spice/channel.spice
.include benches/parts.spice

* both supplies reach their corner values at 1 us
Vdd vdd 0 pwl(0 0 1u {vdd})
Vhv vhv 0 pwl(0 0 1u {vhv})

* logic inputs in receive, each through 100 ohm and a buffer
Vtx_high tx_high_source 0 0
Rtx_high tx_high_source tx_high_drive 100
Xtx_high tx_high_drive tx_high vdd 0 logic_buffer
Vtx_low tx_low_source 0 0
Rtx_low tx_low_source tx_low_drive 100
Xtx_low tx_low_drive tx_low vdd 0 logic_buffer
Vrx rx_source 0 pwl(0 0 1u 0 1.0003u {vdd})
Rrx rx_source rx_drive 100
Xrx rx_drive rx vdd 0 logic_buffer
Vrx_reset rx_reset_source 0 0
Rrx_reset rx_reset_source rx_reset_drive 100
Xrx_reset rx_reset_drive rx_reset vdd 0 logic_buffer
Vrange range_source 0 0
Rrange range_source range_drive 100
Xrange range_drive range_low vdd 0 logic_buffer

Xdut out vout tx_high tx_low rx rx_reset range_low vdd vhv 0 channel
Xtransducer out 0 transducer
Cload vout 0 3p

* gear integration: with the trapezoidal rule the interlock's logic nodes rang from one 20 ns step to
* the next at ss_cold, and the supply current with them by 10 %, a numerical ringing about a settled mean
.options method=gear

.control
set num_threads=1
save i(vdd)
tran 5n 30u 0 20n uic

* the whole supply current, so the preamplifier mirror filter counts as well
meas tran final_current avg i(vdd) from=28u to=30u
let error = abs(i(vdd) / final_current - 1)
meas tran settle when error=0.05 cross=last
let settle_us = (settle - 1u) * 1e6
print settle_us
.endc

.end
