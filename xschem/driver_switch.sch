v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=OUT}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=FOOT}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=H1}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=G1}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=RXH}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=MFG}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VQ}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=VMID}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=VHALF}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=VHVL}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=VHV}
C {devices/iopin.sym} -400 -180 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP1 L=0.5 W=30 nf=2 mult=1 ad=9 as=18 pd=31.2 ps=62.4 nrd=0.02 nrs=0.02 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=XP1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=H1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VHV}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VHV}
T {narrow, so its drive sets the rising edge current} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MP2 L=0.5 W=400 nf=12 mult=1 ad=120 as=140 pd=407.2 ps=475.0667 nrd=0.0015 nrs=0.0015 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=XP2}
C {devices/lab_pin.sym} 500 0 0 0 {name=l8 sig_type=std_logic lab=VHVL}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=XP1}
C {devices/lab_pin.sym} 540 0 0 0 {name=l10 sig_type=std_logic lab=XP1}
T {wide for a low vgs at the edge current} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MP3 L=0.5 W=400 nf=12 mult=1 ad=120 as=140 pd=407.2 ps=475.0667 nrd=0.0015 nrs=0.0015 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l14 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l15 sig_type=std_logic lab=XP2}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l16 sig_type=std_logic lab=XP2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CXP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l19 sig_type=std_logic lab=VHV}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l20 sig_type=std_logic lab=XP1}
T {slows xp1 against xp2 at the edges, so mp1 and mp2 share the swing, and holds xp1 near 0.68 vhv with cxpl on a vhv ramp} 1590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=MN3 L=0.5 W=200 nf=8 mult=1 ad=60 as=75 pd=204.8 ps=256 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l21 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 220 0 0 {name=l22 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 20 250 0 0 {name=l23 sig_type=std_logic lab=XN3}
C {devices/lab_pin.sym} 20 220 0 0 {name=l24 sig_type=std_logic lab=XN3}
T {wide for a low vgs at the edge current} 30 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 220 0 0 {name=MN2 L=0.5 W=200 nf=8 mult=1 ad=60 as=75 pd=204.8 ps=256 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 190 0 0 {name=l27 sig_type=std_logic lab=XN3}
C {devices/lab_pin.sym} 500 220 0 0 {name=l28 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 540 250 0 0 {name=l29 sig_type=std_logic lab=XN2}
C {devices/lab_pin.sym} 540 220 0 0 {name=l30 sig_type=std_logic lab=XN2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 220 0 0 {name=MN1 L=0.5 W=10 nf=2 mult=1 ad=3 as=6 pd=11.2 ps=22.4 nrd=0.06 nrs=0.06 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l33 sig_type=std_logic lab=XN2}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l34 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l35 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l36 sig_type=std_logic lab=FOOT}
T {narrow, so its drive sets the falling edge current} 1070 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 220 0 0 {name=MN4 L=0.5 W=100 nf=4 mult=1 ad=30 as=45 pd=102.4 ps=153.6 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 190 0 0 {name=l39 sig_type=std_logic lab=XN2}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l40 sig_type=std_logic lab=RXH}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l41 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l42 sig_type=std_logic lab=FOOT}
T {receive partner of mn1 for a low switch resistance} 1590 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=CXN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 410 0 0 {name=l45 sig_type=std_logic lab=XN2}
C {devices/lab_pin.sym} 0 470 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {same for xn2} 30 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=MF L=0.15 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 410 0 0 {name=l47 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} 240 440 0 0 {name=l48 sig_type=std_logic lab=MFG}
C {devices/lab_pin.sym} 280 470 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 440 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {foot switch, under 10 ohm} 290 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 660 0 0 {name=MCN L=0.5 W=2 nf=1 mult=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} -20 660 0 0 {name=l52 sig_type=std_logic lab=GCN}
C {devices/lab_pin.sym} 20 690 0 0 {name=l53 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 660 0 0 {name=l54 sig_type=std_logic lab=OUT}
T {ladder cut, p-well on the out side} 30 700 0 0 0.2 0.2 {}
T {p-well to deep n-well diodes of the nmos are not drawn. the kit's diode_pw2dn has no series resistance parameter and stalls the transient wherever its anode is off ground} 30 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 660 0 0 {name=MCP L=0.5 W=2 nf=1 mult=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 690 0 0 {name=l57 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 500 660 0 0 {name=l58 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 540 630 0 0 {name=l59 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 540 660 0 0 {name=l60 sig_type=std_logic lab=LT}
T {off in receive since g3 equals lt} 550 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 660 0 0 {name=CLT model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l63 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1040 690 0 0 {name=l64 sig_type=std_logic lab=LT}
T {keeps lt on out while the cut pair is off mid-edge} 1070 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 880 0 0 {name=MA1 L=20 W=0.5 nf=1 mult=1 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 0 {name=l65 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} -20 880 0 0 {name=l66 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 20 850 0 0 {name=l67 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 20 880 0 0 {name=l68 sig_type=std_logic lab=W1}
T {long, about 1 uA at 3 V} 30 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 880 0 0 {name=MB1 L=20 W=0.5 nf=1 mult=1 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 910 0 0 {name=l69 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 240 880 0 0 {name=l70 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 280 850 0 0 {name=l71 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 280 880 0 0 {name=l72 sig_type=std_logic lab=W1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 880 0 0 {name=MS1 L=0.5 W=0.42 nf=1 mult=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 nrd=1.4286 nrs=1.4286 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 910 0 0 {name=l73 sig_type=std_logic lab=W1}
C {devices/lab_pin.sym} 500 880 0 0 {name=l74 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 540 850 0 0 {name=l75 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 540 880 0 0 {name=l76 sig_type=std_logic lab=W1}
T {well switch} 550 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 880 0 0 {name=MT1 L=0.5 W=0.42 nf=1 mult=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 nrd=1.4286 nrs=1.4286 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 910 0 0 {name=l77 sig_type=std_logic lab=W1}
C {devices/lab_pin.sym} 760 880 0 0 {name=l78 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 800 850 0 0 {name=l79 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 800 880 0 0 {name=l80 sig_type=std_logic lab=W1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 880 0 0 {name=MA2 L=20 W=0.5 nf=1 mult=1 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 910 0 0 {name=l85 sig_type=std_logic lab=VHALF}
C {devices/lab_pin.sym} 1540 880 0 0 {name=l86 sig_type=std_logic lab=VHALF}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l87 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l88 sig_type=std_logic lab=W2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 880 0 0 {name=MB2 L=20 W=0.5 nf=1 mult=1 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1840 910 0 0 {name=l89 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1800 880 0 0 {name=l90 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1840 850 0 0 {name=l91 sig_type=std_logic lab=VHALF}
C {devices/lab_pin.sym} 1840 880 0 0 {name=l92 sig_type=std_logic lab=W2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1100 0 0 {name=MS2 L=0.5 W=0.42 nf=1 mult=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 nrd=1.4286 nrs=1.4286 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l93 sig_type=std_logic lab=W2}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l94 sig_type=std_logic lab=VHALF}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l95 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l96 sig_type=std_logic lab=W2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1100 0 0 {name=MT2 L=0.5 W=0.42 nf=1 mult=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 nrd=1.4286 nrs=1.4286 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 1130 0 0 {name=l97 sig_type=std_logic lab=W2}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l98 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 280 1070 0 0 {name=l99 sig_type=std_logic lab=VHALF}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l100 sig_type=std_logic lab=W2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=CTOP model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l105 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l106 sig_type=std_logic lab=G3}
T {bridge, larger than cbot by the gate load of g3} 30 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1320 0 0 {name=CBOT model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 1290 0 0 {name=l107 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 260 1350 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d16v0.sym} 520 1320 0 0 {name=MHQ L=1.06 W=50 nf=1 mult=1 ad=1e-3 as=14 pd=1e-3 ps=100.6 nrd=0.012 nrs=0.012 sa=0 sb=0 sd=0 model=nfet_g5v0d16v0 spiceprefix=X}
C {devices/lab_pin.sym} 540 1290 0 0 {name=l109 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 500 1320 0 0 {name=l110 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 540 1350 0 0 {name=l111 sig_type=std_logic lab=VQ}
C {devices/lab_pin.sym} 540 1320 0 0 {name=l112 sig_type=std_logic lab=VQ}
T {holds g3 at vq whenever g1 is on, wide so that g3 stays quiet in receive} 550 1360 0 0 0.2 0.2 {}
T {ad and pd of 1e-3 on the g5v0d16v0 devices: the kit's drain diodes inside them stall the transient at their drawn area, and at zero area the operating point starts from nan.
mgc's drain junction is drawn as dgc. mhq's is left out, since a kit junction diode with its anode off ground (here vq) stalls it too L is 1.06 um, just over the shortest extended-drain gate that can be drawn (denmos.1, 1.05 um).} 550 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d16v0.sym} 780 1320 0 0 {name=MGC L=1.06 W=5 nf=1 mult=1 ad=1e-3 as=1.4 pd=1e-3 ps=10.6 nrd=0.12 nrs=0.12 sa=0 sb=0 sd=0 model=nfet_g5v0d16v0 spiceprefix=X}
C {devices/lab_pin.sym} 800 1290 0 0 {name=l113 sig_type=std_logic lab=GCN}
C {devices/lab_pin.sym} 760 1320 0 0 {name=l114 sig_type=std_logic lab=RXH}
C {devices/lab_pin.sym} 800 1350 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 1320 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {opens the cut in receive} 810 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1540 0 0 {name=CGC model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
T {large against the gate, junction and wiring load of gcn (about 0.12 pF as drawn), so gcn follows g3 to within a volt in the high half} 550 1580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1510 0 0 {name=l137 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 520 1570 0 0 {name=l138 sig_type=std_logic lab=GCN}
C {sky130_fd_pr/nfet_g5v0d16v0.sym} 0 1980 0 0 {name=MHP1 L=1.06 W=10 nf=1 mult=1 ad=1e-3 as=2.8 pd=1e-3 ps=20.6 nrd=0.06 nrs=0.06 sa=0 sb=0 sd=0 model=nfet_g5v0d16v0 spiceprefix=X}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l200 sig_type=std_logic lab=VHV}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l201 sig_type=std_logic lab=VHVL}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l202 sig_type=std_logic lab=XP1}
C {devices/lab_pin.sym} 20 1980 0 0 {name=l203 sig_type=std_logic lab=XP1}
T {keeps xp1 from sagging below vhvl on well leakage while the pmos side is off, 20 nA at 0.45 V of vgs and 105 C} 30 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d16v0.sym} 520 1980 0 0 {name=MHP2 L=1.06 W=10 nf=1 mult=1 ad=1e-3 as=2.8 pd=1e-3 ps=20.6 nrd=0.06 nrs=0.06 sa=0 sb=0 sd=0 model=nfet_g5v0d16v0 spiceprefix=X}
C {devices/lab_pin.sym} 540 1950 0 0 {name=l204 sig_type=std_logic lab=VHV}
C {devices/lab_pin.sym} 500 1980 0 0 {name=l205 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 540 2010 0 0 {name=l206 sig_type=std_logic lab=XP2}
C {devices/lab_pin.sym} 540 1980 0 0 {name=l207 sig_type=std_logic lab=XP2}
T {same for xp2 against g3} 550 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1980 0 0 {name=MPQ L=0.5 W=2 nf=1 mult=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1950 0 0 {name=l208 sig_type=std_logic lab=VQ}
C {devices/lab_pin.sym} 1020 1980 0 0 {name=l209 sig_type=std_logic lab=RXH}
C {devices/lab_pin.sym} 1060 2010 0 0 {name=l210 sig_type=std_logic lab=GQ}
C {devices/lab_pin.sym} 1060 1980 0 0 {name=l211 sig_type=std_logic lab=VQ}
T {opens the gcn hold in receive} 1070 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d16v0.sym} 1560 1980 0 0 {name=MNQ L=1.06 W=5 nf=1 mult=1 ad=1e-3 as=1.4 pd=1e-3 ps=10.6 nrd=0.12 nrs=0.12 sa=0 sb=0 sd=0 model=nfet_g5v0d16v0 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1950 0 0 {name=l212 sig_type=std_logic lab=GCN}
C {devices/lab_pin.sym} 1540 1980 0 0 {name=l213 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1580 2010 0 0 {name=l214 sig_type=std_logic lab=GQ}
C {devices/lab_pin.sym} 1580 1980 0 0 {name=l215 sig_type=std_logic lab=GQ}
T {brings gcn to vq with g1 before the first edge after receive, drift side on gcn} 1590 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=CBH model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l216 sig_type=std_logic lab=VHV}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l217 sig_type=std_logic lab=G3}
T {part of cbot returned to vhv, so g3 follows 0.27 vhv while vhv ramps with out at rest} 30 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2200 0 0 {name=CXPL model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2170 0 0 {name=l218 sig_type=std_logic lab=XP1}
C {devices/lab_pin.sym} 520 2230 0 0 {name=l219 sig_type=std_logic lab=VSS}
T {cxp split against vss as xp1 rests near 0.68 vhv, so a vhv ramp leaves no charge on xp1 to leak through the off stack into out} 550 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2200 0 0 {name=CXP2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2170 0 0 {name=l220 sig_type=std_logic lab=VHV}
C {devices/lab_pin.sym} 1040 2230 0 0 {name=l221 sig_type=std_logic lab=XP2}
T {xp2 divided between vhv and its junctions near 0.3 vhv, so a vhv ramp leaves it near g3 rather than under it} 1070 2240 0 0 0.2 0.2 {}
