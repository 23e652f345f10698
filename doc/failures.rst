Design failures
===============

Each entry names a failure as it was seen in simulation, its cause and the fix. Where no fix was made, the entry says so and the figure stands in the pending list.

Pulser
------

**16 V devices stall the transient.** Every whole-channel and burst transient stopped with "timestep too small" within the first microsecond. The PDK's nfet_g5v0d16v0 and pfet_g5v0d16v0 carry drain-well diodes scaled by ``ad``, and these stall ngspice's transient (a lone pfet_g5v0d16v0 with ``ad=3`` fails at its first time point). The diode models carry a series resistance meant for an area in square metres (``rs = 900e-12``), which ngspice divides by the area in square micrometres, so the junction gets a few picoohms in series. A diode with its anode on ground runs, and one with its anode on any other node stalls. The 16 V devices are given ``ad=0`` and ``pd=0``, with a note beside each. Where the junction's anode is on VSS it is drawn beside the device as the PDK's diode of the same area and perimeter. Elsewhere it is left out (MHQ) or carried as an estimated capacitance (the pfet_g5v0d16v0 sense devices of the interlock).

**Isolated p-well diodes stall the transient.** The PDK's p-well to deep n-well diode (pw2dn) stopped the burst transient within 10 to 30 ns, for the reason above, since every p-well of the stack sits at a source and not at ground. The pw2dn and pd2nw models take no series-resistance parameter, and the 11 V diodes break down near 12.6 V in the model, so no form of the junction was found that runs. The p-well to deep n-well diodes are not drawn, and the deep n-well and n-well to substrate diodes are.

**Drain junction slows the cut-pair gate.** The drawn drain junction of MGC (area 24.5 um2) with an 8 by 8 um bridge capacitor on GCN slowed GCN's recovery after receive, and MCN reached 5.33 V of Vgs at ss_cold. The bridge capacitor was reduced to 4 by 4 um.

**Receive noise through the gate network.** The VQ hold of G3 (MHQ, W 5 um) was only weakly on in receive, and its channel and drift noise reached OUT through CTOP. The noise at tt was 877 fA/rtHz against 736 on the receive path alone. MHQ is now W 50 um, which brought the hold's share from about 50.8k to 6.2k fA2 at tt and the noise to 851 fA/rtHz. A switched 30 pF on G3 was tried first and raised MP2 to 6.3 V on entry to receive.

**Slope on G2 and H2 raised the stress.** Dividers from the ladder end with a slope of about 0.1 for G2 (to VMID) and H2 (to VHVL) moved about 0.1 vhv from the middle device onto the inner one, and stress rose to 5.40 V (MN1 and MN4 with OUT high) and 5.30 V (MP1 with OUT low). They were not kept.

**Stronger G1 sense raised the stress.** A shorter pull-up on the interlock's G1 sense (L from 2 to 1 um) cut the rising-edge non-overlap at ss_hot from 6.2 to 5.6 ns, but G1 fell faster and the burst stress at tt rose to 5.02 V. L stays at 2 um.

**Sensed H1 upsets the low-range operating point.** An interlock that senses H1's off level through a pfet_g5v0d16v0 gave a non-overlap of 1.5 to 6.2 ns over corners, but with it the low-range operating point of the ac and stability benches fell into a false state at tt (VOUT at 10.8 V, FOOT at -0.89 V), even from nodesets of a settled low-range transient. The first-cut interlock, which takes H1's off level as a fixed delay, was kept.

**G1 floats with VDD absent.** With vhv alone, the keeper of the low-side shifter held G1B high but nothing pulled G1 down, so G1 floated to 1.1 V and FOOT reached 0.46 V. An NMOS from Q to VSS gated by QB held G1 under 4 mV, but G1 then fell faster at the first edge of a burst and MP2 reached 5.02 V at tt. It was not kept, and FOOT stays inside its limits.

**Rail ladder too weak.** At 8 to 12 uA the rails moved by 0.5 to 1.5 V under the shifter current and the gate charge of MN2 and MP2, and the edges took 50 ns. The ladder was raised to about 200 uA with MOS decoupling, and bridge capacitors make the rails follow vhv at power-up. This is far above the plan's 10 to 20 uA.

**Wrong bridge ratio.** CTOP of 3.2 pF over CBOT of 1.8 pF put G3 at 0.65 of OUT (11.1 V), which gave MN2 5.5 V. The bridge was changed to 2.45 pF and 3.2 pF.

**Cut-pair gate left short.** GCN charged through a one-way diode reached only G3 less a threshold, and MCN saw 5.8 V of Vgs after receive. GCN now follows G3 through a bidirectional element with L = 4 um.

**XP1 undershoot.** After falling edges XP1 fell below VHVL and MP1 held 5.1 to 5.2 V. 1 pF from XP1 to VHV (and from XN2 to VSS) holds the intermediate nodes. A bridge capacitor from XP1 to XP2 was tried first and pulled XP1 to 6.6 V after falling edges, so it was removed.

**Both sides off rings OUT.** With both tx inputs asserted decoded as neither side on, OUT floated, rang to 107% of vhv and -0.57 V, and the conflict stress reached 5.69 V. Both inputs asserted now keep the low side on.

**MP2 at the first edge of a burst.** Eight equal rail elements left MP2 at 4.76 V static and about 0.4 V more at the first edge (5.17 V). The lower rail elements were resized to raise VQ to about 0.26 vhv, which gave 4.99 V at tt. The margin is still too small at the other corners.

**Supply order.** A 200 ns vhv ramp gave MP2 7.6 V in the supply-order bench, and a 2 us ramp still gives 5.68 V. During the ramp the taps follow the capacitive division of the rails' MOS decoupling (VMID to VSS, VHVL to VHV) rather than the resistive one, so VHVL leads while VQ and G3 lag, and MP2 holds VHVL less G3. Not fixed yet: the decoupling of each tap is to be split between VHV and VSS in the ratio of the ladder.

