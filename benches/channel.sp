channel bench: burst, receive and echo with the sequencer in d_cosim

.include spice/channel.spice
.include benches/parts.spice

.param tclk={1 / 41.6meg}
.param trst=2u tfire=2.5u
.param fecho=2.6meg techo=8u echo_ramp=2 echo_cycles=12

* supplies, VDD before VHV, with rst_n held low
Vdd vdd 0 pwl(0 0 100n 0 300n {vdd})
Vhv vhv 0 pwl(0 0 400n 0 1.4u {vhv})

* bench logic sources, each through 100 ohm and a buffer
Vclk clk_source 0 pulse(0 {vdd} 0 0.3n 0.3n {tclk / 2 - 0.3n} {tclk})
Rclk clk_source clk_drive 100
Xclk clk_drive clk vdd 0 logic_buffer
Vrst rst_source 0 pwl(0 0 {trst} 0 {trst + 0.5n} {vdd})
Rrst rst_source rst_drive 100
Xrst rst_drive rst_n vdd 0 logic_buffer
Vfire fire_source 0 pwl(0 0 {tfire} 0 {tfire + 0.5n} {vdd} {tfire + 200n} {vdd} {tfire + 200.5n} 0)
Rfire fire_source fire_drive 100
Xfire fire_drive fire vdd 0 logic_buffer

* the threshold has no unknown band, which would give each clock edge twice
.model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=200p t_fall=200p)
.model sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer.vvp"] delay=100p

* sequencer
Ainputs [clk rst_n fire] [clk_digital rst_n_digital fire_digital] logic_in
Aseq [clk_digital rst_n_digital fire_digital]
+ [tx_high_digital tx_low_digital rx_digital rx_reset_digital] sequencer_cosim
Aoutputs [tx_high_digital tx_low_digital rx_digital rx_reset_digital]
+ [tx_high_logic tx_low_logic rx_logic rx_reset_logic] logic_out

* pin drivers
Xtx_high tx_high_logic tx_high vdd 0 logic_buffer
Xtx_low tx_low_logic tx_low vdd 0 logic_buffer
Xrx rx_logic rx vdd 0 logic_buffer
Xrx_reset rx_reset_logic rx_reset vdd 0 logic_buffer
Xrange 0 range_low vdd 0 logic_buffer

* channel and loads
Xdut out vout tx_high tx_low rx rx_reset range_low vdd vhv 0 channel
Xtransducer out 0 transducer
Cload vout 0 3p

* echo of 1 uA peak per volt at echo, with raised-cosine ends
Becho echo 0 V =
+ (time < techo) ? 0 :
+ (time < techo + echo_ramp / fecho) ? 0.5 * (1 - cos(pi * (time - techo) * fecho / echo_ramp)) * sin(2 * pi * fecho * (time - techo)) :
+ (time < techo + (echo_cycles - echo_ramp) / fecho) ? sin(2 * pi * fecho * (time - techo)) :
+ (time < techo + echo_cycles / fecho) ? 0.5 * (1 - cos(pi * (techo + echo_cycles / fecho - time) * fecho / echo_ramp)) * sin(2 * pi * fecho * (time - techo)) :
+ 0
Gecho 0 out echo 0 1u

.control
set num_threads=1
save v(out) v(vout) v(rx) v(vdd) v(vhv) v(echo)
* further nodes that the rating figures read, at the kit capacitors, drift devices and 1.8 V devices
save v(range_low) v(rx_reset) v(tx_high) v(tx_low) v(xdut.enh) v(xdut.enl)
save v(xdut.foot) v(xdut.g1) v(xdut.g1b) v(xdut.h1) v(xdut.ibp) v(xdut.mfg)
save v(xdut.rxh) v(xdut.rxhb) v(xdut.rxl) v(xdut.vhalf) v(xdut.vhvl) v(xdut.vmid)
save v(xdut.vq) v(xdut.xbias.degen) v(xdut.xbias.kick) v(xdut.xbias.ngate) v(xdut.xbias.pgate) v(xdut.xdrv.g3)
save v(xdut.xdrv.gcn) v(xdut.xdrv.gq) v(xdut.xdrv.lt) v(xdut.xdrv.w1) v(xdut.xdrv.w2) v(xdut.xdrv.xn2)
save v(xdut.xdrv.xn3) v(xdut.xdrv.xp1) v(xdut.xdrv.xp2) v(xdut.xilk.det) v(xdut.xilk.enh_b) v(xdut.xilk.enh_b_0)
save v(xdut.xilk.enh_b_1) v(xdut.xilk.enl_b) v(xdut.xilk.enl_b_0) v(xdut.xilk.enl_b_1) v(xdut.xilk.g1long) v(xdut.xilk.g1off)
save v(xdut.xilk.g1offd) v(xdut.xilk.g1on) v(xdut.xilk.g1slow) v(xdut.xilk.g1slowb) v(xdut.xilk.h1off) v(xdut.xilk.h1on)
save v(xdut.xilk.h1onb) v(xdut.xilk.lowv) v(xdut.xilk.mfg_0) v(xdut.xilk.mfg_1) v(xdut.xilk.novdd) v(xdut.xilk.novddb)
save v(xdut.xilk.rx_b) v(xdut.xilk.rxhon) v(xdut.xilk.rxl_b) v(xdut.xilk.rxl_b_0) v(xdut.xilk.rxl_b_1) v(xdut.xilk.rxl_b_2)
save v(xdut.xilk.sg) v(xdut.xilk.shd) v(xdut.xilk.sr) v(xdut.xilk.txl_b) v(xdut.xilk.txlrx_b) v(xdut.xilk.txlrx_b_0)
save v(xdut.xilk.vddok) v(xdut.xilk.wantl) v(xdut.xilk.wantl_0) v(xdut.xlsg.inb) v(xdut.xlsh.down) v(xdut.xlsh.inb)
save v(xdut.xlsh.sink) v(xdut.xlsh.up) v(xdut.xlsr.inb) v(xdut.xpre.cascode_source) v(xdut.xpre.gp) v(xdut.xpre.low)
save v(xdut.xpre.vcn) v(xdut.xpre.vcnd) v(xdut.xpre.x) v(xdut.xpre.y) v(xdut.xpre.z) v(xdut.xrails.r1)
save v(xdut.xrails.r6) v(xdut.vtop) v(xdut.xdrv.b1) v(xdut.xdrv.b2) v(xdut.xdrv.mb) v(xdut.xdrv.d1) v(xdut.xdrv.d3)
save v(xdut.reset) v(xdut.xilk.footslow) v(xdut.xilk.footslowb) v(xdut.xilk.h1long) v(xdut.xilk.h1ond) v(xdut.xilk.h1r)
save v(xdut.xilk.h1slow) v(xdut.xilk.h1slowb) v(xdut.xilk.mfg_3) v(xdut.xilk.reset_0) v(xdut.xilk.reset_1) v(xdut.xilk.resetb)
save v(xdut.xpre.rfm)
* from zero, as the supplies come up, because an operating point at zero supplies can land on a false state of rf's body
tran 0.5n 15u 0 1n uic
write channel.raw
.endc

.end
