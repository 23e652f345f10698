rail-echo ultrasonic transceiver channel
========================================

rail-echo is a single-channel ultrasonic transceiver front end on SKY130. A pulser of stacked g5v0d10v5 devices drives a capacitive micromachined transducer with four-cycle 12 V bursts at 2.6 MHz. In receive, the NMOS side of the pulser becomes the series switch from the transducer to an inverter-type transimpedance preamplifier, so the channel needs no high-voltage blocking switch of its own. A SystemVerilog sequencer sets the burst, guard and receive timing from a 41.6 MHz clock.

Every figure in this datasheet comes from a named run of the project's own benches under the ``signoff`` command. Unless a table says otherwise, a figure was simulated on the whole channel in ngspice with the output stack (driver_switch) extracted from its layout and the other six leaf cells from their schematics, with junction areas and estimated wire loads. Model figures come from the Verilog-A receive-path model, fitted at the same corner.

Block diagram
-------------

::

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
  clk, rst_n, fire -> sequencer -> tx_high tx_low rx rx_reset

Pins
----

=========  =========  ===========  ==========================================================
Pin        Direction  Domain       Function
=========  =========  ===========  ==========================================================
OUT        inout      0 to VHV     transducer terminal
VOUT       output     VDD          preamplifier output, rated for 3 pF
tx_high    input      1.8 V logic  PMOS side of the pulser on
tx_low     input      1.8 V logic  NMOS side on; with both tx inputs asserted the NMOS side stays on
rx         input      1.8 V logic  receive: foot switch off, NMOS stack as the receive switch
rx_reset   input      1.8 V logic  closes the preamplifier's reset switch across RF
range_low  input      1.8 V logic  1 selects the 88 dBohm range, 0 the 100 dBohm range
VDD        supply                  receiver and logic supply
VHV        supply                  pulser supply
VSS        supply                  ground
=========  =========  ===========  ==========================================================

The sequencer's pins are clk (41.6 MHz), rst_n (asserted low), fire (a rising edge starts a burst) and the four channel inputs above as outputs.

Operating conditions
--------------------

=====================================  ==========  ==========  ======
Parameter                              Min         Max         Unit
=====================================  ==========  ==========  ======
VDD                                    1.62        1.98        V
VHV                                    11.4        12.6        V
Junction temperature                   -40         105         C
VOUT load                                          3           pF
Sequencer clock                        41.6                    MHz
VHV ramp from 0 to its value           2                       us
=====================================  ==========  ==========  ======

The transducer is a capacitive micromachined element, modelled in every bench as 6 kohm, 0.75 mH and 5 pF in series with 10 pF in parallel. The supplies may come up in either order. The supply bench ramps VHV over 2 us with VDD absent and with VDD present, and that is the fastest ramp that it proves. The burst, conflict and dropout benches start from the same 2 us ramp. A 200 ns ramp put 7.4 V on MP2 before the taps had settled, so a faster ramp is not allowed. While VDD is absent every high-voltage latch rests in its safe state, OUT floats near VSS with both stacks off, and a detector on VMID holds G1 and RXH at VSS and clamps FOOT.

Operation
---------

Transmit. tx_high turns the PMOS side on and tx_low the NMOS side. The pulse amplitude is the swing at OUT from just before each rising edge to just before the next falling edge, where the transducer's series current is near zero. Mid-half the level sags with that current through the side that is on, so the settled top less base is smaller, and under 95% of vhv at ss_hot. The interlock in the 1.8 V domain enables each side only after the other side's level-shifter output shows its off level, which gives a non-overlap of a few nanoseconds at OUT, and it keeps tx_high blocked while rx is asserted. The gate of each inner device is held by a bridged MOS-resistor ladder from OUT to VHALF, so every g5v0d10v5 device shares the 12 V swing. Each NMOS sits in its own isolated p-well over deep n-well, tied to its source.

Rest levels. The inner nodes of the off side are held in every state, so the first edge of a burst sees the same stress after power-up, a long idle or a long receive. XP1 and XP2 are held from below by followers from VHV whose gates come from bias chains on VTOP, one threshold over VHVL and one pfet drop over G3, and from above by the turn-on of MP2 and MP3. MSK1 draws four times the XP1 chain's current from XP1 into VHVL, so XP1 settles at VHVL within about a microsecond of a burst. In receive MBX2 takes MHP2's gate to VQ, so that follower is off, and MRX2 takes XP2 to VQ, which is G3 in receive: MP3 rests at zero Vgs, and no hold current and no noise of the hold chain reaches the input. G3's bridge to VSS is a series pair of capacitors whose middle node is held at half of G3, and GCN follows G3 through MGH while the PMOS side drives, so tx_high held by a stopped controller leaves MCN within its rating. Every capacitor sits between nodes that stay within its rating.

