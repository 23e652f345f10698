power bench: receiver supply power and output offset in receive mode

.include spice/channel.spice
.include benches/parts.spice

* supplies from zero, then transmit idle, then receive with its reset pulse
Vdd vdd 0 pwl(0 0 100n 0 300n {vdd})
Vhv vhv 0 pwl(0 0 400n 0 1.4u {vhv})

* the bench buffers have their own supply, so rx_mw is the channel alone
Vlogic logic 0 pwl(0 0 100n 0 300n {vdd})

* logic inputs, each through 100 ohm and a buffer
Vtx_high tx_high_source 0 0
Rtx_high tx_high_source tx_high_drive 100
Xtx_high tx_high_drive tx_high logic 0 logic_buffer
Vtx_low tx_low_source 0 pwl(0 0 300n 0 300.3n {vdd} 1.5u {vdd} 1.5003u 0)
Rtx_low tx_low_source tx_low_drive 100
Xtx_low tx_low_drive tx_low logic 0 logic_buffer
Vrx rx_source 0 pwl(0 0 1.54u 0 1.5403u {vdd})
Rrx rx_source rx_drive 100
Xrx rx_drive rx logic 0 logic_buffer
Vrx_reset rx_reset_source 0 pwl(0 0 1.54u 0 1.5403u {vdd} 1.732u {vdd} 1.7323u 0)
Rrx_reset rx_reset_source rx_reset_drive 100
Xrx_reset rx_reset_drive rx_reset logic 0 logic_buffer
Vrange range_source 0 0
Rrange range_source range_drive 100
Xrange range_drive range_low logic 0 logic_buffer

.csparam vdd_value = {vdd}
.csparam vhv_value = {vhv}

Xdut out vout tx_high tx_low rx rx_reset range_low vdd vhv 0 channel
Xtransducer out 0 transducer
Cload vout 0 3p

.control
set num_threads=1
save v(vout) v(xdut.foot) i(vdd) i(vhv)
save @m.xdut.xrails.xmr3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xrails.xmr2.msky130_fd_pr__pfet_g5v0d10v5[id]
* at most 1 ns a step, so that no newton solve at the switch to receive jumps onto a false state of rf's body
tran 2n 14u 0 1n uic

* supply power over the last 2 us, with the buffers idle
meas tran vdd_current avg i(vdd) from=12u to=14u
let rx_mw = -vdd_current * 1e3 * vdd_value
meas tran vout_quiescent avg v(vout) from=12u to=14u
meas tran input_quiescent avg v(xdut.foot) from=12u to=14u
let offset_mv = 1e3 * abs(vout_quiescent - input_quiescent)
print rx_mw offset_mv vout_quiescent input_quiescent

* pulser supply between bursts, and what the vq tap gives the driver: the current into vq from above less the current on down the ladder
meas tran vhv_current avg i(vhv) from=12u to=14u
let vhv_idle_mw = -vhv_current * 1e3 * vhv_value
meas tran vq_in avg @m.xdut.xrails.xmr3.msky130_fd_pr__pfet_g5v0d10v5[id] from=12u to=14u
meas tran vq_on avg @m.xdut.xrails.xmr2.msky130_fd_pr__pfet_g5v0d10v5[id] from=12u to=14u
let vq_receive_ua = 1e6 * (abs(vq_in) - abs(vq_on))
print vhv_idle_mw vq_receive_ua
.endc

.end
