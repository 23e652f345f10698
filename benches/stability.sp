stability bench: preamplifier loop gain in receive mode, both ranges

.include spice/channel.spice
.include benches/parts.spice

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
.param range_level=0
Rrange range_source range_drive 100
Xrange range_drive range_low vdd 0 logic_buffer

* channel, transducer, load and echo
Xdut out vout tx_high tx_low rx rx_reset range_low vdd vhv 0 channel
Xtransducer out 0 transducer
Cload vout 0 3p

.csparam vdd_value = {vdd}

* stability.tcl reruns this deck with a probe between the amplifier output and the feedback network,
* once for each range from that range's own settled transient
.control
set num_threads=1

* operating point from a transient into receive
* the transient starts from zero (uic) because ngspice would start it from the dc values
* a plain operating point can land on a false state of res_xhigh_po and leaves the latches unresolved,
* so the settled transient is written out as nodesets (signoff runs this deck as run.sp)
* at most 1 ns a step, so that no newton solve at the switch to receive jumps onto a false state of rf's body
tran 2n 8u 0 1n uic
meas tran vout_settled find v(vout) at=8u
set vout_settled_value = $&vout_settled
wrnodev receive.ic
* at -40 c the stack's floating nodes carry femtoamperes and newton stalls from the nodesets,
* so the nodeset files carry a junction gmin of 1e-10 s; op_error_mv holds the op to the transient
shell sh -c "(sed -e s/^.ic/.nodeset/ receive.ic; echo .options gmin=1e-10 itl1=500) > receive_nodeset.spice"
shell sh -c "sed -e /^.control/,/^.endc/d run.sp | grep -v -x -e .end | cat - receive_nodeset.spice > receive_op.sp"
source receive_op.sp
op
let op_error_mv = 1e3 * abs(v(vout) - $vout_settled_value)
print op_error_mv

* low range, from a transient of its own
shell sh -c "sed -e /^.control/,/^.endc/d -e s/range_level=0/range_level=vdd/ run.sp | grep -v -x -e .end > receive_low.sp"
source receive_low.sp
tran 2n 8u 0 1n uic
meas tran vout_low_settled find v(vout) at=8u
wrnodev receive_low.ic
shell sh -c "(sed -e s/^.ic/.nodeset/ receive_low.ic; echo .options gmin=1e-10 itl1=500) > receive_low_nodeset.spice"
.endc

.end
