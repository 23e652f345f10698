noise bench: input-referred current noise at the transducer node in receive mode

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
Vrange range_source 0 0
Rrange range_source range_drive 100
Xrange range_drive range_low vdd 0 logic_buffer

* channel, transducer, load and echo
Xdut out vout tx_high tx_low rx rx_reset range_low vdd vhv 0 channel
Xtransducer out 0 transducer_quiet
Cload vout 0 3p
Iecho 0 out dc 0 ac 1

* noise of rf and of the receive switch channel, added from the operating point
* the kit's res_xhigh_po body is a behavioural source with no noise, so only its heads show up as rf_kit_fa
* its source sits across the body alone, and reaches the input through the series part of rf
* a fully on nfet_g5v0d10v5 gives negative channel noise, which is taken out of the total
* each source passes 1 mS times the open-circuit noise of its resistor, so a resistor of 1 / (1 uS * R) gives 4kT/R
Rrf_noise rf_noise 0 1meg
Grf_noise xdut.foot xdut.xpre.rfm rf_noise 0 1m
Rswitch_noise switch_noise 0 1meg
Gswitch_noise out xdut.foot switch_noise 0 1m

* temperature for the kit's resistor coefficient
Btemperature temperature 0 V = temper
Rtemperature temperature 0 1k

.csparam xhigh_sheet = {sw_sky130_fd_pr__res_xhigh_po_rs}

.options sparse

.control
set num_threads=1
set sqrnoise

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

* values set by the operating point
let tc1 = -1.47e-3 - 5e-7 * xhigh_sheet
let scale = 1 + tc1 * (v(temperature) - 25) + 2.7e-6 * (v(temperature) - 25)^2
set scale_value = $&scale
let kelvin = v(temperature) + 273.15
set kelvin_value = $&kelvin
let channel_ohm = 1 / @m.xdut.xdrv.xmn3.msky130_fd_pr__nfet_g5v0d10v5[gds] + 1 / @m.xdut.xdrv.xmn2.msky130_fd_pr__nfet_g5v0d10v5[gds] + 1 / (@m.xdut.xdrv.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xdut.xdrv.xmn4.msky130_fd_pr__nfet_g5v0d10v5[gds])
set channel_value = $&channel_ohm
ac lin 1 100 100
let rf_model = mag(v(vout))
set rf_model_value = $&rf_model

* the silent res_xhigh_po body of rf, from two trial lengths as in the ac bench
* its effective length is 0.0592 um under the drawn one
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
let body_model = per_micron * (length_model - 0.0592)
let length_true = length_model + ($scale_value - 1) * (length_model - 0.0592)
set length_model_value = $&length_model
set body_model_value = $&body_model
set length_true_value = $&length_true

* high range, rf as ngspice has it
alterparam preamp rf_length = $length_model_value
reset
op
alter rrf_noise = 1e6 / $body_model_value
alter rswitch_noise = 1e6 / $channel_value
noise v(vout) iecho lin 1 2.6meg 2.6meg 1
let kit_switch = onoise.m.xdut.xdrv.xmn3.msky130_fd_pr__nfet_g5v0d10v5.id + onoise.m.xdut.xdrv.xmn2.msky130_fd_pr__nfet_g5v0d10v5.id + onoise.m.xdut.xdrv.xmn1.msky130_fd_pr__nfet_g5v0d10v5.id + onoise.m.xdut.xdrv.xmn4.msky130_fd_pr__nfet_g5v0d10v5.id
let gain_squared = onoise_spectrum / inoise_spectrum
let noise_fa = 1e15 * sqrt((onoise_spectrum - kit_switch) / gain_squared)
let rf_fa = 1e15 * sqrt(onoise_rrf_noise / gain_squared)
let rf_expected_fa = 1e15 * sqrt(4 * 1.380649e-23 * $kelvin_value / $body_model_value) * $body_model_value / $rf_model_value
let rf_kit_fa = 1e15 * sqrt((onoise_r.xdut.xpre.xrf.x0.rend1 + onoise_r.xdut.xpre.xrf.x0.rend2) / gain_squared)
let rf_series_fa = 1e15 * sqrt((onoise_r.xdut.xpre.xrfh.x0.rbody + onoise_r.xdut.xpre.xrfh.x0.rhead) / gain_squared)
let switch_fa = 1e15 * sqrt(onoise_rswitch_noise / gain_squared)
let switch_kit_fa = 1e15 * kit_switch / abs(kit_switch) * sqrt(abs(kit_switch) / gain_squared)
let amplifier_fa = 1e15 * sqrt((onoise.m.xdut.xpre.xmn.msky130_fd_pr__nfet_01v8_lvt + onoise.m.xdut.xpre.xmsource.msky130_fd_pr__pfet_01v8_lvt + onoise.m.xdut.xpre.xmp.msky130_fd_pr__pfet_01v8_lvt) / gain_squared)
let switch_ohm = $channel_value
let rf_kohm = $rf_model_value / 1e3
let rf_body_kohm = $body_model_value / 1e3
print noise_fa rf_fa rf_expected_fa rf_kit_fa rf_series_fa switch_fa switch_kit_fa switch_ohm amplifier_fa rf_kohm rf_body_kohm
print all > noise_contributions.txt

* rf at its true value
alterparam preamp rf_length = $length_true_value
reset
op
ac lin 1 100 100
let rf_true = mag(v(vout))
set rf_true_value = $&rf_true
alter rrf_noise = 1e6 / ($scale_value * $body_model_value)
alter rswitch_noise = 1e6 / $channel_value
noise v(vout) iecho lin 1 2.6meg 2.6meg 1
let kit_switch = onoise.m.xdut.xdrv.xmn3.msky130_fd_pr__nfet_g5v0d10v5.id + onoise.m.xdut.xdrv.xmn2.msky130_fd_pr__nfet_g5v0d10v5.id + onoise.m.xdut.xdrv.xmn1.msky130_fd_pr__nfet_g5v0d10v5.id + onoise.m.xdut.xdrv.xmn4.msky130_fd_pr__nfet_g5v0d10v5.id
let gain_squared = onoise_spectrum / inoise_spectrum
let noise_true_fa = 1e15 * sqrt((onoise_spectrum - kit_switch) / gain_squared)
let rf_true_kohm = $rf_true_value / 1e3
print noise_true_fa rf_true_kohm

* spectrum with rf at its true value, for the datasheet's plot
* one point at a time, because a swept .noise keeps no device terms to take the switch out
shell rm -f noise_spectrum.txt
foreach frequency 1e5 2e5 5e5 1e6 1.5e6 2e6 2.6e6 3.5e6 5e6 7e6 1e7 1.4e7 2e7
noise v(vout) iecho lin 1 $frequency $frequency 1
let kit_switch = onoise.m.xdut.xdrv.xmn3.msky130_fd_pr__nfet_g5v0d10v5.id + onoise.m.xdut.xdrv.xmn2.msky130_fd_pr__nfet_g5v0d10v5.id + onoise.m.xdut.xdrv.xmn1.msky130_fd_pr__nfet_g5v0d10v5.id + onoise.m.xdut.xdrv.xmn4.msky130_fd_pr__nfet_g5v0d10v5.id
let gain_squared = onoise_spectrum / inoise_spectrum
let point_fa = 1e15 * sqrt((onoise_spectrum - kit_switch) / gain_squared)
echo $frequency $&point_fa >> noise_spectrum.txt
end
.endc

.end
