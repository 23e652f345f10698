driver: the output stack alone, one four-cycle burst into the transducer at the sequencer timing

.include build/xschem/rails.spice
.include build/xschem/interlock.spice
.include build/xschem/level_shifter_high.spice
.include build/xschem/level_shifter_low.spice
.include benches/parts.spice

VDD vdd 0 pwl(0 0 200n {vdd})
VHV vhv 0 pwl(0 0 200n {vhv})

* rails, interlock and shifters from their schematics drive the gates of the stack
xrails vhv vq vmid vhalf vhvl 0 vtop rails
xilk tx_high tx_low rx g1 enh enl rxl mfg rxh h1 vhv vmid foot 0 reset vdd 0 interlock
xlsh enh h1 vhvl vdd vhv 0 level_shifter_high
xlsg enl g1 g1b vdd vmid 0 level_shifter_low
xlsr rxl rxh rxhb vdd vmid 0 level_shifter_low
xdut out foot h1 g1 rxh mfg vq vmid vhalf vhvl vhv 0 vtop driver_switch
xload out 0 transducer

* sequencer outputs, clock 24.04 ns, burst at 1500n
Vtx_high in_tx_high 0 pwl(0n 0 1500n 0 1500.3n {vdd} 1692.32n {vdd} 1692.62n 0 1884.64n 0
+ 1884.94n {vdd} 2076.96n {vdd} 2077.26n 0 2269.28n 0 2269.58n {vdd} 2461.6n {vdd}
+ 2461.9n 0 2653.92n 0 2654.22n {vdd} 2846.24n {vdd} 2846.54n 0)
Vtx_low in_tx_low 0 pwl(0n {vdd} 1500n {vdd} 1500.3n 0 1692.32n 0 1692.62n {vdd} 1884.64n {vdd}
+ 1884.94n 0 2076.96n 0 2077.26n {vdd} 2269.28n {vdd} 2269.58n 0 2461.6n 0
+ 2461.9n {vdd} 2653.92n {vdd} 2654.22n 0 2846.24n 0 2846.54n {vdd})
Vrx in_rx 0 0

* real edges through a source resistance and a buffer
Rs_tx_high in_tx_high drive_tx_high 100
xbuf_tx_high drive_tx_high tx_high vdd 0 logic_buffer
Rs_tx_low in_tx_low drive_tx_low 100
xbuf_tx_low drive_tx_low tx_low vdd 0 logic_buffer
Rs_rx in_rx drive_rx 100
xbuf_rx drive_rx rx vdd 0 logic_buffer

.control
set num_threads=1
save v(out) v(vhv) v(foot) v(h1) v(g1)
tran 0.1n 3000n 0 2n

* swing of each cycle, from just before its rising edge to just before its falling edge
meas tran low0 find v(out) at=1500n
meas tran high0 find v(out) at=1692.32n
meas tran low1 find v(out) at=1884.64n
meas tran high1 find v(out) at=2076.96n
meas tran low2 find v(out) at=2269.28n
meas tran high2 find v(out) at=2461.6n
meas tran low3 find v(out) at=2653.92n
meas tran high3 find v(out) at=2846.24n
meas tran supply find v(vhv) at=2846.24n
let amplitude = high0 - low0
if high1 - low1 < amplitude
  let amplitude = high1 - low1
end
if high2 - low2 < amplitude
  let amplitude = high2 - low2
end
if high3 - low3 < amplitude
  let amplitude = high3 - low3
end
let amplitude_pct = 100 * amplitude / supply
echo "amplitude_pct = $&amplitude_pct"
.endc

.end