**Inner PMOS nodes float off the burst.** With H1 at VHV for hours, nothing but MP1's GIDL resupplied XP1 against the n-well leakage of MP2 and MP3, and the hold bench's operating point put 6.75 V across MP1 at ss_hot. MHP1 and MHP2, small nfet_g5v0d16v0 followers from VHV with gates on VHVL and G3, now hold XP1 and XP2, and ss_hot gives 4.72 V. At -40 C only femtoamperes flow, so the followers hold XP1 about 0.55 V under VHVL and MP1 sees 5.26 V (ss_cold) and 5.17 V (ff_cold). A gate 0.3 V over VHVL from a poly resistor in the ladder gave only 5.12 V at ss_cold, because the ladder current and so the step are smallest there, and it was removed. The hold bench of the CI run on commit 6466d8c gives at most 4.79 V (ss_cold), and the row is met.

**GCN pulled from VQ in receive.** The G3-to-GCN element carried current from VQ into GCN whenever MGC held GCN at VSS. The element is replaced by MNQ (gate G1) in series with MPQ (gate RXH), which bring GCN to VQ in transmit before the first edge after receive and open in receive. MCN dropped out of the worst devices of the second burst, and VQ absorbs 1.2 uA in receive at tt instead of giving current.

**Taps drift under the high-side shifter.** The ladder carried 37 uA at tt, not the 200 uA written beside it, and the high-side shifter returned about 15 uA into VHVL while H1 was low, which lifted every tap by about 0.3 V during a burst. The ladder now carries about 80 uA and VHVL sits at 0.65 VHV. The drift is 0.15 V. First attempt at the stress row: 5.04 V at tt and 12.6 V. MR3 was made an nfet diode for a smaller step from VQ to VMID, but its flicker noise on VQ reached OUT through MHQ and G3 (915 against 851 fA/rtHz at tt), and it is a wide, long pfet again.

**Tap balance moves the stress around.** Raising VQ or lowering VMID against VHVL (second attempt) moved the largest stress between MP2 at the start of a rising edge, MN2 at the start of a falling edge and the low-side shifter on VMID, and all three stay between 4.9 and 5.05 V at tt and 12.6 V. Larger CXP and CXN (third attempt) gained 35 mV, and the larger CXN added 0.8 pF to the preamplifier's input in receive, so it was undone. MP2 holds the point where it starts to conduct (VHVL plus its threshold) less the rest level of XP2, and XP2 rests wherever the last edge or a VHV ramp left it, since only leakage moves it. With CXPL (below) and no partner on XP2, XP2 rested near G3 before the first burst after power-up, and MP2 reached 5.65 V at ss_cold (6.22 V over 30 mismatch samples). CXP2 from XP2 to VHV, in XP2's ratio, and VHVL lowered to about 0.64 VHV (fourth attempt) give 5.18 V at tt, 5.24 V at ss_hot, 5.11 V at ss_cold and 5.14 V at ff_cold, all at 12.6 V, and 5.27 V over 30 mismatch samples at ss_hot. A higher XP2 rest level would need MP3 to conduct into OUT, which the receive offset does not allow. The stress rows stay pending.

**Charge from the VHV ramp leaks into OUT.** CXP alone (XP1 to VHV) left XP1 high after the power bench's VHV ramp, and XP1 then fed 10 nA through MP2 and MP3 into OUT for tens of microseconds, which raised the receive offset to 1.6 mV. CXPL from XP1 to VSS, in the ratio of XP1's rest level, brought it to 0.3 mV.

**Taps lag a supply ramp.** The supply bench's MP2 saw 5.85 V because VHVL was decoupled to VHV and VMID to VSS, and G3 followed OUT and VSS through the bridge. Each tap is now decoupled to both rails in its ladder ratio, the bridges are sized to each element's drop, and part of CBOT (CBH) returns to VHV. Supply stress is 4.87 V at worst.

**Slow sensed H1.** A narrow diode under the H1 sense sat at 1.44 V and released slowly, so the falling-edge gap reached 5 ns at ss_hot. A wider diode fixed that. The rising-edge gap (8.2 ns at ss_hot) came from the high-side shifter's input device at L 8 um and from the weak G1 sense pull-up. With L 4 um and a stronger pull-up the gap is 1.86 to 4.84 ns over the corners.

**Falling-edge gap over 5 ns on the extracted stack.** The conflict bench gave a largest non-overlap of 5.08 ns at ss_hot (vhv 11.4 V), on the falling edges. The H1 sense flagged H1 as off only once H1 was within about 0.4 V of vhv, about 2 ns after MP1 had stopped conducting, because its pull-up (MSHP, L 2 um) set a low trip current. MSHP at L 1 um moves the trip point earlier. The falling-edge gaps at ss_hot are now 4.39 and 4.55 ns, the largest gap over the corners is 4.57 ns (ss_hot) and the smallest stays 1.79 ns (ff_cold). H1ONB's low level rises from 0.06 to 0.17 V at ss_hot, still far under the next inverter's threshold.

**rx during a high half.** With rx interlocked only through H1, RXH rose while OUT was still at 12 V: MGC pulled GCN to VSS under it (11 V of Vgs on MCN), and the foot switch opened on the discharge (the input reached 3.8 V). RXL now also waits for G1 to have held OUT low for about 100 ns, and the foot switch opens only once G1 and RXH are up. The input stays within -0.48 and 1.8 V. The low side misses -0.3 V at every corner because no guard precedes this receive and the series branch still carries current when the foot switch opens. The two conflict input rows stay pending.

