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

The figures below come from `signoff run signoff/channel.toml` as CI runs it (`bash .ci/run` in a fresh clone with an empty HOME, 56 minutes on 8 cores, on the design at commit ff98b79). Every row of the channel runs with driver_switch extracted from its layout (the project's own extraction, with the p-well to deep n-well junctions added as capacitors) and the other six leaf cells from their schematics, with junction areas and estimated wire loads. signoff words each status "on the schematic" because six of the seven cells are schematics, so the view column says that the stack was extracted. The model rows compare the Verilog-A receive-path model with those transistors, the logic rows judge the sequencer's RTL in Icarus, and the flow rows the routed sequencer. The tt column is the typical corner (the stress rows at vhv = 12.6 V), and the worst column is the worst of tt, ss_hot, ss_cold and ff_cold, and of 30 mismatch samples at each where the row asks for them. Rows from `conflict_stress` down are the project's own rows for the design review's cases. `make results` prints the table from the run's `spec/values.csv` and `spec/table.md`.

| row | limit | tt | worst | where | unit | status | view |
|---|---|---|---|---|---|---|---|
| amplitude | at least 95 | 98.04 | 96.76 | ss_hot | % of vhv | met on the schematic | stack extracted |
| rise | at most 40 | 18.34 | 23.05 | ss_hot | ns | met on the schematic | stack extracted |
| fall | at most 40 | 27.55 | 34.54 | ss_hot | ns | met on the schematic | stack extracted |
| stress | at most 5 | 4.87 | 5.213 | ss_cold vhv=12.6 | V | missed on the schematic | stack extracted |
| stress_mismatch | at most 5 | - | 17.12 | ff_cold vhv=12.6 sample 17 | V | missed on the schematic | stack extracted |
| input_low | at least -0.3 | -0.003882 | -0.005196 | ss_hot | V | met on the schematic | stack extracted |
| input_high | at most 2.1 | 0.7381 | 0.8742 | ff_cold | V | met on the schematic | stack extracted |
| recovery | at most 50 | 8.897 | 9.207 | ss_hot | mV | met on the schematic | stack extracted |
| noise | at most 900 | 715.6 | 833.8 | ss_hot | fA/rtHz | met on the schematic | stack extracted |
| transimpedance | at least 97, at most 103 | 100.9 | 102.1 | ss_cold | dBohm | met on the schematic | stack extracted |
| bandwidth | at least 4 | 8.814 | 7.537 | ss_cold | MHz | met on the schematic | stack extracted |
| power | at most 1 | 0.9003 | 0.9003 | tt | mW | met on the schematic | stack extracted |
| pulses_typical | at least 4, at most 4 | 4 | 4 | tt |  | met on the schematic | stack extracted |
| echo_typical | at least 97, at most 103 | 100.9 | 100.9 | tt | dBohm | met on the schematic | stack extracted |
| pulses | at least 4, at most 4 | 4 | 4 | tt |  | met on the schematic | stack extracted |
| echo | at least 97, at most 103 | 100.9 | 102 | ss_cold | dBohm | met on the schematic | stack extracted |
| stability_high | at least 45 | 56.72 | 50.27 | ss_cold | deg | met on the schematic | stack extracted |
| stability_low | at least 45 | 67.05 | 62.31 | ss_hot | deg | met on the schematic | stack extracted |
| startup | at most 10 | 6.892 | 6.892 | tt | us | met on the schematic | stack extracted |
| model | at most 0.5 | 0.06153 | 0.09197 | ss_cold | dB | met on the schematic | model, stack extracted |
| logic_bench | at most 0 | 0 | 0 | tt |  | met | RTL |
| logic_reset | at most 0 | 0 | 0 | tt |  | met | RTL |
| flow_violations | at most 0 | 0 | 0 | tt |  | met | routed |
| flow_setup | at least 0 | 16.68 | 16.68 | tt | ns | met | routed |
| flow_hold | at least 0 | 0.1641 | 0.1641 | tt | ns | met | routed |
| noise_typical | at most 700 | 715.6 | 715.6 | tt | fA/rtHz | missed on the schematic (stretch) | stack extracted |
| bandwidth_low | at least 12 | 15.71 | 12.77 | ss_cold | MHz | met on the schematic (stretch) | stack extracted |
| conflict_stress | at most 5 | 4.787 | 5.075 | ss_cold vhv=12.6 | V | missed on the schematic | stack extracted |
| hold_stress | at most 5 | 4.615 | 4.813 | ss_cold vhv=12.6 | V | met on the schematic | stack extracted |
| held_stress | at most 5 | 4.87 | 4.872 | ff_cold vhv=12.6 | V | met in the CI run's hold bench, row added after it | stack extracted |
| conflict_input_low | at least -0.3 | 0.0001142 | 7.849e-05 | ss_cold | V | met on the schematic | stack extracted |
| conflict_input_high | at most 2.1 | 0.6024 | 1.17 | ff_cold | V | met on the schematic | stack extracted |
| supply_stress | at most 5 | 5.291 | 5.389 | ss_hot vhv=12.6 | V | missed on the schematic | stack extracted |
| supply_input_low | at least -0.3 | -0.001106 | -0.002892 | ss_cold | V | met on the schematic | stack extracted |
| supply_input_high | at most 2.1 | 0.1331 | 0.1631 | ss_cold | V | met on the schematic | stack extracted |
| dropout_stress | at most 5 | 4.949 | 4.976 | ss_cold vhv=12.6 | V | met on the schematic | stack extracted |
| dropout_input_low | at least -0.3 | -0.04297 | -0.04497 | ss_hot | V | met on the schematic | stack extracted |
| dropout_input_high | at most 2.1 | 0.05475 | 0.1738 | ss_hot | V | met on the schematic | stack extracted |
| transimpedance_true | at least 97, at most 103 | 100.9 | 102.6 | ss_cold | dBohm | met on the schematic | stack extracted |
| noise_true | at most 900 | 715.8 | 843.9 | ss_hot | fA/rtHz | met on the schematic | stack extracted |
| transimpedance_low | at least 85, at most 91 | 87.79 | 86.4 | ff_cold | dBohm | met on the schematic | stack extracted |
| offset | at most 1.2 | 0.6403 | 5.027 | ss_hot | mV | missed on the schematic | stack extracted |
| operating_point | at most 5 | 0.4433 | 0.883 | ss_hot | mV | met on the schematic | stack extracted |
| nonoverlap_least | at least 1 | 2.795 | 1.756 | ff_cold | ns | met on the schematic | stack extracted |
| nonoverlap_most | at most 5 | 3.707 | 5.342 | ss_hot | ns | missed on the schematic | stack extracted |
| capacitor_stress | at most 1 | 0.9568 | 0.9612 | ss_hot vhv=12.6 | of rating | met on the schematic | stack extracted |
| capacitor_stress_supply | at most 1 | 0.9544 | 0.9706 | ss_cold vhv=12.6 | of rating | met on the schematic | stack extracted |
| capacitor_stress_conflict | at most 1 | 0.9551 | 0.9609 | ss_hot vhv=12.6 | of rating | met on the schematic | stack extracted |
| capacitor_stress_dropout | at most 1 | 0.9613 | 0.967 | ss_hot vhv=12.6 | of rating | met on the schematic | stack extracted |
| capacitor_stress_hold | at most 1 | 0.9741 | 0.9744 | ff_cold vhv=12.6 | of rating | met on the schematic | stack extracted |
| capacitor_stress_channel | at most 1 | 0.9094 | 0.963 | ff_cold | of rating | met on the schematic | stack extracted |
| model_low_range | at most 0.5 | 0.01913 | 0.03394 | ss_cold | dB | met on the schematic | model, stack extracted |
| model_bandwidth | at least 4 | 8.938 | 7.629 | ss_cold | MHz | met on the schematic | model, stack extracted |

The stress_mismatch worst in this table, 17.12 V at ff_cold sample 17, is a simulator state and not a device stress: that sample's receive start landed on the false state of RF's body (Design failures, "Preamplifier input at 16 V in receive").

The drawn output stack is signed off on its own by `signoff run signoff/driver_switch.toml`: zero DRC errors in KLayout and Magic, an LVS match, the extracted netlist simulated, and the planted layout fault caught by LVS. Its bench (driver) drives the extracted stack through the project's rails, interlock and level shifters into the transducer model. The cell is 48349 um2 drawn, against the 15000 um2 stretch row, which gates nothing. These figures come from the same CI run.

![driver_switch as drawn by layout/driver_switch.tcl](doc/plots/driver_switch.png)

The whole channel works at typical: four pulses above 95% of vhv at OUT, the switch to receive, and the amplified echo at VOUT against a 1 uA echo. The figure below is the channel bench at tt of the same CI run (extracted stack), drawn by `benches/plot_channel.tcl`, which `make` also runs into `build/channel.png`.

![OUT and VOUT over the whole-channel run at tt](doc/plots/channel_tt.png)

Rows still missed stand in `signoff/pending` with their best figure. The off side of the stack is held in every state: followers with gates from bias chains hold XP1 and XP2 under the turn-on of MP2 and MP3, G3's bridge to VSS is a series pair whose middle node is held at half of G3, GCN follows G3 while the PMOS side drives, and every capacitor sits between nodes within its rating (capacitor_stress at most 0.97 of the rating over the six transient benches). The burst bench takes its stress from the main run after a 2 us VHV ramp and from short runs of the first cycle from the DC states of a long idle and a long receive and from each end of XP1's and XP2's range. In the CI run of commit 77d24cd, which has the change to receive at 105 C (extracted stack), the stress row is met at tt, ss_hot and ff_cold but not at ss_cold (5.49 V at the first edge after receive), and conflict_stress (5.13 V), dropout_stress (5.04 V at ss_cold, 5.0005 V at tt), supply_stress (5.39 V) and nonoverlap_most (5.32 ns) miss, each with its reason in the pending list and Design failures; offset is met there. Over 30 mismatch samples a corner MP2 holds 5.54 V at ss_cold, vhv 12.6 (stress_mismatch), at the same edge as the stress row, and one sample at ff_cold gave no value. The noise rows are met at every corner (833.8 fA/rtHz at ss_hot, 843.9 with RF at its true value in the table's run; 817.0 and 827.3 in the CI run of commit 77d24cd), and in that CI run the typical noise meets its 700 fA/rtHz stretch row (695.9 fA/rtHz, against 715.6 in the table's run), with MP3 at zero Vgs in receive. In receive MBX2 now turns MHP2 off and MRX2 takes XP2 to VQ, so MP3 passes no hold current into the input, and MSK1 sinks XP1 to VHVL. The rows noise_hot, transimpedance_hot and bandwidth_hot (105 C, vhv 12.6 V, at each corner's process and supply) are met in that CI run, and the rows that the change left unmet stand in signoff/pending with that run's figures; the table above is from the earlier CI run. The crossings of the specification's ranges, run outside CI by `make crossings`, are in doc/crossings.rst from before the held stack and were not rerun. The datasheet is doc/datasheet.rst.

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

