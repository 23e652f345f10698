hold: stack operating points in idle, in receive and with tx_high held, where only leakage sets the off nodes

.include spice/channel.spice
.include benches/parts.spice

* supplies from zero, then transmit idle on every side, then receive on b and tx_high on c
* the dc values hold the final state for the operating point
Vdd vdd 0 dc {vdd} pwl(0 0 100n 0 300n {vdd})
Vhv vhv 0 dc {vhv} pwl(0 0 400n 0 1.4u {vhv})

* a: idle with the nmos side on
Vtx_higha tx_higha_source 0 0
Rtx_higha tx_higha_source tx_higha_drive 100
Xtx_higha tx_higha_drive tx_higha vdd 0 logic_buffer
Vtx_lowa tx_lowa_source 0 dc {vdd} pwl(0 0 300n 0 300.3n {vdd})
Rtx_lowa tx_lowa_source tx_lowa_drive 100
Xtx_lowa tx_lowa_drive tx_lowa vdd 0 logic_buffer
Vrxa rxa_source 0 0
Rrxa rxa_source rxa_drive 100
Xrxa rxa_drive rxa vdd 0 logic_buffer

* b: receive after transmit idle
Vtx_highb tx_highb_source 0 0
Rtx_highb tx_highb_source tx_highb_drive 100
Xtx_highb tx_highb_drive tx_highb vdd 0 logic_buffer
Vtx_lowb tx_lowb_source 0 dc 0 pwl(0 0 300n 0 300.3n {vdd} 1.5u {vdd} 1.5003u 0)
Rtx_lowb tx_lowb_source tx_lowb_drive 100
Xtx_lowb tx_lowb_drive tx_lowb vdd 0 logic_buffer
Vrxb rxb_source 0 dc {vdd} pwl(0 0 1.54u 0 1.5403u {vdd})
Rrxb rxb_source rxb_drive 100
Xrxb rxb_drive rxb vdd 0 logic_buffer
Vrx_resetb rx_resetb_source 0 dc 0 pwl(0 0 1.54u 0 1.5403u {vdd} 1.732u {vdd} 1.7323u 0)
Rrx_resetb rx_resetb_source rx_resetb_drive 100
Xrx_resetb rx_resetb_drive rx_resetb vdd 0 logic_buffer

* c: tx_high held after transmit idle, as by a controller stopped in a high half
Vtx_highc tx_highc_source 0 dc {vdd} pwl(0 0 1.5u 0 1.5003u {vdd})
Rtx_highc tx_highc_source tx_highc_drive 100
Xtx_highc tx_highc_drive tx_highc vdd 0 logic_buffer
Vtx_lowc tx_lowc_source 0 dc 0 pwl(0 0 300n 0 300.3n {vdd} 1.5u {vdd} 1.5003u 0)
Rtx_lowc tx_lowc_source tx_lowc_drive 100
Xtx_lowc tx_lowc_drive tx_lowc vdd 0 logic_buffer

* inputs that stay low on every side
Vlow low_source 0 0
Rlow low_source low_drive 100
Xlow low_drive low vdd 0 logic_buffer

Xa outa vouta tx_higha tx_lowa rxa low low vdd vhv 0 channel
Xloada outa 0 transducer
Cloada vouta 0 3p
Xb outb voutb tx_highb tx_lowb rxb rx_resetb low vdd vhv 0 channel
Xloadb outb 0 transducer
Cloadb voutb 0 3p
Xc outc voutc tx_highc tx_lowc low low low vdd vhv 0 channel
Xloadc outc 0 transducer
Cloadc voutc 0 3p

.control
set num_threads=1

* a settled transient resolves the latches, and its end becomes the nodesets of a dc solution
* in which junction and subthreshold leakage alone place the off nodes of the stacks
* at most 1 ns a step, so that no newton solve at the switch to receive jumps onto a false state of rf's body
tran 2n 8u 0 1n uic
wrnodev settled.ic
shell sh -c "sed -e s/^.ic/.nodeset/ settled.ic > settled_nodeset.spice"
shell sh -c "sed -e /^.control/,/^.endc/d -e 's/ pwl(.*$//' run.sp | grep -v -x -e .end > hold_base.sp"

* the sources lose their ramps there, so the short transient after it starts from that solution and stays
* gmin is 1e-15 S in that solution, so that the junction and subthreshold currents of the devices
* place the off nodes rather than the default 1e-12 S across every junction. at ss_cold that moved
* gcn, xn2 and xn3 of the held stack by up to 0.16 V and xp1 and xp2 by 5 mV
* rf's bodies are held at their settled values during that solution, since it can otherwise land on
* the body's false state, hundreds of volts across it (ff_cold, receive side)
shell sh -c "(cat hold_base.sp settled_nodeset.spice; grep -e 'xpre[.]xrf[.]' settled.ic; echo .options gmin=1e-15) > hold_op.sp"
source hold_op.sp
save all
tran 0.1n 2n
write hold.raw
.endc

.end