**Receive released after rx_reset ends.** With two clocks of no command before receive, G1 is off for 48 ns, and the interlock again waits for G1 to have held OUT low before it raises RXL. On the burst bench (extracted stack) RXL rises 76 ns after rx at ff_cold, 128 ns at tt, 170 ns at ss_cold and 227 ns at ss_hot, so at ss_hot the foot switch opens 34 ns after the 8-clock rx_reset has ended. The input stays within its limits, but in a run of the burst deck extended to 3 us of receive the blind time at ss_hot (vhv 11.4 V) grew from 1.30 to 1.47 us, while at tt it fell from 1.47 to 1.17 us because OUT floats toward the input level during the idle clocks. A shorter wait (the pull-up of G1SLOW at L 8 um instead of 16 um) brought the conflict bench's input to 2.28 V at ss_cold, over its 2.1 V limit, because the foot then opens while OUT is still discharging, so it was not kept. The wait is left as it is, and the fix belongs to the sequencer's reset length.

**Receive released into a ringing branch.** Third attempt at the conflict input. The transducer's series branch rings down with a time constant of about 250 ns, and 300 ns after rx it still carried about 0.4 mA. Holding the preamplifier's reset switch closed past the foot switch's opening did not hold the input, because the amplifier sources at most about 0.42 mA through MRESET and FOOT still fell to -0.58 V at ss_cold. A G1 wait twice as long (MCD2 twice as wide) gave -0.59 V, since FOOT then started its ringing from 0 V while the amplifier sat at its rail. The foot switch now also waits for H1LONG, the end of an RC timer (RW8, about 108 kohm of res_high_po, into MCW8, about 6 pF) that starts when H1 turns off. It opens 410 to 507 ns after rx in the conflict bench. In the normal sequence H1 has been off for the 16-clock guard and the two quiet clocks before rx, so the timer has already run out and the release keeps its timing. The interlock also drives the preamplifier's reset pin with rx_reset, or with rx until 74 to 223 ns after the foot opens (FOOTSLOW), so that the amplifier takes the input to its reset level before the loop opens. The conflict bench now runs 1.58 us past rx so that the release and the ringing after it are measured. Single runs of the conflict bench (schematic interlock and preamplifier, extracted stack, no mismatch) give the input figures below, against -0.44, -0.55, -0.53 and -0.50 V before.

=========  ==================  ==================
corner     lowest input (V)    highest input (V)
=========  ==================  ==================
tt         0.0001              0.59
ss_cold    -0.0015             0.60
ss_hot     0.0002              0.59
ff_cold    0.0001              1.09
=========  ==================  ==================

The stack stress, the non-overlap and the burst bench's figures moved by at most 3 mV and 0.06 ns, except the burst's highest input, which rose from 0.36 to 0.64 V at ss_hot and from 0.61 to 0.64 V at ss_cold. The channel bench at tt gives a blind time of 1.484 us and a recovery of 12.6 mV, as before. The crossings were not rerun.

**VDD lost in mid-burst.** In a low half G1 stayed at VMID while the foot switch lost its gate drive, and the ringing branch lifted the input to 3.1 V. A detector on VMID now holds G1 and RXH at VSS and clamps the foot whenever VDD is absent. The input stays within 0.08 V of ground.

**Operating points start from nan.** The g5v0d16v0 devices with ad and pd of zero give their internal drain diodes zero area, and the first Newton iteration of every operating point went to nan, which sent ngspice into gmin stepping and false states. They now carry ad and pd of 1e-3, which still runs every transient.

**Preamplifier input at 16 V in receive.** In 4 of 30 mismatch samples of the burst bench at ss_hot and vhv 12.6 V on the extracted stack (samples 6, 12, 25 and 28), the preamplifier input ran to 16.4 V in the receive after the second burst, and in 4 others (10, 19, 20 and 23) it sat near -0.79 V in both receives. Neither is a circuit event. The transient began from an operating point with every supply at 0 V, and in these samples Newton settled on a false state of the res_xhigh_po body of RF. In sample 25 the body's ends sat at -486 V and 5 V, where the PDK's voltage coefficient makes the body's resistance negative, and the body then drove about 6.5 mA through the series res_high_po for the whole run, with no supply to draw it from. The four samples with the input at -0.79 V held the same state with the opposite sign (+482 V on the body). In transmit the foot switch sank that current (the input at 0.09 V, VOUT at -0.8 V). In receive it charged the input and OUT through the receive switch, and when rx_reset fell the input rose to 16.4 V and OUT to 13.8 V. The internal node stayed within 4 V of -487 V from the first time point to the last, and a rerun with reltol of 1e-4 and a 1 ns maximum step gave the same state, so it is not a timestep failure. The burst, conflict, dropout and supply benches now start with ``uic`` from zero, which is how the supplies come up, and the supply bench's windows start at the first time point, since such a transient has none at zero. Sample 25 then gives 5.47 V of stress (MCN) and an input between -0.006 and 0.81 V, and with the later changes all 30 samples at ss_hot stay in the normal state (stress 5.19 to 5.27 V on MP2, input -0.009 to 0.41 V).

**Capacitors over their rating.** The rating check of the transient benches puts six MiM capacitors over their 5.0 V. At tt and vhv 12.6 V (burst bench on commit d396094, extracted stack) driver_switch's capacitor from XP1 to VSS holds 12.56 V when XP1 reaches vhv in a high half, 2.51 times its rating. The others are G3 to VSS (8.90 V), VHV to G3 (9.64 V) and VHV to XP2 (8.92 V) in driver_switch, and VHV to VMID (8.21 V) and VHVL to VSS (8.34 V) in the rails. Each spans a large part of vhv, for which no capacitor of the kit is rated. CXPL and CXP2 are gone, since the followers below now set XP1 and XP2 at a VHV ramp as well. G3's bottom capacitance is a series pair (CBA, CBB, 60 by 60 um each) whose middle node MB four matched long pfet diodes hold at half of G3, so each plate sees at most half of G3's 9.5 V. In the rails, VHV to VMID and VHVL to VSS gave way to capacitors from VMID to VSS, VMID to VHVL and VHVL to VHV, sized so that VMID and VHVL still follow the ladder at a ramp. The burst bench at tt and vhv 12.6 V (schematic of commit db29408) then gives 0.95 of the rating at most, on the rails' VMID to VSS capacitor.

