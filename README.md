# rail-echo

rail-echo is a single-channel ultrasonic transceiver front end on SKY130, designed at transistor level. A stacked 12 V pulser drives a capacitive micromachined transducer with 2.6 MHz bursts. In receive, the pulser's NMOS stack becomes the series switch that feeds a low-noise transimpedance preamplifier, so the channel needs no separate high-voltage blocking switch. The design follows the reconfigurable output driver of *A Reconfigurable Analog Front-end Integrated Circuit for Medical Ultrasound Imaging Systems* (Korean journal paper, Section III).

```
        VHV 11.4-12.6 V                                      VDD 1.62-1.98 V
          |                                                      |
   +------+------+  VQ VMID VHALF VHVL  +-----------------------+------------+
   | rails       |--------------------->| driver_switch                      |
   +-------------+                      |  MP1-MP3 g5v0d10v5, gate ladder    |--- OUT
tx_high -+                              |  MN1-MN3 g5v0d10v5, isolated wells |   (transducer)
tx_low  -+-> interlock -> level_shifter_high -> H1 --->|                     |
rx      -+             -> level_shifter_low  -> G1 --->|  foot switch MF     |
                       -> level_shifter_low  -> RXH -->|                     |
                                        +------------------------+----------+
                                                                 | FOOT
rx_reset, range_low --------------------------------> preamp (TIA) ---> VOUT (3 pF)
                                              bias (beta multiplier) --^
clk, rst_n, fire -> sequencer (SystemVerilog) -> tx_high tx_low rx rx_reset
```

## Results

Every figure below is from the schematic (leaf cells netlisted from xschem, with junction areas and estimated wire loads, no layout extracted), simulated by `signoff run signoff/channel.toml` as CI runs it, at commit de0a6ea. The tt column is the typical corner (the stress rows at vhv = 12.6 V), and the worst column is the worst of the four corners tt, ss_hot, ss_cold and ff_cold, and of 30 mismatch samples at each where the row asks for them. Rows from `conflict_stress` down are the project's own rows for the design review's cases. The table is printed by `make results` from the run's `spec/values.csv` and `spec/table.md`.

| row | limit | tt | worst | where | unit | status |
|---|---|---|---|---|---|---|
| amplitude | at least 95 | 97.57 | 96.38 | ss_hot | % of vhv | met on the schematic |
| rise | at most 40 | 23.34 | 27.84 | ss_hot | ns | met on the schematic |
| fall | at most 40 | 26.33 | 32.84 | ss_hot | ns | met on the schematic |
| stress | at most 5 | 4.987 | 5.067 | ss_cold vhv=12.6 | V | missed on the schematic |
| stress_mismatch | at most 5 | - | 5.091 | ss_cold vhv=12.6 sample 10 | V | missed on the schematic |
| input_low | at least -0.3 | -0.004495 | -0.005724 | ss_hot | V | met on the schematic |
| input_high | at most 2.1 | 0.8396 | 0.875 | ff_cold | V | met on the schematic |
| recovery | at most 50 | 2.867 | 2.867 | tt | mV | met on the schematic |
| noise | at most 900 | 876.7 | 973.1 | ss_hot | fA/rtHz | missed on the schematic |
| transimpedance | at least 97, at most 103 | 100.8 | 101.8 | ss_cold | dBohm | met on the schematic |
| bandwidth | at least 4 | 7.108 | 5.686 | ss_cold | MHz | met on the schematic |
| power | at most 1 | 0.8947 | 0.8947 | tt | mW | met on the schematic |
| pulses_typical | at least 4, at most 4 | 4 | 4 | tt |  | met on the schematic |
| echo_typical | at least 97, at most 103 | 100.7 | 100.7 | tt | dBohm | met on the schematic |
| pulses | at least 4, at most 4 | 4 | 4 | tt |  | met on the schematic |
| echo | at least 97, at most 103 | 100.7 | 101.8 | ss_cold | dBohm | met on the schematic |
| stability_high | at least 45 | 61.53 | 55.47 | ss_hot | deg | met on the schematic |
| stability_low | at least 45 | 65.08 | 58.43 | ss_hot | deg | met on the schematic |
| startup | at most 10 | 6.34 | 7.116 | ss_cold | us | met on the schematic |
| model | at most 0.5 | - |  |  | dB | not measured |
| logic_bench | at most 0 | - |  |  |  | not measured |
| logic_reset | at most 0 | - |  |  |  | not measured |
| flow_violations | at most 0 | - |  |  |  | not measured |
| flow_setup | at least 0 | - |  |  | ns | not measured |
| flow_hold | at least 0 | - |  |  | ns | not measured |
| noise_typical | at most 700 | 876.7 | 876.7 | tt | fA/rtHz | missed on the schematic (stretch) |
| bandwidth_low | at least 12 | 13.67 | 10.72 | ss_cold | MHz | missed on the schematic (stretch) |
| conflict_stress | at most 5 | 4.964 | 4.997 | ss_cold vhv=12.6 | V | met on the schematic |
| supply_stress | at most 5 | 5.673 | 5.863 | ss_hot vhv=12.6 | V | missed on the schematic |
| supply_input_low | at least -0.3 | -0.001444 | -0.001444 | tt | V | met on the schematic |
| supply_input_high | at most 2.1 | 0.3871 | 0.4273 | ff_cold | V | met on the schematic |
| transimpedance_true | at least 97, at most 103 | 100.7 | 102.8 | ss_cold | dBohm | met on the schematic |
| noise_true | at most 900 | 877.2 | 1000 | ss_hot | fA/rtHz | missed on the schematic |
| transimpedance_low | at least 85, at most 91 | 87.8 | 86.4 | ff_cold | dBohm | met on the schematic |
| offset | at most 1.2 | 0.9649 | 0.9649 | tt | mV | met on the schematic |
| operating_point | at most 5 | 1.812 | 1.812 | tt | mV | met on the schematic |

