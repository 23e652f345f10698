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

RESULTS_TABLE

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

The project needs the `signoff` command of this machine, which judges every row of the specification over corners and mismatch, and xschem, ngspice 45 (with its ivlng.so for d_cosim), Icarus Verilog and tclsh 8.6 with tcllib. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, with its reason.
