ac bench: transimpedance from the transducer node in receive mode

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
Iecho 0 out dc 0 ac 1

* the kit's res_xhigh_po coefficient is lost in ngspice, so the bench reads the temperature
Btemperature temperature 0 V = temper
Rtemperature temperature 0 1k

.csparam vdd_value = {vdd}
.csparam xhigh_sheet = {sw_sky130_fd_pr__res_xhigh_po_rs}

.control
set num_threads=1
save v(vout) v(temperature)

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

* high range
let tc1 = -1.47e-3 - 5e-7 * xhigh_sheet
let scale = 1 + tc1 * (v(temperature) - 25) + 2.7e-6 * (v(temperature) - 25)^2
set scale_value = $&scale
ac dec 40 100 200meg
let zt = db(v(vout))
meas ac zt_high_dbohm find zt at=2.6meg
meas ac zt_flat find zt at=1k
let zt_cut = zt_flat - 3
meas ac bw_high when zt=zt_cut cross=last
let bw_high_mhz = bw_high / 1e6
let zt_ohm = mag(v(vout))
meas ac rf_model find zt_ohm at=100
set rf_model_value = $&rf_model
print zt_high_dbohm bw_high_mhz

* rf at its true value
* ngspice drops the coefficient of the res_xhigh_po body alone, and the body grows with its effective
* length (0.0592 um under the drawn one), so two trial lengths give the drawn length and the true one
alterparam preamp rf_length = 10
reset
op
ac lin 1 100 100
let rf_short = mag(v(vout))
set rf_short_value = $&rf_short
alterparam preamp rf_length = 20
reset
op
ac lin 1 100 100
let per_micron = (mag(v(vout)) - $rf_short_value) / 10
let length_model = 10 + ($rf_model_value - $rf_short_value) / per_micron
let length_true = length_model + ($scale_value - 1) * (length_model - 0.0592)
set length_true_value = $&length_true
alterparam preamp rf_length = $length_true_value
reset
op
ac dec 40 100 200meg
let zt = db(v(vout))
meas ac zt_true_dbohm find zt at=2.6meg
meas ac zt_flat find zt at=1k
let zt_cut = zt_flat - 3
meas ac bw_true when zt=zt_cut cross=last
let bw_true_mhz = bw_true / 1e6
let zt_ohm = mag(v(vout))
meas ac rf_true find zt_ohm at=100
let rf_true_kohm = rf_true / 1e3
let rf_model_kohm = $rf_model_value / 1e3
print zt_true_dbohm bw_true_mhz rf_model_kohm rf_true_kohm
wrdata zt_high_true.txt zt

* low range, from a transient of its own, with its operating point checked as well
* an operating point reached from the high range can land on a false state of the range resistor
shell sh -c "sed -e /^.control/,/^.endc/d -e s/range_level=0/range_level=vdd/ run.sp | grep -v -x -e .end > receive_low.sp"
source receive_low.sp
tran 2n 8u 0 1n uic
meas tran vout_low_settled find v(vout) at=8u
meas tran foot_low_settled find v(xdut.foot) at=8u
set vout_low_value = $&vout_low_settled
wrnodev receive_low.ic
shell sh -c "(sed -e s/^.ic/.nodeset/ receive_low.ic; echo .options gmin=1e-10 itl1=500) | cat receive_low.sp - > receive_low_op.sp"
source receive_low_op.sp
op
let op_error_mv = 1e3 * abs(v(vout) - $vout_low_value)
print op_error_mv
ac dec 40 100 200meg
let zt = db(v(vout))
meas ac zt_low_dbohm find zt at=2.6meg
meas ac zt_flat find zt at=1k
let zt_cut = zt_flat - 3
meas ac bw_low when zt=zt_cut cross=last
let bw_low_mhz = bw_low / 1e6
print zt_low_dbohm bw_low_mhz
wrdata zt_low.txt zt
.endc

.end
