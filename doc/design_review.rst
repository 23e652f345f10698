Design review
=============

The architecture was reviewed before design work began, by reviewers who saw only the specification and the plan. Each finding below is a concrete failing case, worked by hand from the PDK's model cards. The plan was then corrected, and every finding is held by a row of the signoff configuration (``signoff/channel.toml`` and its locked limits). A second reading of the corrected plan found five more cases (S1 to S5), entered the same way.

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
     - G2 and H2 sit on VMID and VHVL in the first cut. Dividers from OUT with a slope of about 0.1 are the planned fix, since MP2 holds the last of the stress margin.
     - rows ``stress`` and ``stress_mismatch``, pending
   * - S4
     - A low range that never switches in passes every binding row, because the transimpedance, echo and noise rows use the high range alone and the low-range bandwidth row is a stretch row.
     - medium
     - A project row holds the low-range transimpedance between 85 and 91 dBohm at every corner. The model's low-range error row comes with the model.
     - project row ``transimpedance_low``, and the model's low-range row on the pending list
   * - S5
     - With VHV present and VDD absent, the ladder at its transmit setting connects OUT to VHALF, and the charge on OUT is dumped into FOOT when VDD comes up and turns the NMOS stack on.
     - medium
     - G1 is held at VSS until VDD passes about 1.1 V, so the foot switch is fully on first. OUT rises only to about 0.6 V within 1 us of vhv alone, because the ladder is slow.
     - project rows ``supply_input_low``, ``supply_input_high`` and ``supply_stress`` (supply bench, both orders)

Departures from the plan
------------------------

The first circuit departs from the plan where simulation showed the plan's form to fail or not to run. These changes have not been through a review of their own yet.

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
   * - The rail ladder draws 10 to 20 uA from vhv.
     - The ladder draws about 200 uA, with MOS decoupling on VMID and VHVL.
     - At 8 to 12 uA the taps moved by 0.5 to 1.5 V under the gate charge of MN2 and MP2, and the edges took 50 ns.
   * - The edge current is set by replica-biased drive from the bias cell.
     - MN1 (W 10 um) and MP1 (W 24 um) are sized to set about 5 mA, and IBH and IBL end in diode loads.
     - Time. The edges meet their rows at every corner (27.6 ns and 33.4 ns at ss_hot).
   * - The interlock enables each side only after the other side's shifter output shows its off level.
     - G1's off level is sensed. H1's off level is taken as a fixed delay after the high-side enable falls.
     - A sensed H1 was built, with the non-overlap within 1.5 to 6.2 ns over corners, but with it the low-range operating point of the receive benches fell into a false state at tt. It is left for the next issue.
   * - Isolated p-well to deep n-well diodes drawn with their areas.
     - Not drawn.
     - The PDK's model stalls ngspice's transient with its anode off ground (see Design failures).
