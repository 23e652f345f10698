conflict: both transmit inputs asserted, a reset in mid-pulse, and rx during a high half

.include spice/channel.spice
.include benches/parts.spice

* supplies ramp with every input at its reset level, vhv over 2 us as the datasheet allows
VDD vdd 0 pwl(0 0 200n {vdd})
VHV vhv 0 pwl(0 0 2u {vhv})

xdut out vout tx_high tx_low rx rx_reset range_low vdd vhv 0 channel
xload out 0 transducer
cload vout 0 3p

* high, both, low, high cut by a reset after 4 clocks, both from low,
* then rx with its reset pulse 4 clocks into a high half, with tx_high left asserted for 4 more
Vtx_high in_tx_high 0 pwl(0n 0 3300n 0 3300.3n {vdd} 3684.64n {vdd} 3684.94n 0 3876.96n 0
+ 3877.26n {vdd} 3973.12n {vdd} 3973.42n 0 4165.44n 0 4165.74n {vdd} 4357.76n {vdd}
+ 4358.06n 0 4550.08n 0 4550.38n {vdd} 4742.4n {vdd} 4742.7n 0)
Vtx_low in_tx_low 0 pwl(0n {vdd} 3300n {vdd} 3300.3n 0 3492.32n 0 3492.62n {vdd} 3876.96n {vdd}
+ 3877.26n 0 3973.12n 0 3973.42n {vdd} 4550.08n {vdd} 4550.38n 0)
Vrx in_rx 0 pwl(0n 0 4646.24n 0 4646.54n {vdd})
Vrx_reset in_rx_reset 0 pwl(0n 0 4646.24n 0 4646.54n {vdd} 4838.56n {vdd} 4838.86n 0)
Vrange_low in_range_low 0 0

* real edges through a source resistance and a buffer
Rs_tx_high in_tx_high drive_tx_high 100
xbuf_tx_high drive_tx_high tx_high vdd 0 logic_buffer
Rs_tx_low in_tx_low drive_tx_low 100
xbuf_tx_low drive_tx_low tx_low vdd 0 logic_buffer
Rs_rx in_rx drive_rx 100
xbuf_rx drive_rx rx vdd 0 logic_buffer
Rs_rx_reset in_rx_reset drive_rx_reset 100
xbuf_rx_reset drive_rx_reset rx_reset vdd 0 logic_buffer
Rs_range_low in_range_low drive_range_low 100
xbuf_range_low drive_range_low range_low vdd 0 logic_buffer

* breakpoints every 0.2 ns for 12 ns after each command, so the start of every edge is resolved
.include benches/conflict_pace.spice

.control
set num_threads=1
save v(out) v(vout) v(xdut.foot) v(vdd) v(vhv) v(xdut.enl)
save v(xdut.g1) v(xdut.g1b) v(xdut.h1) v(xdut.rxh) v(xdut.rxhb) v(xdut.rxl)
save v(xdut.vhalf) v(xdut.vhvl) v(xdut.vmid) v(xdut.vq) v(xdut.xdrv.g3) v(xdut.xdrv.gcn)
save v(xdut.xdrv.lt) v(xdut.xdrv.w1) v(xdut.xdrv.w2) v(xdut.xdrv.gq) v(xdut.xdrv.xn2) v(xdut.xdrv.xn3)
save v(xdut.xdrv.xp1) v(xdut.xdrv.xp2) v(xdut.xilk.lowv) v(xdut.xilk.sg) v(xdut.xilk.sr) v(xdut.xilk.novdd) v(xdut.xilk.novddb) v(xdut.xilk.det) v(xdut.xlsg.inb) v(xdut.xlsh.down)
save v(xdut.xlsh.sink) v(xdut.xlsh.up) v(xdut.xlsr.inb) v(xdut.xrails.r1) v(xdut.xrails.r6) v(xdut.vtop) v(xdut.xdrv.b1) v(xdut.xdrv.b2) v(xdut.xdrv.mb) v(xdut.xdrv.d1) v(xdut.xdrv.d3)
save v(i(vhv)) v(xdut.enh)
save @m.xdut.xdrv.xmp3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xdrv.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xdrv.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xdrv.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
* further nodes that the rating figures read, at the kit capacitors, drift devices and 1.8 V devices
save v(range_low) v(rx) v(rx_reset) v(tx_high) v(tx_low) v(xdut.ibp)
save v(xdut.mfg) v(xdut.xbias.degen) v(xdut.xbias.kick) v(xdut.xbias.ngate) v(xdut.xbias.pgate) v(xdut.xilk.enh_b)
save v(xdut.xilk.enh_b_0) v(xdut.xilk.enh_b_1) v(xdut.xilk.enl_b) v(xdut.xilk.enl_b_0) v(xdut.xilk.enl_b_1) v(xdut.xilk.g1long)
save v(xdut.xilk.g1off) v(xdut.xilk.g1offd) v(xdut.xilk.g1on) v(xdut.xilk.g1slow) v(xdut.xilk.g1slowb) v(xdut.xilk.h1off)
save v(xdut.xilk.h1on) v(xdut.xilk.h1onb) v(xdut.xilk.mfg_0) v(xdut.xilk.mfg_1) v(xdut.xilk.rx_b) v(xdut.xilk.rxhon)
save v(xdut.xilk.rxl_b) v(xdut.xilk.rxl_b_0) v(xdut.xilk.rxl_b_1) v(xdut.xilk.rxl_b_2) v(xdut.xilk.shd) v(xdut.xilk.txl_b)
save v(xdut.xilk.txlrx_b) v(xdut.xilk.txlrx_b_0) v(xdut.xilk.vddok) v(xdut.xilk.wantl) v(xdut.xilk.wantl_0) v(xdut.xlsh.inb)
save v(xdut.xpre.cascode_source) v(xdut.xpre.gp) v(xdut.xpre.low) v(xdut.xpre.vcn) v(xdut.xpre.vcnd) v(xdut.xpre.x)
save v(xdut.xpre.y) v(xdut.xpre.z)
save v(xdut.reset) v(xdut.xilk.footslow) v(xdut.xilk.footslowb) v(xdut.xilk.h1long) v(xdut.xilk.h1ond) v(xdut.xilk.h1r)
save v(xdut.xilk.h1slow) v(xdut.xilk.h1slowb) v(xdut.xilk.mfg_3) v(xdut.xilk.reset_0) v(xdut.xilk.reset_1) v(xdut.xilk.resetb)
save v(xdut.xpre.rfm)
* from zero: with every supply at 0 V the operating point can land on a false state
* of the preamplifier's res_xhigh_po body, hundreds of volts across it
* at most 1 ns a step: a 4 ns step at the switch to receive let one newton solve jump onto the same
* false state of the body, whose inner nodes carry no charge for the step control to see
* 1.58 us after rx, so the release of receive and the ringing after it lie inside the run
tran 0.1n 6223.2n 0 1n uic
write conflict.raw
.endc

.end
