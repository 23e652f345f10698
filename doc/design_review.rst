Design review
=============

The architecture was reviewed before design work began, by reviewers who saw only the specification and the plan. Each finding below is a concrete failing case, worked by hand from the PDK's model cards. The plan was then corrected, and every finding is held by a row of the signoff configuration (``signoff/channel.toml`` and its locked limits). A second reading of the corrected plan found five more cases (S1 to S5), entered the same way. The first whole circuit was then read as a design review (C1 to C12), and its departures from the plan were reviewed on their own (D1 to D4).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At the start of each edge the outer device of the switching side holds about 0.3 vhv plus its own Vgs at the edge current, 6 to 7.3 V at 12.6 V and 16 to 30 mA.
     - high
     - MN1 and MP1 are driven to a limited edge current of about 5 mA a side. The outer gate tap sits at about 0.74 and 0.26 vhv, and the edge state is budgeted at 4.7 V.
     - rows ``stress`` and ``stress_mismatch`` (burst bench, largest value over every edge)
   * - R2
     - A one-clock dead time lets OUT float for 24 ns while the series branch carries 0.5 mA, so the amplitude drops to 86 to 88% of vhv.
     - high
     - The sequencer drives tx_high and tx_low for 8 clocks each with no dead clock. The interlock makes 1 to 5 ns of non-overlap at OUT.
     - row ``amplitude``
   * - R3
     - With the non-overlap only in the sequencer, both tx inputs asserted or a reset in mid-pulse turn both stacks on, and MN3 holds about 6 V.
     - high
     - The interlock enables each side only after the other side's shifter output shows its off level, and blocks tx_high while rx is asserted.
     - project rows ``conflict_stress``, ``nonoverlap_least`` and ``nonoverlap_most`` (conflict bench)
   * - R4
     - With vhv present and VDD absent the high-voltage latches settle by mismatch, giving 8.2 V of Vgs on MP3 or 3.5 V at FOOT.
     - high
     - Each high-voltage latch rests in its safe state through weak always-on devices that the thin-oxide inputs overpower.
     - project rows ``supply_stress``, ``supply_input_low`` and ``supply_input_high`` (supply bench, both orders)
   * - R5
     - Any tap of a ladder from OUT to VHALF sums to vhv over the two output states, the static budget left out the bleed Vgs of an off device, and the PMOS bleed reached OUT in receive (about 110 mV at VOUT).
     - high
     - Taps that sum to vhv, the bleed Vgs inside the 4.6 V static budget, outer gates held from VQ in receive, and the PMOS bleed returned to a rail tap.
     - row ``stress`` at ss_cold, project row ``offset`` (receive DC offset at VOUT)
   * - R6
     - The res_xhigh_po temperature coefficient moves RF by -17% at 105 C and +18% at -40 C, and ngspice drops it, so the simulated transimpedance reads high at ss_hot.
     - high
     - RF is centred on its true value (about 120 kohm with 0.18 pF).
     - rows ``transimpedance`` and ``echo``, project rows ``transimpedance_true`` and ``noise_true``
   * - R7
     - One feedback capacitor for both ranges leaves the low range at 44.7 degrees of phase margin at ss_hot.
     - high
     - The low range switches its own capacitor with its resistor.
     - rows ``stability_low`` and ``bandwidth_low``
   * - R8
     - After the burst and a 4-clock guard the series branch still carries 0.5 mA, which pulls FOOT to about -0.6 V in reset.
     - medium
     - The guard after the burst is 16 clocks, and the input window runs through the first 500 ns of receive.
     - rows ``input_low``, ``input_high`` and ``recovery``
   * - R9
     - With the current set by a PMOS source, the PMOS half of the inverter gives no gm at 2.6 MHz, and the noise margin falls to about 11%.
     - medium
     - gm is budgeted from the NMOS alone, with the source's noise as its own term, at about 350 uA.
     - rows ``noise`` and ``power``
   * - R10
     - VOUT can swing only about 0.2 V below Vm at ss_hot, so an echo above about 3 uA compresses on the high range.
     - medium
     - The whole-channel echo is 1 uA peak on the high range.
     - row ``echo``
   * - R11
     - H1's low level was given twice with different values.
     - low
     - H1's low level is set by the edge-limited output stage.
     - rows ``rise`` and ``amplitude``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Every burst but the first follows receive, where the open ladder end has settled near VQ. Releasing the VQ hold on fire lets capacitive division pull G3 down about 1.6 V, and a megohm ladder does not recover within the 4-clock guard, so MN3 sees about 5.7 V on the next OUT high.
     - high
     - The VQ hold of G3 stays on whenever G1 is on, so it holds through the guard until the first tx_high.
     - rows ``stress`` and ``stress_mismatch``: the burst bench runs a burst, receive and a second burst, and takes stress and the input limits over both
   * - S2
     - The 0 to VMID control RXH cannot operate a single cut device between OUT and the ladder: an NMOS stops conducting with OUT above 3.7 V, a PMOS sees 12.6 V of Vgs, and the VQ hold sees 6 V in transmit.
     - high
     - A complementary cut pair whose gates track G3 in transmit, the NMOS gate pulled to VSS in receive through a 16 V device, and a 16 V device for the VQ hold.
     - rows ``stress`` and ``stress_mismatch`` (the cut pair and the hold are in the stress set), and ``offset``
   * - S3
     - G2 and H2 cannot come from the OUT to VHALF ladder within 5 V, because G2 must stay under 5.0 V with OUT low and under about 5.9 V with OUT high.
     - high
     - G2 and H2 sit on VMID and VHVL. Dividers from OUT with a slope of about 0.1 were built and raised the stress to 5.40 V (Design failures, "Slope on G2 and H2 raised the stress"), so they were not kept, and the stress rows stay pending.
     - rows ``stress`` and ``stress_mismatch``, pending
   * - S4
     - A low range that never switches in passes every binding row, because the transimpedance, echo and noise rows use the high range alone and the low-range bandwidth row is a stretch row.
     - medium
     - A project row holds the low-range transimpedance between 85 and 91 dBohm at every corner. The model's low-range error row comes with the model.
     - project row ``transimpedance_low``, and the model's low-range row on the pending list
   * - S5
     - With VHV present and VDD absent, the ladder at its transmit setting connects OUT to VHALF, and the charge on OUT is dumped into FOOT when VDD comes up and turns the NMOS stack on.
     - medium
     - G1 is held at VSS until VDD passes about 1.1 V, so the foot switch is fully on first, and a detector on VMID holds G1 and RXH at VSS and clamps FOOT while VDD is absent. The supply rows are met at the four signoff corners. At ff, 105 C and 1.62 V the supply bench misses them (doc/crossings.rst), which is listed as pending.
     - project rows ``supply_input_low``, ``supply_input_high`` and ``supply_stress`` (supply bench, both orders)

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The first rising edge of the burst after receive gave MCN 5.18 V of Vgs at ss_cold, because GCN recharged from G3 through an L = 4 um element and still lagged.
     - high
     - The G3-to-GCN element is replaced by MNQ (gate G1) in series with MPQ (gate RXH), which bring GCN to VQ whenever G1 is on outside receive, so GCN is at its transmit level before the first edge.
     - rows ``stress`` and ``stress_mismatch`` (the burst bench's second burst)
   * - C2
     - Every stack device sat within 0.15 V of 5.0 V at tt and vhv = 12.6 V, and 56 of 120 mismatch samples missed.
     - high
     - Four attempts moved the rails, the bridges, CXP and CXN and the tap levels (Design failures, "Tap balance moves the stress around"), and a fifth enlarged CGC so that GCN follows G3 ("Cut-pair gate short of G3"). The limit is now MP2 at the start of a rising edge, against the rest level of XP2: 5.19 V at tt and 5.26 V at ss_hot on the extracted stack. The nominal corners are not at 4.75 V, and the rows stay pending with their best figures.
     - rows ``stress`` and ``stress_mismatch``, pending
   * - C3
     - Noise at ss_hot was 940 fA/rtHz (968 with RF at its true value), with the bias path and the G3 hold among the larger terms.
     - high
     - The preamplifier's current-source drain is decoupled by a 400 pF lvt MOS capacitor, so the source and its gate path go to ground and the PMOS half adds its gm. The cascode gate is filtered, the input pair is wider and Cf is smaller. ``make noise-table CORNER=ss_hot`` prints the contributions device by device.
     - rows ``noise``, ``noise_true`` and ``noise_typical`` (stretch), ``make noise-table``
   * - C4
     - transimpedance_true reached 102.7 dBohm at ss_cold, 0.3 dB inside the row, and RF fell to 82 kohm at 105 C.
     - medium
     - RF is a res_xhigh_po body (about 48 kohm) in series with a res_high_po (about 74 kohm), whose positive coefficient (tc1 of 0.514e-3 in the PDK's model) offsets part of the xhigh body's negative one. The ac and noise benches scale only the xhigh body to its true value.
     - project rows ``transimpedance_true`` and ``noise_true``
   * - C5
     - The supply-order stress was 5.85 V, because the taps followed the capacitive division of the rails' decoupling during the vhv ramp.
     - high
     - Each tap is decoupled to both VHV and VSS in its ladder ratio with MIM capacitors, the bridges are sized to each element's drop, and part of CBOT (CBH) returns to VHV. The 2 us ramp is kept.
     - project row ``supply_stress``
   * - C6
     - The rails drew about 200 uA from vhv in every mode.
     - medium
     - The power bench prints the vhv idle power (``power.vhv_idle_mw``). The ladder was measured at 37 uA at tt, not 200 uA, and now runs at about 80 uA, because the taps drifted 0.3 V under the high-side shifter at the lower current.
     - printed figure ``power.vhv_idle_mw``
   * - C7
     - VOUT sat at the low rail for about 0.8 us after rx_reset ended.
     - medium
     - The channel bench prints the blind time (``channel.blind_us``) at every corner, 1.1 to 1.5 us. It was not shortened. Since the sequencer's two quiet clocks switch G1 off before receive, the interlock releases receive 76 to 227 ns after rx, once G1 has held OUT low again, and a faster release raised the conflict input to 2.28 V at ss_cold. A longer rx_reset would change the sequencer's timing.
     - printed figure ``channel.blind_us``
   * - C8
     - The interlock's non-overlap reached 6.7 ns at ss_hot, and a sensed H1 had upset the low-range operating point.
     - medium
     - H1 is sensed through a pfet_g5v0d16v0 and a mirror with a stronger pull-up (MSHP at L = 1 um). The small-signal benches take each range's operating point from its own settled transient, and the 16 V devices' drain diodes carry a small area so the operating point no longer starts from nan.
     - project rows ``nonoverlap_least``, ``nonoverlap_most`` and ``operating_point``
   * - C9
     - The p-well to deep n-well junctions of the stack were left out.
     - low
     - The stack is drawn. Magic extracts the p-well to deep n-well, deep n-well to substrate and n-well to substrate junctions as area capacitance (0.12 fF/um2). The own extraction adds the rest of each p-well to deep n-well junction, area and sidewall at its largest reverse bias, as a capacitor.
     - ``signoff/driver_switch.toml`` (pex), every row of the channel on the extracted stack
   * - C10
     - IBH and IBL of the bias cell ended in diode loads, 20 uA that nothing used.
     - low
     - The legs and their loads are removed.
     - row ``power``
   * - C11
     - Two extraction logs were committed, the burst bench carried a 500-line breakpoint source, and the leaf schematics were grids of devices with net labels.
     - low
     - The logs are removed, and ``scripts/pace.tcl`` writes the breakpoint sources (``make pace``). The driver_switch schematic is drawn with wires, the stacks in one column between VHV and VSS, the gate ladder and cut pair to the left and the XP holds to the right, and it netlists to the same circuit as before (netgen matches the two uniquely).
     - review
   * - C12
     - ``make`` stopped on a fresh machine at its plot, because nothing installed gnuplot.
     - medium
     - ``bash .ci/setup && make`` installs what the main job uses and runs it. CI calls the same set-up. A run with an empty HOME keeps its own under build/.
     - ``make`` in a fresh clone with an empty HOME

Review of the as-built architecture
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - In receive and idle XP1 and XP2 had no DC hold, and the receive operating point gave MP1 6.75 V of Vds at ss_hot.
     - high
     - MHP1 and MHP2, nfet_g5v0d16v0 followers from VHV with gates on VHVL and G3, hold XP1 and XP2 whenever the PMOS side is off. At -40 C they pass only femtoamperes, and the hold bench gives at most 4.79 V (ss_cold).
     - project row ``hold_stress`` (hold bench, operating point in idle and in receive at every corner)
   * - D2
     - rx rising during tx_high opened the foot switch while both sides conducted, and FOOT rose to about 3.8 V.
     - medium
     - rx is interlocked as tx_low is: RXL only after H1 is sensed off and G1 has held OUT low for about 100 ns, and the foot switch opens only once G1 and RXH are up. The foot switch also waits until H1 has been off for about 450 ns (an RC timer), and the preamplifier's reset is held from rx until after the foot opens, so with no guard before this receive the input stays between -0.002 and 1.09 V in single conflict runs at the four corners.
     - project rows ``conflict_stress``, ``conflict_input_low`` and ``conflict_input_high`` (conflict bench)
   * - D3
     - VDD lost in mid-burst left G1 at VMID with the foot switch open, or OUT floating.
     - medium
     - A detector powered from VMID holds G1 and RXH at VSS and clamps FOOT whenever VDD is absent.
     - project rows ``dropout_stress``, ``dropout_input_low`` and ``dropout_input_high`` (dropout bench, VDD stepped to 0 in 20 ns in a low half and late in a high half)
   * - D4
     - In receive the G3-to-GCN element carried about 17 uA from VQ into GCN.
     - low
     - The element is gone. MPQ (gate RXH) opens the GCN hold in receive, and the power bench prints the VQ tap current in receive (``power.vq_receive_ua``).
     - printed figure ``power.vq_receive_ua``, project rows ``offset`` and ``noise``

Departures from the plan
------------------------

The circuit departs from the plan where simulation showed the plan's form to fail or not to run. The departures below were reviewed as D1 to D4.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - plan
     - circuit
     - reason
   * - Both tx inputs asserted turn neither side on.
     - Both asserted keep the NMOS side on.
     - With neither side on, OUT floated and rang to 107% of vhv and -0.57 V, and a stack device saw 5.69 V.
   * - G2 and H2 follow OUT with a small slope.
     - G2 sits on VMID and H2 on VHVL.
     - A slope of 0.1 moved the stress onto MN1 and MP1 (5.40 V), see the second review's S3.
   * - The rail ladder draws 10 to 20 uA from vhv, with a VMID follower.
     - The ladder draws about 80 uA at tt, with MIM decoupling from each tap to both VHV and VSS, and no follower.
     - At 8 to 12 uA the taps moved by 0.5 to 1.5 V under the gate charge of MN2 and MP2, and the edges took 50 ns. At 37 uA they drifted 0.3 V under the high-side shifter's return current.
   * - The edge current is set by replica-biased drive from the bias cell.
     - MN1 (W 10 um) and MP1 (W 30 um) are sized to set the edge current, and the bias cell has no IBH or IBL.
     - The edges meet their rows at every corner, with little room at ss_hot.
   * - Isolated p-well to deep n-well diodes drawn with their areas in the schematic.
     - The wells are drawn in the layout, and the junctions are capacitors of the extracted stack.
     - The PDK's diode model stalls ngspice's transient with its anode off ground (see Design failures).

Review of the finished specification
------------------------------------

The design as it stood once the specification was built was read again by a reviewer with no part in it (E1 to E8); E9 came from a run at 105 C. The fixes below are those of the change that followed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - MP2 at the first rising edge depends on where XP2 rests, which nothing defined: XP1 and XP2 were each held from one side only, so each rested anywhere in a window of a volt or more. From the DC state of a long idle MP2 reached 5.18 V at tt on the schematic, and with XP2 at the floor of its window over 6 V.
     - high
     - XP1 and XP2 are held from below by their followers with gates from bias chains (MSB1 and MRN1 over VHVL, MSB2 and MRP2 over G3) and from above by the turn-on of MP2 and MP3. VQ is raised to about 0.28 vhv and VHVL lowered to about 0.63 vhv. In receive MRX2 pulls XP2 under MP3's turn-on. MP2 still reaches 5.21 V at ss_cold from the low end of XP2's range (pending).
     - rows ``stress`` and ``stress_mismatch``, with the burst bench started after a 2 us VHV ramp, from the DC states of a long idle and a long receive, and from each end of XP1's and XP2's range
   * - E2
     - Capacitors ran at up to 2.5 times the kit's 5.0 V MiM rating: XP1 to VSS, G3 to VSS, VHV to G3 and VHV to XP2 in the stack, VHV to VMID and VHVL to VSS in the rails.
     - high
     - Those capacitors are gone. G3's bottom capacitance is a series pair whose middle node four matched diodes hold at half of G3, and the rails decouple between neighbouring taps only.
     - rows ``capacitor_stress``, ``capacitor_stress_supply``, ``_conflict``, ``_dropout``, ``_hold`` and ``_channel``
   * - E3
     - The receiver passes VHV to VOUT with gain in receive (+2.9 to +6.6 dB at 2.6 MHz), through G3's hold on VQ and VMID on the NMOS side.
     - high
     - Not in this change: filtered receive levels belong to the next change of the architecture.
     - pending item ``vhv_rejection``
   * - E4
     - With tx_high held by a stopped controller, GCN had no DC hold and MCN passed 5.0 V of Vgs within milliseconds.
     - medium
     - MGH, a pfet_g5v0d16v0 from G3 to GCN with its gate on VHVL, holds GCN with G3 whenever G3 is over VHVL.
     - project row ``held_stress`` (hold bench, DC states with tx_high and with tx_low held)
   * - E5
     - Some figures were not backed by the run they named: stress after a 200 ns VHV ramp, an offset line that read as if 10 nA were injected, model spectra from a run that did not write them, hold_stress at -40 C resting on gmin.
     - medium
     - The burst, conflict and dropout benches ramp VHV over 2 us. The datasheet's offset line says what is measured. The hold bench's DC solution takes a gmin of 1e-15 S. The datasheet's tables and curves are made from one whole signoff run.
     - review of the datasheet against the run it names
   * - E6
     - The channel's area was not reported and was over three times the reference design's whole channel.
     - medium
     - Not in this change: the area report and its reduction belong to the next change.
     - pending item ``channel_area``
   * - E7
     - The ladder that sets every tap is a schematic of diode-connected pfets of different widths, so its ratios rest on unmatched devices and move with temperature (VHVL less VQ is 4.6 V at ss_cold against 4.47 V at tt).
     - medium
     - Not in this change: the matched, drawn ladder belongs to the next change. The rails' limits are copied with the lock and no configuration uses them yet.
     - pending item ``rails``
   * - E8
     - Fall had 6.3 ns of room at ss_hot (33.7 ns against 40).
     - low
     - Not changed: a wider MN1, which sets the falling-edge current, was not run in this change.
     - row ``fall``; pending item ``fall_margin``
   * - E9
     - At 105 C MP3 passed XP2's hold current into the input: 1548 fA/rtHz at ff, 1.98 V, vhv 12.6.
     - high
     - MBX2 turns MHP2 off in receive; MSK1 sinks XP1 to VHVL.
     - rows ``noise_hot``, ``transimpedance_hot``, ``bandwidth_hot``
