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

The figures below come from `signoff run signoff/channel.toml` as CI runs it (`bash .ci/run` in a fresh clone, on the design at the commit of this README). Every row of the channel runs with driver_switch extracted from its layout (the project's own extraction, with the p-well to deep n-well junctions added as capacitors) and the other six leaf cells from their schematics, with junction areas and estimated wire loads. signoff labels each status "on the schematic" because six of the seven cells are schematics. The tt column is the typical corner (the stress rows at vhv = 12.6 V), and the worst column is the worst of tt, ss_hot, ss_cold and ff_cold, and of 30 mismatch samples at each where the row asks for them. Rows from `conflict_stress` down are the project's own rows for the design review's cases. `make results` prints the table from the run's `spec/values.csv` and `spec/table.md`.

@TABLE@

The drawn output stack is signed off on its own by `signoff run signoff/driver_switch.toml`: zero DRC errors in KLayout and Magic, an LVS match, the extracted netlist simulated, and the planted layout fault caught by LVS. Its bench (driver) drives the extracted stack through the project's rails, interlock and level shifters into the transducer model, and gives @DRIVER@. The cell is 39057 um2 against the 15000 um2 stretch row, which gates nothing.

![driver_switch as drawn by layout/driver_switch.tcl](doc/plots/driver_switch.png)

The whole channel works at typical: four pulses above 95% of vhv at OUT, the switch to receive, and the amplified echo at VOUT against a 1 uA echo. The figure below is from `make` (bench channel at tt, with the extracted stack).

![OUT and VOUT over the whole-channel run at tt](doc/plots/channel_tt.png)

Rows still missed, and parts not built yet, stand in `signoff/pending` with their best figure. The stack's stress stays over 5.0 V: 5.18 V at tt on the schematic after four recorded attempts, and more on the extracted stack, whose cut-pair gate carries about 117 fF of wiring and well. The noise rows are met at every corner (worst at ss_hot). The crossings of the specification's ranges, run outside CI by `make crossings`, are in doc/crossings.rst, and the rows that miss there are listed in signoff/pending.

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
| benches/ | ngspice testbenches, their Tcl post scripts and the generated breakpoint sources |
| scripts/ | Tcl measurement procedures shared by the benches, and the crossings, noise-table and breakpoint generators |
| layout/ | driver_switch.tcl, the Magic script that draws the output stack, and plot.tcl for its picture |
| signoff/ | the signoff configurations (channel of kind models, driver_switch of kind analog), the locked limits and the pending list |
| tests/ | tests of the measurement code (cases in tests/cases/) and the planted faults (tests/faults/) |
| doc/ | design review, design failures, crossings and plots |

## Use

```
bash .ci/setup && make
bash .ci/run
```

The first command installs the Debian packages that the project uses (make, tclsh with tcllib, rsync, patch and gnuplot), checks the tools of the machine image, then netlists the schematics, draws and extracts the output stack, runs the whole channel at the typical corner (burst, switch to receive and a 1 uA echo) and writes `build/channel.png`. The second is the test command that CI runs: it builds everything from source, runs `signoff run` whole on each configuration in signoff/, prints signoff/pending and runs the tests of the measurement code (`make test`). `make noise-table CORNER=ss_hot` prints the noise contributions device by device. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.rst.

The project needs the `signoff` command of this machine, which judges every row of the specification over corners and mismatch, and xschem, ngspice 45 (with its ivlng.so for d_cosim), Icarus Verilog, Magic, Netgen, KLayout and tclsh 8.6 with tcllib. `make layout-plot` remakes the picture of the layout with netpbm, which CI does not need. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, with its reason.