**Drift and 1.8 V devices over their ratings.** In the same run the interlock's H1 sense device (XMSH, pfet_g5v0d16v0) holds 13.4 V of Vds with 1.1 V of Vsg near the end of a high half, against 10 V while conducting, because its drain SHD falls to -0.8 V. The high-side shifter's XMN1 and XMN2 (nfet_g5v0d16v0) reach 13.3 and 12.7 V with their gates high, against 11 V. The interlock's XMPD2 (pfet_01v8) holds 2.11 V of Vds against 1.95 V, because its drain G1SLOW falls to -0.31 V. Not fixed yet. These figures have no rows and stand in the pending list.

**MP2 from the states the channel rests in.** The burst bench now runs the first cycle again from the DC state of a long idle, from that of a long receive followed by the sequencer's exit, and from each end of XP1's and XP2's range (VHVL and G3 of the idle solution, each plus and minus 1 V). At tt and vhv 12.6 V on the extracted stack (``signoff sim`` of the burst bench, corners not run), MP2 reached 6.44 V of Vds from XP2 at its low end, 5.40 V from the receive exit and 5.32 V from the idle state, against 5.18 V at the first burst after a 2 us VHV ramp. With XP1 held at its low end, MP1 holds 5.56 V before the edge. The idle solution leaves XP1 at 8.37 V, 0.31 V above the settled transient, and XP2 at 3.64 V, 0.12 V below it. MP2 holds VHVL plus its threshold less XP2's rest level, so every volt that leakage takes off XP2 lands on MP2. XP1 and XP2 are now held from below by their followers with gates from bias chains, and from above by the turn-on of MP2 and MP3, which narrows each window to a few hundred millivolts (next entries), and the table of range ends follows that window.

**Cut-pair gate with tx_high held.** With tx_high held for milliseconds (OUT at VHV, the NMOS side off), the hold bench's DC solution puts GCN near VQ, where MNQ's off channel from GQ outweighs MGC's, while OUT sits at VHV. MCN then holds 9.15 V of Vgs at tt and 9.22 V at ss_cold (hold bench, extracted stack, vhv 12.6 V, 9.34 V at ss_cold with the default gmin). CGC only carries G3's steps to GCN, and nothing holds GCN against OUT once they have leaked away. MGH, a pfet_g5v0d16v0 from G3 to GCN with its gate on VHVL, now conducts whenever G3 is over VHVL, so GCN stays with G3 while tx_high is held. The hold bench at tt and vhv 12.6 V (schematic) gives 4.87 V, MN1 with XN2 at VMID's level.

**Kit junction diodes stop the operating point.** To place GCN, XN2 and XN3 by the junctions that the netlist leaves out, the kit's pw2dn, ps2dn and pw2nd_11v0 diodes were added around every stack for the operating point alone, with areas and perimeters from each device's diffusions and gate. The operating point then failed Newton, gmin stepping and source stepping at tt (with the default gmin and with 1e-15 S) and at ss_cold (with 1e-15 S), and fell back to a transient operating point. The diode models carry the series resistance of a few picoohms described above, and each model is defined inside its diode's subcircuit, so ``altermod`` can't clear it. The diodes were removed, and the held states rest on the leakage that the devices model. The hold bench's DC solution takes a gmin of 1e-15 S, which at ss_cold moved GCN, XN2 and XN3 of the held stack by up to 0.16 V and XP1 and XP2 by 5 mV (hold_stress 4.786 V either way).

**Rest levels of XP1 and XP2.** A follower holds each node from below at its gate less a threshold and the device it guards bounds it from above at its turn-on, so with MHP1's gate on VHVL and MHP2's on G3 each window was a volt or more wide. Forcing XP2 to G3 less 0.03 V until 5 ns before the first edge gave MP2 5.41 V, and at G3 plus 0.37 V 5.01 V (tt, vhv 12.6 V, schematic): MP2 at the edge follows XP2's rest volt for volt. The followers now take their gates from bias chains fed from VTOP by long pfet_g5v0d16v0 sources, one replica nfet_g5v0d16v0 over VHVL for MHP1 and one pfet drop over G3 for MHP2 (MRP2), which holds XP2 about 0.5 V over G3 at tt. A chain of an nfet replica and a pfet drop put XP2 0.8 V over G3, where MP3 carried a few microamperes.

**Hold current into the input in receive.** With XP2 held where MP3 starts to conduct, MP3's current in receive flowed into the preamplifier's input, and the power bench's offset rose from 0.77 to 1.92 mV at tt (schematic). Pulling MHP2's gate to VSS in receive forward-biased the replica's drain junction, since its isolated p-well sits on its source, and the rails collapsed to VQ at 2.2 V. MRX2, an isolated nfet_g5v0d16v0 from XP2 to VQ with its gate on RXH, now pulls XP2 under MP3's turn-on in receive. At L 1.06 um it pulled XP2 so far that MP2 reached 5.03 V at the exit from receive (tt), and at L 20 um the follower could not restore XP2 in the 144 ns before the next burst at -40 C (5.24 V at ss_cold). At L 4 um with MRP2 narrower (W 0.6 um, L 1 um) the offset is 0.54 mV at tt.