Receive. rx opens the foot switch, lifts G1 to VMID, cuts the ladder from OUT and holds the outer gates from VQ, so the NMOS stack becomes a switch of a few tens of ohms from OUT to FOOT, the preamplifier's input. rx_reset closes the preamplifier loop to unity gain for the first 8 clocks of receive, which brings OUT and the transducer to the preamplifier's input level. The foot switch opens only once H1 has been off for about 450 ns, so that the transducer's series branch has rung down, and the interlock keeps the reset switch closed from rx until 70 to 220 ns after the foot opens, whichever ends later. In the normal sequence the guard has already run that time out. range_low switches a second resistor and capacitor across RF for the 88 dBohm range.

Sequencer timing
----------------

The sequencer (rtl/sequencer.sv) runs from a 41.6 MHz clock (24.04 ns) and registers every output. At each change between transmit and receive it keeps two clocks (48.1 ns) in which neither tx input nor rx is asserted.

=====================================  ================  =======  ======  ==  ========
Phase                                  Clocks            tx_high  tx_low  rx  rx_reset
=====================================  ================  =======  ======  ==  ========
Idle, after reset                      until fire        0        1       0   0
Gap before transmit (from receive)     2 (48.1 ns)       0        0       0   0
Guard before transmit                  4 (96.2 ns)       0        1       0   0
Pulse high, four times                 8 (192.3 ns)      1        0       0   0
Pulse low, four times                  8 (192.3 ns)      0        1       0   0
Guard after the fourth cycle           16 (384.6 ns)     0        1       0   0
Gap before receive                     2 (48.1 ns)       0        0       0   0
Receive, preamplifier reset            8 (192.3 ns)      0        0       1   1
Receive                                until fire        0        0       1   0
=====================================  ================  =======  ======  ==  ========

fire passes a two-stage synchroniser, and the sequencer acts on the third clock edge after it rises. The first tx_high follows fire by 6 to 7 clocks from idle and by 8 to 9 clocks from receive. A burst from idle lasts 86 clocks to the first clock of receive, and one from receive 88. A fire is ignored from the moment it is taken until the first clock of receive, and a fire held high starts one burst only. A fire edge counts only once fire has been seen low after reset.

rst_n is asserted low and must be held for at least three clock edges at power-up, and tx_low is set on the third. Reset clears tx_high at once and sets tx_low at once, so a reset in a high half hands OUT to the NMOS side through the interlock. When rx was asserted within the last three clock edges, rx falls on the first clock edge in reset and tx_low follows two clocks later, so a reset in receive keeps the two quiet clocks too. Reset is released on the second clock edge after rst_n rises.

Electrical characteristics
--------------------------

