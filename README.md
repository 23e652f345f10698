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

Every figure below is from the schematic (leaf cells netlisted from xschem, with junction areas and estimated wire loads, no layout extracted), simulated by `signoff run signoff/channel.toml` as CI runs it, on the design at commit 1fc746c. The tt column is the typical corner (the stress rows at vhv = 12.6 V), and the worst column is the worst of the four corners tt, ss_hot, ss_cold and ff_cold, and of 30 mismatch samples at each where the row asks for them. Rows from `conflict_stress` down are the project's own rows for the design review's cases. The table is printed by `make results` from the run's `spec/values.csv` and `spec/table.md`.

| row | limit | tt | worst | where | unit | status |
|---|---|---|---|---|---|---|
| amplitude | at least 95 | 97.45 | 96.17 | ss_hot | % of vhv | met on the schematic |
| rise | at most 40 | 23.01 | 27.56 | ss_hot | ns | met on the schematic |
| fall | at most 40 | 26.63 | 33.38 | ss_hot | ns | met on the schematic |
| stress | at most 5 | 4.963 | 5.183 | ss_cold vhv=12.6 | V | missed on the schematic |
| stress_mismatch | at most 5 | - | 5.211 | ss_cold vhv=12.6 sample 19 | V | missed on the schematic |
| input_low | at least -0.3 | -0.004501 | -0.00573 | ss_hot | V | met on the schematic |
| input_high | at most 2.1 | 0.8361 | 0.8731 | ff_cold | V | met on the schematic |
| recovery | at most 50 | 3.15 | 3.15 | tt | mV | met on the schematic |
| noise | at most 900 | 851.4 | 940 | ss_hot | fA/rtHz | missed on the schematic |
| transimpedance | at least 97, at most 103 | 100.8 | 101.8 | ss_cold | dBohm | met on the schematic |
| bandwidth | at least 4 | 7.144 | 5.723 | ss_cold | MHz | met on the schematic |
| power | at most 1 | 0.8947 | 0.8947 | tt | mW | met on the schematic |
| pulses_typical | at least 4, at most 4 | 4 | 4 | tt |  | met on the schematic |
| echo_typical | at least 97, at most 103 | 100.8 | 100.8 | tt | dBohm | met on the schematic |
| pulses | at least 4, at most 4 | 4 | 4 | tt |  | met on the schematic |
| echo | at least 97, at most 103 | 100.8 | 101.8 | ss_cold | dBohm | met on the schematic |
| stability_high | at least 45 | 60.12 | 54.3 | ss_hot | deg | met on the schematic |
| stability_low | at least 45 | 63.91 | 57.85 | ss_hot | deg | met on the schematic |
| startup | at most 10 | 5.46 | 5.714 | ss_cold | us | met on the schematic |
| model | at most 0.5 | - |  |  | dB | not measured |
| logic_bench | at most 0 | - |  |  |  | not measured |
| logic_reset | at most 0 | - |  |  |  | not measured |
| flow_violations | at most 0 | - |  |  |  | not measured |
| flow_setup | at least 0 | - |  |  | ns | not measured |
| flow_hold | at least 0 | - |  |  | ns | not measured |
| noise_typical | at most 700 | 851.4 | 851.4 | tt | fA/rtHz | missed on the schematic (stretch) |
| bandwidth_low | at least 12 | 13.66 | 10.72 | ss_cold | MHz | missed on the schematic (stretch) |
| conflict_stress | at most 5 | 4.963 | 4.995 | ss_cold vhv=12.6 | V | met on the schematic |
| supply_stress | at most 5 | 5.668 | 5.853 | ss_hot vhv=12.6 | V | missed on the schematic |
| supply_input_low | at least -0.3 | -0.0006106 | -0.001028 | ss_hot | V | met on the schematic |
| supply_input_high | at most 2.1 | 0.5432 | 0.5824 | ff_cold | V | met on the schematic |
| transimpedance_true | at least 97, at most 103 | 100.8 | 102.7 | ss_cold | dBohm | met on the schematic |
| noise_true | at most 900 | 851.9 | 968.3 | ss_hot | fA/rtHz | missed on the schematic |
| transimpedance_low | at least 85, at most 91 | 87.81 | 86.4 | ff_cold | dBohm | met on the schematic |
| offset | at most 1.2 | 0.9646 | 0.9646 | tt | mV | met on the schematic |
| operating_point | at most 5 | 1.812 | 1.812 | tt | mV | met on the schematic |
| nonoverlap_least | at least 1 | 1.675 | 1.366 | ff_cold | ns | met on the schematic |
| nonoverlap_most | at most 5 | 4.055 | 6.667 | ss_hot | ns | missed on the schematic |

The whole channel works at typical: four pulses above 95% of vhv at OUT (the burst bench gives 97.45% for the smallest at tt), the switch to receive, and the amplified echo at VOUT (100.8 dBohm against a 1 uA echo). The figure below is from `make` (bench channel at tt, schematic).

![OUT and VOUT over the whole-channel run at tt](doc/plots/channel_tt.png)

Rows still missed, and parts not built yet, stand in `signoff/pending` with their best figure. The stress is met at tt and ss_hot with a few tens of millivolts to spare, and missed at ss_cold (5.18 V, MCN just after receive) and over mismatch. The noise is met at tt (851 fA/rtHz) and missed at ss_hot (940 fA/rtHz). The supply-order stress (vhv first with VDD absent) is 5.85 V, and the non-overlap of the interlock reaches 6.7 ns at ss_hot.

## Ports

| pin | direction | domain | function |
|---|---|---|---|
| OUT | inout | 0 to VHV | transducer terminal |
| VOUT | output | VDD | preamplifier output, rated for 3 pF |
| tx_high | input | 1.8 V logic | PMOS side on |
| tx_low | input | 1.8 V logic | NMOS side on (with both asserted the NMOS side stays on and the PMOS side off) |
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

```
bash .ci/setup && make
bash .ci/run
```

The first command installs the Debian packages that the project uses (make, tclsh with tcllib, rsync, patch and gnuplot), checks the tools of the machine image, then netlists the schematics, runs the whole channel at the typical corner (burst, switch to receive and a 1 uA echo) and writes `build/channel.png`. The second is the test command that CI runs: it builds everything from source, runs `signoff run` whole on each configuration in signoff/, prints signoff/pending and runs the tests of the measurement code (`make test`). `make crossings` runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.rst.

The project needs the `signoff` command of this machine, which judges every row of the specification over corners and mismatch, and xschem, ngspice 45 (with its ivlng.so for d_cosim), Icarus Verilog and tclsh 8.6 with tcllib. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, with its reason.