**Hold current into the input at 105 C.** At 105 C MRX2 did not pull XP2 under MP3's turn-on against MHP2: XP2 rested 0.42 to 0.46 V over G3, and MP3 passed 1 to 2.5 uA into the input. At ff, 1.98 V, 105 C and vhv 12.6 the noise bench read 1548 fA/rtHz and the ac bench 88.4 dBohm and 0.63 MHz (extracted stack, signoff sim on commit dd60239). MBX2 now takes MHP2's gate B2 to VQ in receive, so the follower is off, and MRX2 takes XP2 to VQ, which is G3 in receive. With its source on G3, MBX2 first held 9.3 V of Vgs with tx_high held, over the 5.5 V of the 16 V devices, so its source is on VQ. XP2 at VQ then put 5.17 V on MP2 in receive at ss_cold (hold bench) and 5.6 V at the exit from receive (burst bench), because a burst leaves XP1 near MP2's turn-on over VHVL and only leakage brought it down. A sink from XP1 to VHVL of MRN1's own size still left 5.17 V at the exit. MSK1, four times MRN1 on B1, takes XP1 to VHVL within about a microsecond, and the schematic stack then gave 784 fA/rtHz at ff, 1.98 V, 105 C and vhv 12.6, and a burst stress of 4.81 V at tt and 5.10 V at ss_cold (signoff sim of each trial, schematic).

**B2 slow back from VQ after receive.** On the extracted stack MBX2's isolated well and its track load B2, and with MSB2 at L 20 um B2 climbs from VQ at about 8 V/us, so XP2 is still 0.4 V under its rest at the first edge after receive and MP2 reaches 5.49 V at ss_cold and vhv 12.6 (CI run of commit 77d24cd, extracted stack). The p-well of MBX2 cannot share MRX2's isolated well, since each extended drain joins its own deep n-well. MSB2 at L 5 um, four times the current, gave 4.96 V at ss_cold, but MBX2, with only RXH less VQ (about 1.1 V) on its gate, could not hold that current at ss and 105 C: B2 rose, MHP2 turned on, and noise_hot read 1363 fA/rtHz at ss_cold's process and supply at 105 C, and held_stress 5.35 V at ss_hot (whole signoff run of that variant). MSB2 stays at L 20 um, and the stress row stays pending.

**Low-side shifter under its supply.** The falling input couples QB to -0.29 V through MN1's gate-drain capacitance, and MP1 of the low-side shifters holds 4.89 V from VMID (tt, vhv 12.6 V, schematic). 50 fF from QB to VSS keeps it at 4.77 V, but the slower QB delays G1, and the interlock's largest non-overlap rose from 4.69 to 5.34 ns at ss_hot (conflict bench, schematic cells with the extracted stack), over its 5 ns row. The dropout bench was not rerun without the capacitor, and its MP2 has only 4.98 V at worst at the first edge, so the capacitor stays and the non-overlap row stands in the pending list.

**MP2 at ss_cold.** The rails' diode ladder moves its taps with temperature: at ss_cold VHVL less VQ is 4.6 V against 4.47 V at tt. With the taps raised (VQ to 0.28 vhv by a wide short MR3, VHVL to 0.63 vhv) and the holds above, the burst bench on the extracted stack gives 4.84 V at ss_hot and 4.86 V at ff_cold at vhv 12.6 V, but 5.21 V at ss_cold from XP2 at the low end of its range and 5.17 V at the exit from receive (``signoff sim`` of commit 1127b79). This is the first attempt on the new topology, and the stress rows stay pending. VQ can't rise further against VMID, because MR3's drop is at least one pfet threshold, and VHVL can't fall, because MP2's Vgs when on and the high-side shifter's devices hold VHV less VHVL.

**Slow transients at -40 C.** With both bias chains' sources at L 20 um and the nfet_g5v0d16v0 bodies on their sources, a 1.9 us burst at ss_cold took 8 minutes against 13 to 18 s with any one of the bodies on VSS or the sources at L 5 um. The full burst bench at ss_cold then took about 2.5 minutes a run. The bodies stay on their sources, as the layout isolates them.

Receive
-------

**False state of RF inside a transient.** At the crossing ss, -40 C, 1.8 V with res and cap low, the burst bench started from zero still put 16.6 V on the preamplifier input in receive. Across one step of 1.4 ns just after the switch to receive, the res_xhigh_po body of RF went from 0.51 V to -402 V and stayed near -459 V. The body's inner nodes carry no charge, so the step control never saw the jump, and the kit's voltage coefficient makes the body's resistance negative above about 230 V, so the false state is a solution. With a step of at most 1 ns the same run stays normal (input at most 0.80 V). Every transient that crosses the switch to receive (burst, conflict, dropout, and the settling runs of the ac, noise, stability, power and hold benches) now takes at most 1 ns a step.

**False operating point.** On the whole channel a plain operating point settled at VOUT 1.79 V and FOOT 0.2 V, with 1.56 V across the res_xhigh_po body. The small-signal benches now take their operating point from a transient, written out as nodesets before the ``op``.

**Redirection inside ngspice.** ``shell cmd > file`` lost its redirection, so the nodeset files came out empty without an error. The benches use ``shell sh -c "..."``.

**Transient start values.** In signoff's compatibility mode the transient's own operating point takes the sources' DC values, not their value at t = 0. The benches start with ``uic``.

**Silent RF.** The res_xhigh_po body makes no noise in ``.noise``. The noise bench adds a noise-only source of 4kT/RF, with RF measured from the AC response at 100 Hz, and prints the kit's own contribution beside it.

**Negative switch noise.** A fully on nfet_g5v0d10v5 gives negative or NaN channel noise. The noise bench subtracts the kit's drain-noise terms by name and adds 4kT/Ron from the operating point.

**Bias start-up dead at ss_cold.** The start-up device tied PGATE to NGATE, which needs Vtp plus Vtn above 1.62 V. It now pulls PGATE to VSS.

**BSIM4 fatal error.** pfet_01v8 with W = 1 um and L from 8 to 20 um, and W = 0.42 um with L = 20 um, stopped ngspice at ss with "Pclm not positive". The long devices use W = 0.84 um and L = 8 um.

