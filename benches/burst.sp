burst: two four-cycle bursts around a receive at the sequencer timing, then the first cycle from each state the channel can rest in

.include spice/channel.spice
.include benches/parts.spice

* vdd over 200 ns and vhv over 2 us, the fastest ramp the datasheet allows
* the starts after the main run take the dc values
VDD vdd 0 dc {vdd} pwl(0 0 200n {vdd})
VHV vhv 0 dc {vhv} pwl(0 0 2u {vhv})

xdut out vout tx_high tx_low rx rx_reset range_low vdd vhv 0 channel
xload out 0 transducer
cload vout 0 3p

* main run: sequencer outputs, clock 24.04 ns, bursts at 3300n and 5992.48n,
* with two clocks of no command on each side of the receive
Vtx_high in_tx_high 0 pwl(0n 0 3300n 0 3300.3n {vdd} 3492.32n {vdd} 3492.62n 0 3684.64n 0 3684.94n {vdd}
+ 3876.96n {vdd} 3877.26n 0 4069.28n 0 4069.58n {vdd} 4261.6n {vdd} 4261.9n 0 4453.92n 0
+ 4454.22n {vdd} 4646.24n {vdd} 4646.54n 0 5992.48n 0 5992.78n {vdd} 6184.8n {vdd} 6185.1n 0
+ 6377.12n 0 6377.42n {vdd} 6569.44n {vdd} 6569.74n 0 6761.76n 0 6762.06n {vdd} 6954.08n {vdd}
+ 6954.38n 0 7146.4n 0 7146.7n {vdd} 7338.72n {vdd} 7339.02n 0)
Vtx_low in_tx_low 0 pwl(0n {vdd} 3300n {vdd} 3300.3n 0 3492.32n 0 3492.62n {vdd} 3684.64n {vdd} 3684.94n 0
+ 3876.96n 0 3877.26n {vdd} 4069.28n {vdd} 4069.58n 0 4261.6n 0 4261.9n {vdd} 4453.92n {vdd}
+ 4454.22n 0 4646.24n 0 4646.54n {vdd} 5223.2n {vdd} 5223.5n 0 5896.32n 0 5896.62n {vdd}
+ 5992.48n {vdd} 5992.78n 0 6184.8n 0 6185.1n {vdd} 6377.12n {vdd} 6377.42n 0 6569.44n 0
+ 6569.74n {vdd} 6761.76n {vdd} 6762.06n 0 6954.08n 0 6954.38n {vdd} 7146.4n {vdd} 7146.7n 0
+ 7338.72n 0 7339.02n {vdd} 7915.68n {vdd} 7915.98n 0)
Vrx in_rx 0 pwl(0n 0 5271.28n 0 5271.58n {vdd} 5848.24n {vdd} 5848.54n 0 7963.76n 0 7964.06n {vdd})
Vrx_reset in_rx_reset 0 pwl(0n 0 5271.28n 0 5271.58n {vdd} 5463.6n {vdd} 5463.9n 0 7963.76n 0 7964.06n {vdd}
+ 8156.08n {vdd} 8156.38n 0)
Vrange_low in_range_low 0 0

* first cycle alone, from a long idle (tx_low held) at 20 ns
Vfirst_tx_high in_first_tx_high 0 pwl(0n 0 20n 0 20.3n {vdd} 212.32n {vdd} 212.62n 0)
Vfirst_tx_low in_first_tx_low 0 pwl(0n {vdd} 20n {vdd} 20.3n 0 212.32n 0 212.62n {vdd})
Vfirst_rx in_first_rx 0 0
Vfirst_rx_reset in_first_rx_reset 0 0

* exit from a long receive: rx falls at 20 ns, two quiet clocks, four clocks of tx_low, then the first cycle
Vexit_tx_high in_exit_tx_high 0 pwl(0n 0 164.24n 0 164.54n {vdd} 356.56n {vdd} 356.86n 0)
Vexit_tx_low in_exit_tx_low 0 pwl(0n 0 68.08n 0 68.38n {vdd} 164.24n {vdd} 164.54n 0 356.56n 0 356.86n {vdd})
Vexit_rx in_exit_rx 0 pwl(0n {vdd} 20n {vdd} 20.3n 0)
Vexit_rx_reset in_exit_rx_reset 0 0

