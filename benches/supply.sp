supply: both power-up orders, inputs at their reset levels

.include spice/channel.spice
.include benches/parts.spice

* vhv first over 2 us, vdd 1 us later
VHVA vhva 0 pwl(0 0 2u {vhv})
VDDA vdda 0 pwl(0 0 3u 0 3.2u {vdd})
xa outa vouta tx_higha tx_lowa rxa rx_reseta range_lowa vdda vhva 0 channel
xloada outa 0 transducer
cloada vouta 0 3p

* vdd first, vhv from 1 us over 2 us
VDDB vddb 0 pwl(0 0 200n {vdd})
VHVB vhvb 0 pwl(0 0 1u 0 3u {vhv})
xb outb voutb tx_highb tx_lowb rxb rx_resetb range_lowb vddb vhvb 0 channel
xloadb outb 0 transducer
cloadb voutb 0 3p

* reset levels through a source resistance and a buffer on each side own supply
Vtx_higha in_tx_higha 0 0
Rs_tx_higha in_tx_higha drive_tx_higha 100
xbuf_tx_higha drive_tx_higha tx_higha vdda 0 logic_buffer
Vtx_lowa in_tx_lowa 0 {vdd}
Rs_tx_lowa in_tx_lowa drive_tx_lowa 100
xbuf_tx_lowa drive_tx_lowa tx_lowa vdda 0 logic_buffer
Vrxa in_rxa 0 0
Rs_rxa in_rxa drive_rxa 100
xbuf_rxa drive_rxa rxa vdda 0 logic_buffer
Vrx_reseta in_rx_reseta 0 0
Rs_rx_reseta in_rx_reseta drive_rx_reseta 100
xbuf_rx_reseta drive_rx_reseta rx_reseta vdda 0 logic_buffer
Vrange_lowa in_range_lowa 0 0
Rs_range_lowa in_range_lowa drive_range_lowa 100
xbuf_range_lowa drive_range_lowa range_lowa vdda 0 logic_buffer
Vtx_highb in_tx_highb 0 0
Rs_tx_highb in_tx_highb drive_tx_highb 100
xbuf_tx_highb drive_tx_highb tx_highb vddb 0 logic_buffer
Vtx_lowb in_tx_lowb 0 {vdd}
Rs_tx_lowb in_tx_lowb drive_tx_lowb 100
xbuf_tx_lowb drive_tx_lowb tx_lowb vddb 0 logic_buffer
Vrxb in_rxb 0 0
Rs_rxb in_rxb drive_rxb 100
xbuf_rxb drive_rxb rxb vddb 0 logic_buffer
Vrx_resetb in_rx_resetb 0 0
Rs_rx_resetb in_rx_resetb drive_rx_resetb 100
xbuf_rx_resetb drive_rx_resetb rx_resetb vddb 0 logic_buffer
Vrange_lowb in_range_lowb 0 0
Rs_range_lowb in_range_lowb drive_range_lowb 100
xbuf_range_lowb drive_range_lowb range_lowb vddb 0 logic_buffer