The sequencer (`rtl/sequencer.sv`) runs from a 41.6 MHz clock. A fire starts a 4-clock guard, then four cycles of 8 clocks high and 8 clocks low, a 16-clock guard and receive, with rx_reset asserted for the first 8 clocks of receive. At each change between transmit and receive, in both directions, it keeps two clocks (48 ns) in which neither tx input nor rx is asserted. The datasheet (doc/datasheet.rst) gives the whole timing, the pins and the electrical characteristics.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: driver_switch, rails, interlock, level_shifter_high, level_shifter_low, preamp, bias |
| spice/ | channel.spice, the level above the leaf cells |
| rtl/ | sequencer.sv |
| model/ | receive_path.va, the Verilog-A receive-path model |
| flow/ | the stock OpenROAD flow's configuration and script for the sequencer |
| benches/ | ngspice testbenches, the sequencer's SystemVerilog testbench and reset test (benches/logic/), their Tcl post and command scripts, and the generated breakpoint sources |
| scripts/ | Tcl measurement procedures shared by the benches, and the crossings, noise-table and breakpoint generators |
| layout/ | driver_switch.tcl, the Magic script that draws the output stack, and plot.tcl for its picture |
| signoff/ | the signoff configurations (channel of kind models, driver_switch of kind analog), the locked limits and the pending list |
| tests/ | tests of the measurement code (cases in tests/cases/) and the planted faults (tests/faults/) |
| doc/ | datasheet, design review, design failures, crossings, model records and plots |

## Use

```
bash .ci/setup && make
bash .ci/run
```

The first command installs the Debian packages that the project uses (make, tclsh with tcllib, rsync, patch and gnuplot), checks the tools of the machine image, then netlists the schematics, draws and extracts the output stack, runs the whole channel at the typical corner (burst, switch to receive and a 1 uA echo) and writes `build/channel.png`. The second is the test command that CI runs: it builds everything from source, runs `signoff run` whole on each configuration in signoff/, prints signoff/pending and runs the tests of the measurement code (`make test`). `make noise-table CORNER=ss_hot` prints the noise contributions device by device. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.rst. `make model-records` writes the receive-path model's long records (doc/model_records.rst), and `make datasheet RUNS=build/signoff` remakes the datasheet's tables and curves from the run folders of a whole signoff run.

The project needs the `signoff` command of this machine, which judges every row of the specification over corners and mismatch, and xschem, ngspice 45 (with its ivlng.so for d_cosim), Icarus Verilog, Magic, Netgen, KLayout, OpenVAF (for the receive-path model), Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (for the sequencer's flow) and tclsh 8.6 with tcllib. `make layout-plot` remakes the picture of the layout with netpbm, which CI does not need. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, with its reason.