* real edges through a source resistance and a buffer
* the starts move the command resistors onto their own sources, in_first_* or in_exit_*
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
.include benches/burst_pace.spice

.control
set num_threads=1
* every node that the stress and rating figures read
set saved = ( v(out) v(vout) v(xdut.foot) v(vdd) v(vhv) v(xdut.enl)
+ v(xdut.g1) v(xdut.g1b) v(xdut.h1) v(xdut.rxh) v(xdut.rxhb) v(xdut.rxl)
+ v(xdut.vhalf) v(xdut.vhvl) v(xdut.vmid) v(xdut.vq) v(xdut.xdrv.g3) v(xdut.xdrv.gcn)
+ v(xdut.xdrv.lt) v(xdut.xdrv.w1) v(xdut.xdrv.w2) v(xdut.xdrv.gq) v(xdut.xdrv.xn2) v(xdut.xdrv.xn3)
+ v(xdut.xdrv.xp1) v(xdut.xdrv.xp2) v(xdut.xilk.lowv) v(xdut.xilk.sg) v(xdut.xilk.sr) v(xdut.xilk.novdd)
+ v(xdut.xilk.novddb) v(xdut.xilk.det) v(xdut.xlsg.inb) v(xdut.xlsh.down) v(xdut.xlsh.sink) v(xdut.xlsh.up)
+ v(xdut.xlsr.inb) v(xdut.xrails.r1) v(xdut.xrails.r6) v(xdut.vtop) v(range_low) v(rx)
+ v(rx_reset) v(tx_high) v(tx_low) v(xdut.enh) v(xdut.ibp) v(xdut.mfg)
+ v(xdut.xbias.degen) v(xdut.xbias.kick) v(xdut.xbias.ngate) v(xdut.xbias.pgate) v(xdut.xilk.enh_b) v(xdut.xilk.enh_b_0)
+ v(xdut.xilk.enh_b_1) v(xdut.xilk.enl_b) v(xdut.xilk.enl_b_0) v(xdut.xilk.enl_b_1) v(xdut.xilk.g1long) v(xdut.xilk.g1off)
+ v(xdut.xilk.g1offd) v(xdut.xilk.g1on) v(xdut.xilk.g1slow) v(xdut.xilk.g1slowb) v(xdut.xilk.h1off) v(xdut.xilk.h1on)
+ v(xdut.xilk.h1onb) v(xdut.xilk.mfg_0) v(xdut.xilk.mfg_1) v(xdut.xilk.rx_b) v(xdut.xilk.rxhon) v(xdut.xilk.rxl_b)
+ v(xdut.xilk.rxl_b_0) v(xdut.xilk.rxl_b_1) v(xdut.xilk.rxl_b_2) v(xdut.xilk.shd) v(xdut.xilk.txl_b) v(xdut.xilk.txlrx_b)
+ v(xdut.xilk.txlrx_b_0) v(xdut.xilk.vddok) v(xdut.xilk.wantl) v(xdut.xilk.wantl_0) v(xdut.xlsh.inb) v(xdut.xpre.cascode_source)
+ v(xdut.xpre.gp) v(xdut.xpre.low) v(xdut.xpre.vcn) v(xdut.xpre.vcnd) v(xdut.xpre.x) v(xdut.xpre.y)
+ v(xdut.xpre.z) v(xdut.xdrv.b1) v(xdut.xdrv.b2) v(xdut.xdrv.mb) v(xdut.xdrv.d1) v(xdut.xdrv.d3)
+ v(xdut.reset) v(xdut.xilk.footslow) v(xdut.xilk.footslowb) v(xdut.xilk.h1long) v(xdut.xilk.h1ond) v(xdut.xilk.h1r)
+ v(xdut.xilk.h1slow) v(xdut.xilk.h1slowb) v(xdut.xilk.mfg_3) v(xdut.xilk.reset_0) v(xdut.xilk.reset_1) v(xdut.xilk.resetb)
+ v(xdut.xpre.rfm) )