.control
set num_threads=1
save v(outa) v(xa.foot) v(vdda) v(vhva) v(xa.enl) v(xa.g1)
save v(xa.g1b) v(xa.h1) v(xa.rxh) v(xa.rxhb) v(xa.rxl) v(xa.vhalf)
save v(xa.vhvl) v(xa.vmid) v(xa.vq) v(xa.xdrv.g3) v(xa.xdrv.gcn) v(xa.xdrv.lt)
save v(xa.xdrv.w1) v(xa.xdrv.w2) v(xa.xdrv.gq) v(xa.xdrv.xn2) v(xa.xdrv.xn3) v(xa.xdrv.xp1)
save v(xa.xdrv.xp2) v(xa.xilk.lowv) v(xa.xilk.sg) v(xa.xilk.sr) v(xa.xilk.novdd) v(xa.xilk.novddb) v(xa.xilk.det) v(xa.xlsg.inb) v(xa.xlsh.down) v(xa.xlsh.sink)
save v(xa.xlsh.up) v(xa.xlsr.inb) v(xa.xrails.r1) v(xa.xrails.r6) v(xa.vtop) v(xa.xdrv.b1) v(xa.xdrv.b2) v(xa.xdrv.mb) v(xa.xdrv.d1) v(xa.xdrv.d3) v(outb)
save v(xb.foot) v(vddb) v(vhvb) v(xb.enl) v(xb.g1) v(xb.g1b)
save v(xb.h1) v(xb.rxh) v(xb.rxhb) v(xb.rxl) v(xb.vhalf) v(xb.vhvl)
save v(xb.vmid) v(xb.vq) v(xb.xdrv.g3) v(xb.xdrv.gcn) v(xb.xdrv.lt) v(xb.xdrv.w1)
save v(xb.xdrv.w2) v(xb.xdrv.gq) v(xb.xdrv.xn2) v(xb.xdrv.xn3) v(xb.xdrv.xp1) v(xb.xdrv.xp2)
save v(xb.xilk.lowv) v(xb.xilk.sg) v(xb.xilk.sr) v(xb.xilk.novdd) v(xb.xilk.novddb) v(xb.xilk.det) v(xb.xlsg.inb) v(xb.xlsh.down) v(xb.xlsh.sink) v(xb.xlsh.up)
save v(xb.xlsr.inb) v(xb.xrails.r1) v(xb.xrails.r6) v(xb.vtop) v(xb.xdrv.b1) v(xb.xdrv.b2) v(xb.xdrv.mb) v(xb.xdrv.d1) v(xb.xdrv.d3)
* further nodes that the rating figures read, at the kit capacitors, drift devices and 1.8 V devices
save v(range_lowa) v(range_lowb) v(rx_reseta) v(rx_resetb) v(rxa) v(rxb)
save v(tx_higha) v(tx_highb) v(tx_lowa) v(tx_lowb) v(vouta) v(voutb)
save v(xa.enh) v(xa.ibp) v(xa.mfg) v(xa.xbias.degen) v(xa.xbias.kick) v(xa.xbias.ngate)
save v(xa.xbias.pgate) v(xa.xilk.enh_b) v(xa.xilk.enh_b_0) v(xa.xilk.enh_b_1) v(xa.xilk.enl_b) v(xa.xilk.enl_b_0)
save v(xa.xilk.enl_b_1) v(xa.xilk.g1long) v(xa.xilk.g1off) v(xa.xilk.g1offd) v(xa.xilk.g1on) v(xa.xilk.g1slow)
save v(xa.xilk.g1slowb) v(xa.xilk.h1off) v(xa.xilk.h1on) v(xa.xilk.h1onb) v(xa.xilk.mfg_0) v(xa.xilk.mfg_1)
save v(xa.xilk.rx_b) v(xa.xilk.rxhon) v(xa.xilk.rxl_b) v(xa.xilk.rxl_b_0) v(xa.xilk.rxl_b_1) v(xa.xilk.rxl_b_2)
save v(xa.xilk.shd) v(xa.xilk.txl_b) v(xa.xilk.txlrx_b) v(xa.xilk.txlrx_b_0) v(xa.xilk.vddok) v(xa.xilk.wantl)
save v(xa.xilk.wantl_0) v(xa.xlsh.inb) v(xa.xpre.cascode_source) v(xa.xpre.gp) v(xa.xpre.low) v(xa.xpre.vcn)
save v(xa.xpre.vcnd) v(xa.xpre.x) v(xa.xpre.y) v(xa.xpre.z) v(xb.enh) v(xb.ibp)
save v(xb.mfg) v(xb.xbias.degen) v(xb.xbias.kick) v(xb.xbias.ngate) v(xb.xbias.pgate) v(xb.xilk.enh_b)
save v(xb.xilk.enh_b_0) v(xb.xilk.enh_b_1) v(xb.xilk.enl_b) v(xb.xilk.enl_b_0) v(xb.xilk.enl_b_1) v(xb.xilk.g1long)
save v(xb.xilk.g1off) v(xb.xilk.g1offd) v(xb.xilk.g1on) v(xb.xilk.g1slow) v(xb.xilk.g1slowb) v(xb.xilk.h1off)
save v(xb.xilk.h1on) v(xb.xilk.h1onb) v(xb.xilk.mfg_0) v(xb.xilk.mfg_1) v(xb.xilk.rx_b) v(xb.xilk.rxhon)
save v(xb.xilk.rxl_b) v(xb.xilk.rxl_b_0) v(xb.xilk.rxl_b_1) v(xb.xilk.rxl_b_2) v(xb.xilk.shd) v(xb.xilk.txl_b)
save v(xb.xilk.txlrx_b) v(xb.xilk.txlrx_b_0) v(xb.xilk.vddok) v(xb.xilk.wantl) v(xb.xilk.wantl_0) v(xb.xlsh.inb)
save v(xb.xpre.cascode_source) v(xb.xpre.gp) v(xb.xpre.low) v(xb.xpre.vcn) v(xb.xpre.vcnd) v(xb.xpre.x)
save v(xb.xpre.y) v(xb.xpre.z)
save v(xa.reset) v(xa.xilk.footslow) v(xa.xilk.footslowb) v(xa.xilk.h1long) v(xa.xilk.h1ond) v(xa.xilk.h1r)
save v(xa.xilk.h1slow) v(xa.xilk.h1slowb) v(xa.xilk.mfg_3) v(xa.xilk.reset_0) v(xa.xilk.reset_1) v(xa.xilk.resetb)
save v(xa.xpre.rfm) v(xb.reset) v(xb.xilk.footslow) v(xb.xilk.footslowb) v(xb.xilk.h1long) v(xb.xilk.h1ond)
save v(xb.xilk.h1r) v(xb.xilk.h1slow) v(xb.xilk.h1slowb) v(xb.xilk.mfg_3) v(xb.xilk.reset_0) v(xb.xilk.reset_1)
save v(xb.xilk.resetb) v(xb.xpre.rfm)
* from zero: with every supply at 0 V the operating point can land on a false state
* of the preamplifier's res_xhigh_po body, hundreds of volts across it
tran 0.2n 4000n 0 5n uic
write supply.raw
.endc

.end