The tables below are generated from the run folders of one whole run of ``signoff run signoff/channel.toml`` and ``signoff run signoff/driver_switch.toml`` (``make datasheet``), here the CI run of commit ff98b79, before the change that took MHP2 off in receive; the rows that the change leaves unmet are under Limitations with their figures. Min and Max are the least and greatest value over the four corners of the configuration (tt, ss_hot, ss_cold and ff_cold, each named beside its value), and over 30 mismatch samples at each corner where the row says so. Typ is the value at tt (27 C, 1.8 V, VHV 12 V). A figure that is judged once (receiver power, and the sequencer's bench and flow) has Typ alone. Rows about device stress run at VHV 12.6 V at every corner. Run names the configuration and the row or the bench and figure that made the value.

========  =======  ====  =====  =================
Corner    Process  VDD   Temp   VHV, res and cap
========  =======  ====  =====  =================
tt        tt       1.8   27     12.0, typical
ss_hot    ss       1.62  105    11.4, low
ss_cold   ss       1.62  -40    11.4, high
ff_cold   ff       1.98  -40    12.6, low
========  =======  ====  =====  =================

.. include:: datasheet_figures.rst

In the Transmit table the Max of the stack device stress over 30 mismatch samples, 17.12 V at ff_cold, vhv 12.6, sample 17, is a simulator state and not a device stress: that sample's receive start landed on the false state of RF's body (Design failures, "Preamplifier input at 16 V in receive").

The noise contributions are those of the noise bench at ss_hot, input-referred at 2.6 MHz, for every source above 20 fA/rtHz. The kit gives a fully on nfet_g5v0d10v5 negative thermal noise, so the stack devices MN1 to MN4 appear with negative terms. The noise bench takes these out and adds the switch's channel noise as 4kT times its on-resistance from the operating point (switch_noise above), and the RF source stands in for the res_xhigh_po body, which makes no noise in ``.noise``. The bench's total (the noise row) is the figure that the specification holds.

Receive-path model
------------------

model/receive_path.va is a continuous-time Verilog-A model of the receive path, compiled by OpenVAF, with the range as a parameter (range_low). It contains the receive switch (its on-resistance with the stack's capacitance at OUT and at FOOT), the feedback network of the selected range (RF and Cf), and the inverter amplifier as the transconductances of its NMOS and PMOS inputs with their output conductances. The PMOS input acts only above the corner set by its source capacitor, as MZCAP holds the source of MP at high frequency. The amplifier's input capacitance is split between ground and the PMOS source, and the output carries its capacitance and a smooth limit at the swing that a slow current ramp shows. Noise sources are 4kT/RF, 4kT/Ron and the amplifier's input-referred voltage noise.

The model bench (``model`` in signoff/channel.toml) takes every parameter from transistor-level runs of the same corner: the receive operating point from a settled transient, the resistances at 1 kHz and the capacitances at 1 MHz from zero-volt probes in a copy of the preamplifier, the amplifier as a two-port from two ac runs, its noise from ``.noise`` on the input devices, and the swing from a current ramp. It then runs the model against the same transducer and load and prints the model's error on transimpedance at 2.6 MHz on both ranges. The parameters at each corner are in the table above (Receive-path model parameters). The model's noise counts RF, the switch and the amplifier's input devices only, so it reads lower than the noise bench, which also counts the bias path and the rails.

Longer records from the model (transimpedance and noise from 0.1 to 20 MHz on both ranges, and the echo linearity up to the swing limit) are made by ``make model-records`` and kept in the project's receive-path model records. The kit's res_xhigh_po body changes its value with the voltage across it, so the transistors gain transimpedance before they clip where the model's RF is linear.

Typical curves
--------------

Transimpedance against frequency on both ranges at the four corners (ac bench, high range with RF at its true value), from the CI run of the tables above. The dip near 2.6 MHz is the transducer's series branch at resonance, which takes part of the echo current. The bandwidth is the highest frequency at which the high range (with RF at its model value, as the bandwidth rows take it) is within 3 dB of its 1 kHz value, so the dip is not counted. At ff, 105 C and 1.62 V the dip reaches the -3 dB level, and the first -3 dB crossing falls under 4 MHz there (2.61 MHz with res and cap low, where the highest is 4.73 MHz: ac bench on commit 71a3859 with the stack extracted, the first crossing read by a measure added to a copy of its deck). At ss_cold the high range peaks 1.2 dB above its low-frequency value near 4.5 MHz, where its phase margin is 50 degrees:

.. image:: plots/transimpedance.png

Input-referred noise against frequency on the high range with RF at its true value (noise bench, one ``.noise`` point at each frequency), and the model's spectra on both ranges at tt (model bench of the same run). The model counts RF, the switch and the amplifier's input devices only, so below 2 MHz it reads under the transistors, where the bias path and the rails add their share:

.. image:: plots/noise.png

The burst at OUT and the switch to receive with the echo at VOUT, whole channel with its sequencer at tt (channel bench, 1 uA echo at 8 us):

.. image:: plots/burst.png

.. image:: plots/receive.png

The output stack as drawn by layout/driver_switch.tcl:

.. image:: plots/driver_switch.png

Limitations
-----------

The rows that this design does not meet stand in the project's pending list, each with its best figure from the runs that the list names (the CI run of commit 77d24cd, which has the change that took MHP2 off in receive, with the stack extracted):

* The device stress during a burst at VHV 12.6 V is above the 5.0 V limit at ss_cold (5.49 V) and within it at tt, ss_hot and ff_cold. MP2 sets it at the first rising edge after receive, where B2 has not yet climbed back from VQ.
* With conflicting inputs MP2 holds 5.13 V at ss_cold (conflict_stress), in a receive that rx starts during a high half.
* With VDD lost in a burst MP2 holds 5.04 V at ss_cold, and the interlock's XMDN2 5.0005 V at tt (dropout_stress).
* At the end of a 2 us VHV ramp MP2 holds 5.39 V at ss_hot (supply_stress).
* Over 30 mismatch samples MP2 holds 5.54 V at ss_cold (stress_mismatch), at the same edge as the stress row. One sample at ff_cold gave no value: its start from the low end of XP2's range found no operating point.
* The longest non-overlap at OUT is 5.32 ns at ss_hot and 5.10 ns at ss_cold (nonoverlap_most).
* The blind time after the switch to receive is 1.1 to 1.5 us.

In receive at 105 C and vhv 12.6 V the receiver meets its noise, transimpedance and bandwidth rows at each corner's process and supply (rows noise_hot, transimpedance_hot and bandwidth_hot of the same run). At ff and 105 C, crossings of the operating ranges, the high-range bandwidth is 3.95 MHz at 1.62 V with res and cap typical, 3.73 MHz at 1.8 V with res and cap high, and lower still at 1.62 V with res and cap high (2.13 MHz), from the ac bench at those crossings on commit 71a3859 with the stack extracted. The receiver power at ss and 105 C with low resistors is 1.31 mW, from the crossings run on a variant with MSB2 at L 5 um and not on this stack. The project's crossings table dates from before the held stack.
