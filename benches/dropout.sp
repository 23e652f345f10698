dropout: vdd lost in 20 ns in the middle of a low half (l) and late in a high half (h) of a burst

.include spice/channel.spice
.include benches/parts.spice

* vhv over 2 us as the datasheet allows
VHV vhv 0 pwl(0 0 2u {vhv})
VDDL vddl 0 pwl(0 0 200n {vdd} 3588.32n {vdd} 3608.32n 0)
VDDH vddh 0 pwl(0 0 200n {vdd} 3852.92n {vdd} 3872.92n 0)

xl outl voutl tx_highl tx_lowl rxl rx_resetl range_lowl vddl vhv 0 channel
xloadl outl 0 transducer
cloadl voutl 0 3p
xh outh vouth tx_highh tx_lowh rxh rx_reseth range_lowh vddh vhv 0 channel
xloadh outh 0 transducer
cloadh vouth 0 3p

* the first four cycles of a burst at the sequencer timing, the clock at 24.04 ns,
* then the guard and receive after two clocks of no command
Vtx_high in_tx_high 0 pwl(0n 0 3300n 0 3300.3n {vdd} 3492.32n {vdd} 3492.62n 0 3684.64n 0 3684.94n {vdd}
+ 3876.96n {vdd} 3877.26n 0 4069.28n 0 4069.58n {vdd} 4261.6n {vdd} 4261.9n 0 4453.92n 0
+ 4454.22n {vdd} 4646.24n {vdd} 4646.54n 0)
Vtx_low in_tx_low 0 pwl(0n {vdd} 3300n {vdd} 3300.3n 0 3492.32n 0 3492.62n {vdd} 3684.64n {vdd} 3684.94n 0
+ 3876.96n 0 3877.26n {vdd} 4069.28n {vdd} 4069.58n 0 4261.6n 0 4261.9n {vdd} 4453.92n {vdd}
+ 4454.22n 0 4646.24n 0 4646.54n {vdd} 5223.2n {vdd} 5223.5n 0)
Vrx in_rx 0 pwl(0n 0 5271.28n 0 5271.58n {vdd})
Vrx_reset in_rx_reset 0 pwl(0n 0 5271.28n 0 5271.58n {vdd} 5463.6n {vdd} 5463.9n 0)
Vlow in_low 0 0

* each channel gets its commands through buffers on its own vdd, which fall with it
Rs_tx_high in_tx_high drive_tx_high 100
Rs_tx_low in_tx_low drive_tx_low 100
Rs_rx in_rx drive_rx 100
Rs_rx_reset in_rx_reset drive_rx_reset 100
Rs_low in_low drive_low 100
xbuf_tx_highl drive_tx_high tx_highl vddl 0 logic_buffer
xbuf_tx_lowl drive_tx_low tx_lowl vddl 0 logic_buffer
xbuf_rxl drive_rx rxl vddl 0 logic_buffer
xbuf_rx_resetl drive_rx_reset rx_resetl vddl 0 logic_buffer
xbuf_range_lowl drive_low range_lowl vddl 0 logic_buffer
xbuf_tx_highh drive_tx_high tx_highh vddh 0 logic_buffer
xbuf_tx_lowh drive_tx_low tx_lowh vddh 0 logic_buffer
xbuf_rxh drive_rx rxh vddh 0 logic_buffer
xbuf_rx_reseth drive_rx_reset rx_reseth vddh 0 logic_buffer
xbuf_range_lowh drive_low range_lowh vddh 0 logic_buffer

* breakpoints every 0.2 ns for 12 ns after each command, so the start of every edge is resolved
.include benches/dropout_pace.spice