**False bias state.** The bias transient jumped at tt to a state with 190 kV on DEGEN and 1.4 mA drawn. The second terminal of RBIAS now goes to VSS.

**MOS capacitor in depletion.** The mirror-gate filter capacitor (pfet_01v8, Vsg below threshold) gave 940 fA/rtHz at tt. It is now an lvt MOS capacitor.

**Cascode in triode at ff, 105 C, 1.62 V.** The transimpedance fell to 91.6 dBohm with 1 MHz of bandwidth because a long-diode cascode bias did not track Vm. A replica diode of MNC over 25 kohm sets VCN now.

**Open-loop gain short.** A0 was 45.8 dB with the cascode at L = 0.15 um. MNC is now L = 0.25 um.

**Current source near triode.** MSOURCE at L = 2 um was near triode at ss_hot. It is now L = 1 um.

**True transimpedance low at ss_hot.** zt_true fell below 97 dBohm at ss_hot until RF was re-centred, because the res corners move RF by about 16% on top of the temperature coefficient.

**Start-up bench hang.** At ss_cold with VHV ahead of VDD the start-up bench hung. Both supplies now ramp, and the transient uses ``uic``.

**Current-source noise at ss_hot.** The noise at ss_hot was 940 fA/rtHz (968 with RF at its true value). MSOURCE's channel noise and the noise on its gate (RFILTER, MD and the bias cell) all reached the output through MP, since nothing held Z at 2.6 MHz, and the cascode gate carried MCASCODE's and RCASCODE's noise. Z now has about 400 pF of MOS capacitance to VSS (MZCAP), which returns that noise to ground and lets MP add its gm, and RVCN filters the cascode gate. With the wider input pair the noise at ss_hot is 817 fA/rtHz (827 with RF true) and 696 at tt.

**RF noise source across the whole feedback path.** With RF split into its res_xhigh_po body and a series res_high_po, the noise bench's 4kT/R source for the silent body still sat from FOOT to VOUT, and RF's share read 725 fA/rtHz at ss_hot. A Norton source across both resistors overstates the body's noise by the ratio of the whole to the body. The source now sits across the body alone (FOOT to RFM), and rf_expected_fa carries the same ratio.

**Decoupled Z slowed the loop.** With Z held, the high-range bandwidth at tt fell from 6.9 to 4.9 MHz and the transimpedance at 2.6 MHz from 101.1 to 99.5 dBohm, with 85 degrees of phase margin. CF was reduced from about 0.18 to 0.1 pF, which gives 6.5 MHz and 70 degrees at tt.

**Offset read while the cascode gate settled.** A 2 us filter on the cascode gate (RVCN of 190 kohm) left Vm drifting at 12 us, and the current that this drift drew through RF read as 1.36 mV of offset at tt. RVCN is now about 57 kohm (0.6 us), and the offset is 0.91 mV.

**Short res_xhigh_po body in a false state.** A 6.9 um res_xhigh_po_0p35 body in series with the res_high_po settled in the low range's operating point at ss_cold with 216 V across it. The body is now res_xhigh_po_1p41 at 33 um, about as far from its false state as the earlier 16 um body. The same state still appears, see below.

**Operating points never converge by Newton.** Every operating point of the ac, noise and stability benches fails its first Newton iteration with NaN and is found by gmin stepping, which ignores the nodesets from the settled transient. The NaN comes from level_shifter_high and driver_switch, whose g5v0d16v0 devices have ``ad=0`` and ``pd=0`` on the PDK's drain diodes. With RF split, gmin stepping lands on a false state of RF in the low range at ss_cold (zt_low of -9 dBohm, and no loop gain in the stability bench) and in the true-RF run of the noise bench at ff_cold. With a small non-zero ``ad`` and ``pd`` (1e-3) on those devices, every operating point converges from the nodesets (ss_cold zt_low 89.0 dBohm, ff_cold noise_true 604 fA/rtHz). The ac bench now checks the low-range operating point against its transient as well (op_error_mv), and the stability bench takes each range from the nodesets of its own settled transient. The fix belongs to the pulser's cells, where those devices take ``ad`` and ``pd`` of 1e-3.

**RF's coefficient at the corners.** RF was res_xhigh_po alone, whose coefficient ngspice drops, and its true value ran from 82 kohm at ss_hot to 159 kohm at ss_cold, so transimpedance_true reached 102.7 dBohm. RF is now about 48 kohm of res_xhigh_po in series with about 74 kohm of res_high_po, whose positive coefficient ngspice keeps. The true value runs from 98 to 145 kohm, and transimpedance_true from 97.9 to 102.2 dBohm. The ac and noise benches scale the res_xhigh_po body alone by its coefficient, taken from the corner's sheet resistance.

**Operating points at -40 C stall.** At ff_cold the ac, noise and stability benches' operating point from the settled transient failed by Newton, gmin and source stepping, and the transient operating point that followed ran for over 10 minutes. The stack's floating nodes (XP1, XP2 and the ladder wells) carry femtoamperes at -40 C, so the Jacobian there is nearly singular. The nodeset files now carry ``.options gmin=1e-10 itl1=500``, a junction conductance of 100 pS. The op_error_mv figure holds the result to the settled transient (0.67 mV at ff_cold).