* floating nodes, one a line: label, node, the node of the idle solution that its range is
* taken from, and the low and high ends against that node in V. a follower holds each node from
* below at its gate less a threshold, and the device it guards (mp2, mp3) bounds it from above at its onset.
* xp1's sink takes it down to vhvl within a microsecond of a burst, so its range starts at vhvl
set floating = (
+ xp1 xdut.xdrv.xp1 xdut.vhvl 0.0 0.8
+ xp2 xdut.xdrv.xp2 xdut.xdrv.g3 0.35 0.8
+ )

* main run from zero: with every supply at 0 V the operating point can land on a false state
* of the preamplifier's res_xhigh_po body, hundreds of volts across it
* at most 1 ns a step: a 4 ns step at the switch to receive let one newton solve jump onto the same
* false state of the body, whose inner nodes carry no charge for the step control to see
* the run pauses before the first burst to keep the settled idle state, and ends in receive
save $saved
stop when time > 3290n
tran 0.1n 8550.72n 0 1n uic
wrnodev idle.ic
delete all
resume
write burst.raw
wrnodev receive.ic

* copies of the deck for the starts: supplies at their dc values, command resistors on the start's
* sources, nodesets from the settled state. each dc solution then places the off nodes by leakage
shell sh -c "sed -e s/^.ic/.nodeset/ idle.ic > idle_nodeset.spice"
shell sh -c "sed -e s/^.ic/.nodeset/ receive.ic > receive_nodeset.spice"
shell sh -c "sed -E -e /^.control/,/^.endc/d -e '/^V(DD|HV) /s/ pwl[(].*$//' run.sp | grep -v -x -e .end > start_base.sp"
shell sh -c "sed -E -e '/^Rs_(tx|rx)/s/ in_/ in_first_/' start_base.sp > start_first.sp"
shell sh -c "sed -E -e '/^Rs_(tx|rx)/s/ in_/ in_exit_/' start_base.sp | cat - receive_nodeset.spice > burst_receive.sp"
* rf's body is held at its settled values during the receive operating point, since gmin stepping
* there ignores the nodesets and can land on the body's false state, hundreds of volts across it
shell sh -c "grep -e 'xpre[.]xrf[.]' receive.ic >> burst_receive.sp"
shell sh -c "cat start_first.sp idle_nodeset.spice > burst_idle.sp"

* a: long idle
source burst_idle.sp
save $saved
tran 0.1n 260.4n 0 1n
write burst_idle.raw

* c: each end of each floating node's range, held by .ic during the operating point on top of the
* idle solution and released at the start of the transient. the ends are taken from the idle
* solution, the first point of the run above, before another run replaces the current plot
set k = 1
while $k < $#floating
  set label = $floating[$k]
  let next = $k + 1
  set node = $floating[$&next]
  let next = $k + 2
  set reference = $floating[$&next]
  foreach end low high
    let next = next + 1
    let value = v($reference)[0] + $floating[$&next]
    echo ".ic v($node)=$&value" > start_{$label}_{$end}.ic
    shell sh -c "grep -v -F 'v($node) ' idle_nodeset.spice | cat start_first.sp - > burst_{$label}_{$end}.sp; echo .include start_{$label}_{$end}.ic >> burst_{$label}_{$end}.sp"
  end
  let next = $k + 5
  set k = "$&next"
end
set k = 1
while $k < $#floating
  set label = $floating[$k]
  foreach end low high
    source burst_{$label}_{$end}.sp
    save $saved
    tran 0.1n 260.4n 0 1n
    write burst_{$label}_{$end}.raw
  end
  let next = $k + 5
  set k = "$&next"
end

* b: long receive, then the sequencer's exit from it
source burst_receive.sp
save $saved
tran 0.1n 404.64n 0 1n
write burst_receive.raw
.endc

.end