.control
set num_threads=1
save v(outl) v(vddl) v(xl.enl) v(xl.foot) v(xl.g1) v(xl.g1b)
save v(xl.h1) v(xl.rxh) v(xl.rxhb) v(xl.rxl) v(xl.vhalf) v(xl.vhvl)
save v(xl.vmid) v(xl.vq) v(xl.xdrv.g3) v(xl.xdrv.gcn) v(xl.xdrv.gq) v(xl.xdrv.lt)
save v(xl.xdrv.w1) v(xl.xdrv.w2) v(xl.xdrv.xn2) v(xl.xdrv.xn3) v(xl.xdrv.xp1) v(xl.xdrv.xp2)
save v(xl.xilk.lowv) v(xl.xilk.sg) v(xl.xilk.sr) v(xl.xilk.novdd) v(xl.xilk.novddb) v(xl.xilk.det) v(xl.xlsg.inb) v(xl.xlsh.down) v(xl.xlsh.sink)
save v(xl.xlsh.up) v(xl.xlsr.inb) v(xl.xrails.r1) v(xl.xrails.r6) v(xl.vtop) v(xl.xdrv.b1) v(xl.xdrv.b2) v(xl.xdrv.mb) v(xl.xdrv.d1) v(xl.xdrv.d3) v(xl.mfg)
save v(outh) v(vddh) v(xh.enl) v(xh.foot) v(xh.g1) v(xh.g1b)
save v(xh.h1) v(xh.rxh) v(xh.rxhb) v(xh.rxl) v(xh.vhalf) v(xh.vhvl)
save v(xh.vmid) v(xh.vq) v(xh.xdrv.g3) v(xh.xdrv.gcn) v(xh.xdrv.gq) v(xh.xdrv.lt)
save v(xh.xdrv.w1) v(xh.xdrv.w2) v(xh.xdrv.xn2) v(xh.xdrv.xn3) v(xh.xdrv.xp1) v(xh.xdrv.xp2)
save v(xh.xilk.lowv) v(xh.xilk.sg) v(xh.xilk.sr) v(xh.xilk.novdd) v(xh.xilk.novddb) v(xh.xilk.det) v(xh.xlsg.inb) v(xh.xlsh.down) v(xh.xlsh.sink)
save v(xh.xlsh.up) v(xh.xlsr.inb) v(xh.xrails.r1) v(xh.xrails.r6) v(xh.vtop) v(xh.xdrv.b1) v(xh.xdrv.b2) v(xh.xdrv.mb) v(xh.xdrv.d1) v(xh.xdrv.d3) v(xh.mfg)
save v(vhv)
* further nodes that the rating figures read, at the kit capacitors, drift devices and 1.8 V devices
save v(range_lowh) v(range_lowl) v(rx_reseth) v(rx_resetl) v(rxh) v(rxl)
save v(tx_highh) v(tx_highl) v(tx_lowh) v(tx_lowl) v(vouth) v(voutl)
save v(xh.enh) v(xh.ibp) v(xh.xbias.degen) v(xh.xbias.kick) v(xh.xbias.ngate) v(xh.xbias.pgate)
save v(xh.xilk.enh_b) v(xh.xilk.enh_b_0) v(xh.xilk.enh_b_1) v(xh.xilk.enl_b) v(xh.xilk.enl_b_0) v(xh.xilk.enl_b_1)
save v(xh.xilk.g1long) v(xh.xilk.g1off) v(xh.xilk.g1offd) v(xh.xilk.g1on) v(xh.xilk.g1slow) v(xh.xilk.g1slowb)
save v(xh.xilk.h1off) v(xh.xilk.h1on) v(xh.xilk.h1onb) v(xh.xilk.mfg_0) v(xh.xilk.mfg_1) v(xh.xilk.rx_b)
save v(xh.xilk.rxhon) v(xh.xilk.rxl_b) v(xh.xilk.rxl_b_0) v(xh.xilk.rxl_b_1) v(xh.xilk.rxl_b_2) v(xh.xilk.shd)
save v(xh.xilk.txl_b) v(xh.xilk.txlrx_b) v(xh.xilk.txlrx_b_0) v(xh.xilk.vddok) v(xh.xilk.wantl) v(xh.xilk.wantl_0)
save v(xh.xlsh.inb) v(xh.xpre.cascode_source) v(xh.xpre.gp) v(xh.xpre.low) v(xh.xpre.vcn) v(xh.xpre.vcnd)
save v(xh.xpre.x) v(xh.xpre.y) v(xh.xpre.z) v(xl.enh) v(xl.ibp) v(xl.xbias.degen)
save v(xl.xbias.kick) v(xl.xbias.ngate) v(xl.xbias.pgate) v(xl.xilk.enh_b) v(xl.xilk.enh_b_0) v(xl.xilk.enh_b_1)
save v(xl.xilk.enl_b) v(xl.xilk.enl_b_0) v(xl.xilk.enl_b_1) v(xl.xilk.g1long) v(xl.xilk.g1off) v(xl.xilk.g1offd)
save v(xl.xilk.g1on) v(xl.xilk.g1slow) v(xl.xilk.g1slowb) v(xl.xilk.h1off) v(xl.xilk.h1on) v(xl.xilk.h1onb)
save v(xl.xilk.mfg_0) v(xl.xilk.mfg_1) v(xl.xilk.rx_b) v(xl.xilk.rxhon) v(xl.xilk.rxl_b) v(xl.xilk.rxl_b_0)
save v(xl.xilk.rxl_b_1) v(xl.xilk.rxl_b_2) v(xl.xilk.shd) v(xl.xilk.txl_b) v(xl.xilk.txlrx_b) v(xl.xilk.txlrx_b_0)
save v(xl.xilk.vddok) v(xl.xilk.wantl) v(xl.xilk.wantl_0) v(xl.xlsh.inb) v(xl.xpre.cascode_source) v(xl.xpre.gp)
save v(xl.xpre.low) v(xl.xpre.vcn) v(xl.xpre.vcnd) v(xl.xpre.x) v(xl.xpre.y) v(xl.xpre.z)
save v(xl.reset) v(xl.xilk.footslow) v(xl.xilk.footslowb) v(xl.xilk.h1long) v(xl.xilk.h1ond) v(xl.xilk.h1r)
save v(xl.xilk.h1slow) v(xl.xilk.h1slowb) v(xl.xilk.mfg_3) v(xl.xilk.reset_0) v(xl.xilk.reset_1) v(xl.xilk.resetb)
save v(xl.xpre.rfm) v(xh.reset) v(xh.xilk.footslow) v(xh.xilk.footslowb) v(xh.xilk.h1long) v(xh.xilk.h1ond)
save v(xh.xilk.h1r) v(xh.xilk.h1slow) v(xh.xilk.h1slowb) v(xh.xilk.mfg_3) v(xh.xilk.reset_0) v(xh.xilk.reset_1)
save v(xh.xilk.resetb) v(xh.xpre.rfm)
* from zero: with every supply at 0 V the operating point can land on a false state
* of the preamplifier's res_xhigh_po body, hundreds of volts across it
* at most 1 ns a step: a 4 ns step at the switch to receive let one newton solve jump onto the same
* false state of the body, whose inner nodes carry no charge for the step control to see
tran 0.1n 5300n 0 1n uic
write dropout.raw
.endc

.end