**Loop gain lost at ff and 105 C.** At the crossings ff, 105 C, 1.62 V and ff, 105 C, 1.8 V with res and cap high, the high range gave 93.1 and 93.5 dBohm with 1.3 to 1.4 MHz of bandwidth. The lvt devices' thresholds fall to about 0.25 V there, and VOUT (0.44 V) sits above MPC's gate on VSS by more than its threshold, so MPC ran in triode and starved MP of drain voltage (MP 0.17 V of Vds, intrinsic gain under 2). A regular-threshold MPC (first attempt) put Y at 1.16 V through its body effect and left MP with 40 mV. A larger CF for more phase margin (second attempt) sent the ff_cold high-range transient into the false state of RF (VOUT at 3.1 V) and lost bandwidth at ff, 105 C, so it was undone. MP and MPC at L = 0.5 um, MPC twice as wide and X lowered to about 0.17 V by a shorter RCASCODE (third attempt) give 98.2 dBohm with 4.0 MHz and 99.3 dBohm with 3.8 MHz at the two crossings (ac bench, schematic receive path). The extra loop gain raised the transimpedance at ss_cold, so RFH is about 4 kohm shorter. The high-range phase margin at ss_cold fell from 58 to 50 degrees. The bandwidth at ff, 105 C with res and cap high still misses 4 MHz, because the transducer's series branch at resonance takes the echo current where the loop gain is low, and the pending list carries it.

Integration
-----------

**Double clock edges.** The adc_bridge's unknown band made Icarus see each clock edge twice, which gave 6-clock and 4-clock pulses. The bridge's two thresholds are both vdd/2.

**Integer division.** ``measure::crossings`` and ``measure::at`` divided integers on integer inputs. Both convert to double, and a test holds it.

**Quoted instance parameters.** ``stress::devices`` split xschem's quoted expressions (``ad='int((nf+1)/2) * W/nf * 0.29'``) into words. Quoted groups are collapsed first, with a test case.

**Non-finite figures passed.** The stability post printed ``nan`` and garbled unity-gain frequencies as figures, because ``string is double`` accepts ``nan``. Every figure now goes through ``measure::figure``, which rejects them.

**Raw files with many vectors read slowly.** ``measure::read_raw`` split the interleaved values with one pass over all of them for each vector, so its time grew with the square of the vector count, and the burst raw file with 92 vectors took 15 s to read. It now splits them in one pass, in 0.5 s.

**Startup read through trapezoidal ringing.** After MBX2, MSK1 and MSB2 changed, the startup bench gave 20.1 us at ss_cold against 5.8 us before, with every node settled: the trapezoidal rule rang the interlock's logic nodes from one 20 ns step to the next, and the supply current alternated between 246 and 273 uA about a settled mean of 260 uA, the same mean as before the change. The bench now integrates with gear, and gives 4.99 us at ss_cold both with and without the change (signoff sim of each, extracted stack).

Sequencer
---------

**No quiet clocks between transmit and receive.** The first sequencer went from the guard after the burst straight into receive, and from receive straight to tx_low, so rx and a tx input changed on the same clock edge. It now holds two clocks (48 ns) with neither tx input nor rx asserted at each change, in both directions. A reset in receive keeps them too, because tx_low waits for rx to have been low after three clock edges in a row, while tx_high is cleared at once and tx_low takes over at once from a high half.

**A fire just after reset was lost.** With the bench's seed 4, a fire that rose in the clock after the synchroniser left reset started no burst, and the bench expected one. The synchroniser is held high in reset, which is what makes a fire raised during reset start nothing, so a rising edge counts only once fire has been sampled low after reset. The design keeps this rule, and the bench's model now follows it.

**Both sides on in the bench's channel model.** The first model of the interlock used transport delays, so a reset 1.8 ns after tx_high rose still turned the PMOS side on after the NMOS side had been enabled, and the model reported both sides on for 1 ns. The model now uses inertial delays, as the shifters filter an enable shorter than their own delay.

**One clock of power-up reset is not enough.** At power-up rx and its history flops are unknown, and tx_low is known only after the second clock edge in reset. The reset test fails with rst_n held for one edge (two unknown samples) and passes with 2, 3 and 8 edges, so the power-up reset must last at least two clock edges. rx_quiet has no reset and is known only on the third edge, so tx_low is set on the third edge, and the datasheet asks for three.

**The co-simulation stopped at ss_cold.** With the new sequencer the channel bench stopped at ss_cold, 240.8 ns into the run, with "time reversal in Icarus Shim VPI". The sequencer's outputs now change on the first clock edges in reset, while vdd still ramps, and d_cosim cut the timestep to 3.3 ps (a third of its 10 ps output delay) past the change, which ngspice then undercut. Icarus can't step back. The output delay of d_cosim is now 100 ps, a flop's clock-to-output delay in size, and the run completes at every corner.

Layout
------

**The 16 V devices leave the signoff flow.** Magic writes the PDK's own nfet_g5v0d16v0 cells to GDS without their extended-drain marker (EDID, 81/57), and reads such a GDS back as an nfet_g5v0d10v5 of L = 0.93 um with source and drain joined. Magic's rules on that GDS then saw the drift n-well as a plain n-well (nwell.1, diff/tap.9), and the match failed on every 16 V device. The layout script now adds the marker to the GDS over each drift region, and the GDS is clean and extracts these devices as nfet_g5v0d16v0.

**16 V gates drawn longer than the schematic's.** The schematic's g5v0d16v0 devices were at L = 0.7 um, which rule denmos.1 (1.05 um) does not allow, so the generator drew them longer and the match failed on their length. A first own extraction restated the drawn gate as 0.7 um, which hid the difference. The five devices of the stack are now L = 1.06 um in the schematic and in the layout, inside the range of the PDK's continuous model, and the own extraction carries the drawn length.

**Substrate named after a port.** The first own extraction, taken from the hierarchical cell, joined the substrate to VQ and marked it floating, so every well and wire capacitance to the substrate landed on VQ (0.48 pF from G3 alone). The cell is now flattened before it is extracted, and the substrate is VSS.

**Ladder wells joined to their elements.** In the first drawing the source bars of the ladder devices ran past the ring into the neighbouring dummy, which joined W1 to G3 and W2 to VHALF. The extraction showed it at once, and a bar now ends at its own ring.

