model bench: receive path of the channel at one range, with current probes for the model's parameters

.include header.spice
.include cells_probed.spice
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

* channel, transducer through its current probe, load, echo and a test current into vout
Xdut out vout tx_high tx_low rx rx_reset range_low vdd vhv 0 channel
Vprobe_transducer out transducer 0
Xtransducer transducer 0 transducer
Cload vout 0 3p
Iecho 0 out dc 0 ac 1
Itest 0 vout dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vout) v(xdut.foot)

* operating point from a transient into receive, as in the ac bench
* the transient starts from zero (uic) because ngspice would start it from the dc values,
* and the settled state is read back as nodesets with a junction gmin of 1e-10 s for -40 c
tran 2n 8u 0 10n uic
meas tran vout_settled find v(vout) at=8u
set vout_settled_value = $&vout_settled
wrnodev settled.ic
shell sh -c "(sed -e s/^.ic/.nodeset/ settled.ic; echo .options gmin=1e-10 itl1=500) > nodeset.spice"
shell sh -c "sed -e /^.control/,/^.endc/d @DECK@ | grep -v -x -e .end | cat - nodeset.spice > operating_point.sp"
source operating_point.sp
op
let op_error_mv = 1e3 * abs(v(vout) - $vout_settled_value)
print op_error_mv
let vout_quiescent = v(vout)
let foot_quiescent = v(xdut.foot)
print vout_quiescent foot_quiescent

* echo into the transducer node, then the test current into vout
let probes = 0
ac dec 10 1k 100meg
wrdata echo_sweep.txt v(out) v(xdut.foot) v(vout) i(vprobe_transducer) i(v.xdut.xpre.vprobe_in) i(v.xdut.xpre.vprobe_feedback) i(v.xdut.xpre.vprobe_return) i(v.xdut.xpre.vprobe_gate) i(v.xdut.xpre.vprobe_amp) i(v.xdut.xpre.vprobe_out)
alter iecho acmag = 0
alter itest acmag = 1
ac dec 10 1k 100meg
wrdata test_sweep.txt v(out) v(xdut.foot) v(vout) i(vprobe_transducer) i(v.xdut.xpre.vprobe_in) i(v.xdut.xpre.vprobe_feedback) i(v.xdut.xpre.vprobe_return) i(v.xdut.xpre.vprobe_gate) i(v.xdut.xpre.vprobe_amp) i(v.xdut.xpre.vprobe_out)
alter iecho acmag = 1
alter itest acmag = 0
ac lin 1 2.6meg 2.6meg
let zt_dbohm = db(v(vout))
print zt_dbohm
.endc

.end