The whole channel works at typical: four pulses of 97.6% of vhv at OUT, the switch to receive, and the amplified echo at VOUT (100.7 dBohm against a 1 uA echo). The figure below is `make` (bench channel at tt, schematic).

![OUT and VOUT over the whole-channel run at tt](doc/plots/channel_tt.png)

Rows still missed, and parts not built yet, stand in `signoff/pending` with their best figure. The stress margin of the first cut is a few tens of millivolts, and it is missed at ss_cold (5.07 V) and over mismatch. The noise row is met at tt and missed at ss_hot (973 fA/rtHz), because the gate network of the receive switch couples its own noise into OUT. The supply-order stress (vhv first with VDD absent) is 5.86 V.


## Ports

| pin | direction | domain | function |
|---|---|---|---|
| OUT | inout | 0 to VHV | transducer terminal |
| VOUT | output | VDD | preamplifier output, rated for 3 pF |
| tx_high | input | 1.8 V logic | PMOS side on |
| tx_low | input | 1.8 V logic | NMOS side on (both asserted turn neither side on) |
| rx | input | 1.8 V logic | receive: foot switch off, NMOS stack as the receive switch |
| rx_reset | input | 1.8 V logic | closes the preamplifier reset switch |
| range_low | input | 1.8 V logic | 1 selects the 88 dBohm range |
| VDD, VHV, VSS | supply | | receiver supply, pulser supply, ground |

The sequencer (`rtl/sequencer.sv`) runs from a 41.6 MHz clock. A fire starts a 4-clock guard, then four cycles of 8 clocks high and 8 clocks low, a 16-clock guard and receive, with rx_reset asserted for the first 8 clocks of receive.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: driver_switch, rails, interlock, level_shifter_high, level_shifter_low, preamp, bias |
| spice/ | channel.spice, the level above the leaf cells |
| rtl/ | sequencer.sv |
| benches/ | ngspice testbenches and their Tcl post scripts |
| scripts/ | Tcl measurement procedures shared by the benches |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code (cases in tests/cases/) |
| doc/ | design review and design failures |

## Use

`make` netlists the schematics, runs the whole channel at the typical corner (burst, switch to receive and a 1 uA echo) and writes `build/channel.png`. `make test` is the test command that CI runs: it builds everything from source, runs `signoff run` whole on each configuration in signoff/, prints signoff/pending and runs the tests of the measurement code.

The project needs the `signoff` command of this machine, which judges every row of the specification over corners and mismatch, and xschem, ngspice 45 (with its ivlng.so for d_cosim), Icarus Verilog and tclsh 8.6 with tcllib. The plot of `make` uses gnuplot (Debian's gnuplot-nox), which CI does not need. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, with its reason.