**Wiring on GCN raised the cut-pair stress.** With CGC at the far end of the capacitor row, the GCN track ran about 245 um and GCN carried about 70 fF, and MCN reached 6.48 V of Vgs at the first edge after receive (burst bench at tt and vhv 12.6 V, extracted stack), against 4.97 V on the schematic. CGC was moved beside the cut pair, then MGC, and the GCN track got an empty track on each side. The GCN hold through GQ added since puts MNQ's isolated p-well on GCN through its deep n-well, about 50 fF of junction, and GCN now carries about 117 fF. The extracted stack gives 5.47 V (MCN) at tt and vhv 12.6 V against 5.18 V (MP2) on the schematic, so the stress row stays pending.

**Cut-pair gate short of G3.** With CGC at 10 by 10 um against about 0.12 pF of junction and wiring on GCN, GCN rose by only two thirds of G3's step at every rising edge, and MCN held 5.71 V of Vgs at ff_cold and vhv 12.6 V (burst bench, extracted stack), worst at the first edge after receive, where VQ had sagged. CGC is now 18 by 18 um, placed in the upper capacitor row beside CLT because its old place had no room, which lengthens GCN's track by about 35 um. MCN falls to 4.87 V or less at every corner, and MP2 at the first edge of a burst is the worst device again: 5.19 V at tt, 5.26 V at ss_hot, 5.11 V at ss_cold and 5.16 V at ff_cold, all at 12.6 V (fifth attempt at the stress row).

**Foot switch source bar left open.** The foot switch's source bar (metal2) ended 0.7 um short of the via stack of its pin, so its sources reached VSS only through the substrate tap of its ring. Netgen matched the netlists, and the signoff match refused the device. The bar now runs under the pin.

**Ladder well switches joined only through the well.** Each ladder well (W1, W2) had no track, so its two well switches reached each other only through the n-well. A metal3 strap now joins them.

**Results moved between two builds of the same layout.** Two whole runs of the same commit gave the conflict bench 17.1 V and 5.60 V at ff_cold, because Magic lists the extracted capacitors in a different order from one build to the next, and the order moves ngspice's timestep at marginal points. The own extraction now writes its devices and capacitors in a fixed order, so a build is repeatable. The 17.1 V reading (the input through MKF 15 ns after rx_reset fell) has the signature of the false state of RF described under Pulser ("Preamplifier input at 16 V in receive"), which the capacitor order can steer the operating point into.

**16 V PMOS drains on the substrate.** The first extraction with MSB1, MSB2 and MGH drawn joined B1, B2 and GCN to VSS. The drift p-well of a pfet_g5v0d16v0 is a hole in the device's own n-well, so with nothing under it the drain is the substrate, while the PDK's model carries the drain as a pw2dn diode to the body. The generator draws no deep n-well. Each pfet_g5v0d16v0 now sits on a deep n-well with an n-well ring that joins the device's well, so the drift p-well is isolated on the body and the match finds B1, B2 and GCN.

**Drift p-well under the HV n-well spacing.** Magic's full rules on the written GDS then found nwell.8 (HV n-well spacing under 2.0 um) across the drift p-well of each pfet_g5v0d16v0. The generator draws that p-well 1.68 um wide, and Magic reads it back from the GDS as 1.63 um. The layout script's own check had passed because it used Magic's default rule set, which leaves nwell.8 out. No extent of the extended-drain marker helped, and the guard ring stands too close to the drift to widen it. The left side of the guard ring and the n-well strip beside the drift are now taken out of the generated cell, so the drift runs out to the n-well ring over the deep n-well (about 2.5 um), and the script checks with the full rules. The same generator breaks diff/tap.19 when the bottom gate contact is left off, so these devices keep both gate contacts.

**Drops of MRX2 over CTOP.** MRX2, placed right of MRP2 in the bias row, had its metal4 drops to the channel pass over CTOP's top plate, and LVS found OUT shorted to RXH and VQ. It now sits under the bias row at the left, clear of every capacitor plate, which adds about 7,400 um2 to the bounding box.

Model
-----

**Probes upset the settled transient at ff_cold.** With zero-volt current probes in the preamplifier and beside the transducer, the model bench's receive transient at ff_cold settled with FOOT at 17.1 V and VOUT at -0.14 V, while the ac bench's circuit settled at 0.56 V. The probes change nothing but the order of the matrix, so the settling point is marginal there, as the FOOT excursions on the pending list also suggest. The transient now runs on the plain cells, as the ac bench's does, and only the operating point and the ac runs see the probes.

**Newton stalls on the probes' nodes.** The probed operating point at ff_cold then failed gmin and source stepping and fell back to a transient operating point with VOUT at 8 mV, because the probes' own nodes had no nodesets. Each probe node now starts at the settled voltage of its partner, and the bench fails if ngspice falls back to a transient operating point.

**Noisy transducer in the model's noise.** The model's first input-referred noise at tt read 1775 fA/rtHz, because its deck used the transducer with its noisy 6 kohm. It now uses the noise bench's quiet transducer and gives 621 fA/rtHz, against 682 from the noise bench, which also counts the bias path and the rails.

**Output limits read from the slope.** Taking the output limits where the slope of VOUT against a current ramp fell to half gave 0.76 V on the high range at tt, because ngspice's res_xhigh_po body makes the high range expand before it clips, and the slope wanders. The limits are now the lowest and highest VOUT over the ramp, whose ends must be flat. The low range's first 60 uA ramp still left VOUT moving at ff_cold with the planted fault applied, so the ramps now peak at 20 uA (high) and 90 uA (low).

**Gate capacitance split below zero at -40 C.** With MP and MPC at L = 0.5 um the model bench stopped at ss_cold and ff_cold with "Parameter c_gate is out of bounds": the split of the gate capacitance between ground and the PMOS source, taken from the gate current at 1 kHz and 31.6 MHz, put -0.75 pF to ground and 2.07 pF to the source. Where the split goes below zero the bench now puts the whole gate capacitance at the high end on the source side, and the model meets the transistors within 0.08 dB at both corners.

