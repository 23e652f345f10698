v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {narrow, so its drive sets the rising edge current} 110 -690 0 0 0.2 0.2 {}
T {wide for a low vgs at the edge current} 110 -530 0 0 0.2 0.2 {}
T {wide for a low vgs at the edge current} 110 -370 0 0 0.2 0.2 {}
T {wide for a low vgs at the edge current} 110 -210 0 0 0.2 0.2 {}
T {narrow, so its drive sets the falling edge current} 110 110 0 0 0.2 0.2 {}
T {receive partner of mn1 for
a low switch resistance} 630 110 0 0 0.2 0.2 {}
T {same as cxp, for xn2} 1000 60 0 0 0.2 0.2 {}
T {foot switch, under 10 ohm} 110 270 0 0 0.2 0.2 {}
T {p-well to deep n-well diodes of the nmos are not drawn. the
kit's diode_pw2dn has no series resistance parameter and
stalls the transient wherever its anode is off ground} 110 340 0 0 0.2 0.2 {}
T {long, about 1 uA at 3 V} -1530 -360 0 0 0.2 0.2 {}
T {well switch} -1210 -500 0 0 0.2 0.2 {}
T {ladder cut, p-well on
the out side} -1460 -565 0 0 0.2 0.2 {}
T {off in receive
since g3 equals lt} -1200 -565 0 0 0.2 0.2 {}
T {keeps lt on out while the
cut pair is off mid-edge} -1005 -560 0 0 0.2 0.2 {}
T {holds g3 at vq whenever g1 is on,
wide so that g3 stays quiet in
receive} -510 -240 0 0 0.2 0.2 {}
T {opens the gcn hold in receive} -510 -110 0 0 0.2 0.2 {}
T {brings gcn to vq with g1 before the
first edge after receive, drift side
on gcn} -510 30 0 0 0.2 0.2 {}
T {opens the cut in receive} -510 150 0 0 0.2 0.2 {}
T {large against the gate, junction and
wiring load of gcn (about 0.12 pF as
drawn), so gcn follows g3 to within a
volt in the high half} -400 -70 0 0 0.2 0.2 {}
T {ad and pd of 1e-3 on the g5v0d16v0 devices: the kit's drain
diodes inside them stall the transient at their drawn area,
and at zero area the operating point starts from nan. no
separate drain junction diode is drawn either, since LVS has
no partner for one, and a kit junction diode with its anode
off ground (vq at mhq) stalls the transient too. L is 1.06 um,
just over the shortest extended-drain gate that can be drawn
(denmos.1, 1.05 um).} -510 220 0 0 0.2 0.2 {}
N -1780 -760 -200 -760 {lab=VHV}
N -1780 360 -820 360 {lab=VSS}
N 20 -680 50 -680 {lab=VHV}
N 50 -720 50 -680 {lab=VHV}
N 20 -720 50 -720 {lab=VHV}
N 20 -720 20 -710 {lab=VHV}
N 20 -760 20 -720 {lab=VHV}
N -40 -680 -20 -680 {lab=H1}
N 20 -520 50 -520 {lab=XP1}
N 50 -560 50 -520 {lab=XP1}
N 20 -560 50 -560 {lab=XP1}
N 20 -560 20 -550 {lab=XP1}
N 20 -650 20 -600 {lab=XP1}
N 20 -600 20 -560 {lab=XP1}
N -40 -520 -20 -520 {lab=VHVL}
N 20 -360 50 -360 {lab=XP2}
N 50 -400 50 -360 {lab=XP2}
N 20 -400 50 -400 {lab=XP2}
N 20 -400 20 -390 {lab=XP2}
N 20 -490 20 -440 {lab=XP2}
N 20 -440 20 -400 {lab=XP2}
N 20 -330 20 -280 {lab=OUT}
N 20 -280 20 -230 {lab=OUT}
N 20 -280 2000 -280 {lab=OUT}
N 20 -200 50 -200 {lab=XN3}
N 50 -200 50 -160 {lab=XN3}
N 20 -160 50 -160 {lab=XN3}
N 20 -170 20 -160 {lab=XN3}
N -80 -360 -20 -360 {lab=G3}
N -80 -360 -80 -280 {lab=G3}
N -80 -200 -20 -200 {lab=G3}
N 20 -160 20 -120 {lab=XN3}
N 20 -40 50 -40 {lab=XN2}
N 50 -40 50 0 {lab=XN2}
N 20 0 50 0 {lab=XN2}
N 20 -10 20 0 {lab=XN2}
N -40 -40 -20 -40 {lab=VMID}
N 20 0 20 40 {lab=XN2}
N 20 40 20 90 {lab=XN2}
N 20 120 50 120 {lab=FOOT}
N 50 120 50 160 {lab=FOOT}
N 20 160 50 160 {lab=FOOT}
N 20 150 20 160 {lab=FOOT}
N -40 120 -20 120 {lab=G1}
N 20 40 300 40 {lab=XN2}
N 540 40 540 90 {lab=XN2}
N 540 120 570 120 {lab=FOOT}
N 570 120 570 160 {lab=FOOT}
N 540 160 570 160 {lab=FOOT}
N 540 150 540 160 {lab=FOOT}
N 480 120 500 120 {lab=RXH}
N 20 160 20 200 {lab=FOOT}
N 20 200 20 250 {lab=FOOT}
N 540 160 540 200 {lab=FOOT}
N 20 200 540 200 {lab=FOOT}
N 540 200 2000 200 {lab=FOOT}
N 540 40 900 40 {lab=XN2}
N 900 100 900 120 {lab=VSS}
N 900 120 920 120 {lab=VSS}
N 20 280 50 280 {lab=VSS}
N 50 280 50 320 {lab=VSS}
N 20 320 50 320 {lab=VSS}
N 20 310 20 320 {lab=VSS}
N 20 320 20 360 {lab=VSS}
N -40 280 -20 280 {lab=MFG}
N 20 -600 300 -600 {lab=XP1}
N 500 -760 500 -660 {lab=VHV}
N 1120 -760 1120 -660 {lab=VHV}
N 1120 -630 1150 -630 {lab=XP1}
N 1150 -630 1150 -590 {lab=XP1}
N 1120 -590 1150 -590 {lab=XP1}
N 1120 -600 1120 -590 {lab=XP1}
N 1060 -630 1080 -630 {lab=VHVL}
N 20 -440 300 -440 {lab=XP2}
N 1740 -760 1740 -500 {lab=VHV}
N 1740 -470 1770 -470 {lab=XP2}
N 1770 -470 1770 -430 {lab=XP2}
N 1740 -430 1770 -430 {lab=XP2}
N 1740 -440 1740 -430 {lab=XP2}
N 1680 -470 1700 -470 {lab=G3}
N -1540 -520 -1540 -430 {lab=LT}
N -1540 -370 -1540 -280 {lab=G3}
N -1600 -400 -1580 -400 {lab=G3}
N -1600 -400 -1600 -280 {lab=G3}
N -1300 -520 -1300 -490 {lab=LT}
N -1300 -430 -1300 -400 {lab=W1}
N -1360 -460 -1340 -460 {lab=G3}
N -1300 -310 -1300 -280 {lab=G3}
N -1300 -400 -1300 -370 {lab=W1}
N -1360 -340 -1340 -340 {lab=LT}
N -1300 -460 -1270 -460 {lab=W1}
N -1270 -460 -1270 -400 {lab=W1}
N -1300 -400 -1270 -400 {lab=W1}
N -1300 -340 -1270 -340 {lab=W1}
N -1270 -400 -1270 -340 {lab=W1}
N -1120 -520 -1120 -430 {lab=LT}
N -1120 -370 -1120 -280 {lab=G3}
N -1080 -400 -1060 -400 {lab=LT}
N -1060 -520 -1060 -400 {lab=LT}
N -1540 -400 -1420 -400 {lab=W1}
N -1270 -400 -1120 -400 {lab=W1}
N -1540 -280 -1540 -190 {lab=G3}
N -1540 -130 -1540 -40 {lab=VHALF}
N -1600 -160 -1580 -160 {lab=VHALF}
N -1600 -160 -1600 -40 {lab=VHALF}
N -1300 -280 -1300 -250 {lab=G3}
N -1300 -190 -1300 -160 {lab=W2}
N -1360 -220 -1340 -220 {lab=VHALF}
N -1300 -70 -1300 -40 {lab=VHALF}
N -1300 -160 -1300 -130 {lab=W2}
N -1360 -100 -1340 -100 {lab=G3}
N -1300 -220 -1270 -220 {lab=W2}
N -1270 -220 -1270 -160 {lab=W2}
N -1300 -160 -1270 -160 {lab=W2}
N -1300 -100 -1270 -100 {lab=W2}
N -1270 -160 -1270 -100 {lab=W2}
N -1120 -280 -1120 -190 {lab=G3}
N -1120 -130 -1120 -40 {lab=VHALF}
N -1080 -160 -1060 -160 {lab=G3}
N -1060 -280 -1060 -160 {lab=G3}
N -1540 -160 -1420 -160 {lab=W2}
N -1270 -160 -1120 -160 {lab=W2}
N -1620 -280 -1600 -280 {lab=G3}
N -1780 -40 -1600 -40 {lab=VHALF}
N -1500 -590 -1470 -590 {lab=OUT}
N -1470 -630 -1470 -590 {lab=OUT}
N -1500 -630 -1470 -630 {lab=OUT}
N -1500 -630 -1500 -620 {lab=OUT}
N -1500 -660 -1500 -630 {lab=OUT}
N -1500 -560 -1500 -520 {lab=LT}
N -1560 -590 -1540 -590 {lab=GCN}
N -1240 -660 -1240 -620 {lab=OUT}
N -1240 -590 -1210 -590 {lab=LT}
N -1210 -590 -1210 -550 {lab=LT}
N -1240 -550 -1210 -550 {lab=LT}
N -1240 -560 -1240 -550 {lab=LT}
N -1240 -550 -1240 -520 {lab=LT}
N -1300 -590 -1280 -590 {lab=G3}
N -1020 -660 -1020 -620 {lab=OUT}
N -1020 -560 -1020 -520 {lab=LT}
N -1560 -660 -1500 -660 {lab=OUT}
N -1580 -520 -1540 -520 {lab=LT}
N -820 -660 -820 -340 {lab=OUT}
N -620 -280 -620 -260 {lab=G3}
N -620 -230 -590 -230 {lab=VQ}
N -590 -230 -590 -190 {lab=VQ}
N -620 -190 -590 -190 {lab=VQ}
N -620 -200 -620 -190 {lab=VQ}
N -670 -230 -660 -230 {lab=G1}
N -620 -100 -590 -100 {lab=VQ}
N -590 -140 -590 -100 {lab=VQ}
N -620 -140 -590 -140 {lab=VQ}
N -620 -140 -620 -130 {lab=VQ}
N -620 -190 -620 -160 {lab=VQ}
N -620 -160 -620 -140 {lab=VQ}
N -650 -160 -620 -160 {lab=VQ}
N -670 -100 -660 -100 {lab=RXH}
N -620 40 -590 40 {lab=GQ}
N -590 0 -590 40 {lab=GQ}
N -620 0 -590 0 {lab=GQ}
N -620 0 -620 10 {lab=GQ}
N -620 -70 -620 -30 {lab=GQ}
N -670 40 -660 40 {lab=G1}
N -620 70 -620 100 {lab=GCN}
N -620 100 -620 130 {lab=GCN}
N -620 160 -590 160 {lab=VSS}
N -590 160 -590 200 {lab=VSS}
N -620 200 -590 200 {lab=VSS}
N -620 190 -620 200 {lab=VSS}
N -620 200 -620 360 {lab=VSS}
N -670 160 -660 160 {lab=RXH}
N -200 -280 -200 10 {lab=G3}
N -200 70 -200 100 {lab=GCN}
N -560 100 -200 100 {lab=GCN}
N 1480 -760 1740 -760 {lab=VHV}
N 500 -760 1120 -760 {lab=VHV}
N -200 -760 20 -760 {lab=VHV}
N -820 360 -620 360 {lab=VSS}
N -80 -280 -80 -200 {lab=G3}
N 20 -120 20 -70 {lab=XN3}
N 300 40 540 40 {lab=XN2}
N 300 -600 500 -600 {lab=XP1}
N 300 -440 1480 -440 {lab=XP2}
N -1420 -400 -1300 -400 {lab=W1}
N -1420 -160 -1300 -160 {lab=W2}
N -820 -280 -620 -280 {lab=G3}
N -1120 -280 -1060 -280 {lab=G3}
N -1300 -280 -1120 -280 {lab=G3}
N -1540 -280 -1300 -280 {lab=G3}
N -1600 -280 -1540 -280 {lab=G3}
N -1300 -40 -1120 -40 {lab=VHALF}
N -1600 -40 -1540 -40 {lab=VHALF}
N -1240 -660 -1020 -660 {lab=OUT}
N -1500 -660 -1240 -660 {lab=OUT}
N -1060 -520 -1020 -520 {lab=LT}
N -1300 -520 -1240 -520 {lab=LT}
N -1540 -520 -1500 -520 {lab=LT}
N -620 -30 -620 0 {lab=GQ}
N -620 100 -560 100 {lab=GCN}
N 1120 -760 1480 -760 {lab=VHV}
N 20 -760 500 -760 {lab=VHV}
N -620 360 20 360 {lab=VSS}
N 800 -600 1120 -600 {lab=XP1}
N 500 -600 800 -600 {lab=XP1}
N 1480 -440 1740 -440 {lab=XP2}
N -620 -280 -200 -280 {lab=G3}
N -1060 -280 -820 -280 {lab=G3}
N -1540 -40 -1300 -40 {lab=VHALF}
N -1020 -660 -820 -660 {lab=OUT}
N -1240 -520 -1120 -520 {lab=LT}
N -1500 -520 -1300 -520 {lab=LT}
N -200 -280 -80 -280 {lab=G3}
N -1120 -520 -1060 -520 {lab=LT}
C {devices/iopin.sym} 2000 -280 0 0 {name=p1 lab=OUT}
C {devices/iopin.sym} 2000 200 0 0 {name=p2 lab=FOOT}
C {devices/ipin.sym} -1780 -680 0 0 {name=p3 lab=H1}
C {devices/ipin.sym} -1780 160 0 0 {name=p4 lab=G1}
C {devices/ipin.sym} -1780 220 0 0 {name=p5 lab=RXH}
C {devices/ipin.sym} -1780 280 0 0 {name=p6 lab=MFG}
C {devices/ipin.sym} -1780 40 0 0 {name=p7 lab=VQ}
C {devices/ipin.sym} -1780 100 0 0 {name=p8 lab=VMID}
C {devices/ipin.sym} -1780 -40 0 0 {name=p9 lab=VHALF}
C {devices/ipin.sym} -1780 -600 0 0 {name=p10 lab=VHVL}
C {devices/iopin.sym} -1780 -760 0 1 {name=p11 lab=VHV}
C {devices/iopin.sym} -1780 360 0 1 {name=p12 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -680 0 0 {name=MP1 L=0.5 W=30 nf=2 mult=1 ad=9 as=18 pd=31.2 ps=62.4 nrd=0.02 nrs=0.02 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -520 0 0 {name=MP2 L=0.5 W=400 nf=12 mult=1 ad=120 as=140 pd=407.2 ps=475.0667 nrd=0.0015 nrs=0.0015 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -360 0 0 {name=MP3 L=0.5 W=400 nf=12 mult=1 ad=120 as=140 pd=407.2 ps=475.0667 nrd=0.0015 nrs=0.0015 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -630 0 0 {name=CXP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=MN3 L=0.5 W=200 nf=8 mult=1 ad=60 as=75 pd=204.8 ps=256 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -40 0 0 {name=MN2 L=0.5 W=200 nf=8 mult=1 ad=60 as=75 pd=204.8 ps=256 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 120 0 0 {name=MN1 L=0.5 W=10 nf=2 mult=1 ad=3 as=6 pd=11.2 ps=22.4 nrd=0.06 nrs=0.06 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 120 0 0 {name=MN4 L=0.5 W=100 nf=4 mult=1 ad=30 as=45 pd=102.4 ps=153.6 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 70 0 0 {name=CXN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MF L=0.15 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1520 -590 2 1 {name=MCN L=0.5 W=2 nf=1 mult=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1260 -590 2 1 {name=MCP L=0.5 W=2 nf=1 mult=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1020 -590 0 0 {name=CLT model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1560 -400 0 0 {name=MA1 L=20 W=0.5 nf=1 mult=1 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1100 -400 2 0 {name=MB1 L=20 W=0.5 nf=1 mult=1 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1320 -460 0 0 {name=MS1 L=0.5 W=0.42 nf=1 mult=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 nrd=1.4286 nrs=1.4286 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1320 -340 2 1 {name=MT1 L=0.5 W=0.42 nf=1 mult=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 nrd=1.4286 nrs=1.4286 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1560 -160 0 0 {name=MA2 L=15.7 W=0.5 nf=1 mult=1 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1100 -160 2 0 {name=MB2 L=15.7 W=0.5 nf=1 mult=1 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1320 -220 0 0 {name=MS2 L=0.5 W=0.42 nf=1 mult=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 nrd=1.4286 nrs=1.4286 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1320 -100 2 1 {name=MT2 L=0.5 W=0.42 nf=1 mult=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 nrd=1.4286 nrs=1.4286 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -820 -310 0 0 {name=CTOP model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -820 -250 0 0 {name=CBA model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d16v0.sym} -640 -230 0 0 {name=MHQ L=1.06 W=50 nf=1 mult=1 ad=1e-3 as=14 pd=1e-3 ps=100.6 nrd=0.012 nrs=0.012 sa=0 sb=0 sd=0 model=nfet_g5v0d16v0 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d16v0.sym} -640 160 0 0 {name=MGC L=1.06 W=5 nf=1 mult=1 ad=1e-3 as=1.4 pd=1e-3 ps=10.6 nrd=0.12 nrs=0.12 sa=0 sb=0 sd=0 model=nfet_g5v0d16v0 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 40 0 0 {name=CGC model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d16v0.sym} 1100 -630 0 0 {name=MHP1 L=1.06 W=10 nf=1 mult=1 ad=1e-3 as=2.8 pd=1e-3 ps=20.6 nrd=0.06 nrs=0.06 sa=0 sb=0 sd=0 model=nfet_g5v0d16v0 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d16v0.sym} 1720 -470 0 0 {name=MHP2 L=1.06 W=10 nf=1 mult=1 ad=1e-3 as=2.8 pd=1e-3 ps=20.6 nrd=0.06 nrs=0.06 sa=0 sb=0 sd=0 model=nfet_g5v0d16v0 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -640 -100 0 0 {name=MPQ L=0.5 W=2 nf=1 mult=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d16v0.sym} -640 40 2 1 {name=MNQ L=1.06 W=5 nf=1 mult=1 ad=1e-3 as=1.4 pd=1e-3 ps=10.6 nrd=0.12 nrs=0.12 sa=0 sb=0 sd=0 model=nfet_g5v0d16v0 spiceprefix=X}
C {devices/lab_pin.sym} -40 -680 0 0 {name=l1 sig_type=std_logic lab=H1}
C {devices/lab_pin.sym} -40 -520 0 0 {name=l2 sig_type=std_logic lab=VHVL}
C {devices/lab_wire.sym} 20 -120 0 0 {name=l3 sig_type=std_logic lab=XN3}
C {devices/lab_pin.sym} -40 -40 0 0 {name=l4 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} -40 120 0 0 {name=l5 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 480 120 0 0 {name=l6 sig_type=std_logic lab=RXH}
C {devices/lab_wire.sym} 300 40 0 0 {name=l7 sig_type=std_logic lab=XN2}
C {devices/lab_pin.sym} 920 120 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 280 0 0 {name=l9 sig_type=std_logic lab=MFG}
C {devices/lab_wire.sym} 300 -600 0 0 {name=l10 sig_type=std_logic lab=XP1}
C {devices/lab_pin.sym} 1060 -630 0 0 {name=l12 sig_type=std_logic lab=B1}
C {devices/lab_wire.sym} 300 -440 0 0 {name=l13 sig_type=std_logic lab=XP2}
C {devices/lab_pin.sym} 1680 -470 0 0 {name=l14 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} -1360 -460 0 0 {name=l15 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} -1360 -340 0 0 {name=l16 sig_type=std_logic lab=LT}
C {devices/lab_wire.sym} -1420 -400 0 0 {name=l17 sig_type=std_logic lab=W1}
C {devices/lab_pin.sym} -1360 -220 0 0 {name=l18 sig_type=std_logic lab=VHALF}
C {devices/lab_pin.sym} -1360 -100 0 0 {name=l19 sig_type=std_logic lab=G3}
C {devices/lab_wire.sym} -1420 -160 0 0 {name=l20 sig_type=std_logic lab=W2}
C {devices/lab_pin.sym} -1580 -520 0 0 {name=l21 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} -1620 -280 0 0 {name=l22 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} -1560 -590 0 0 {name=l23 sig_type=std_logic lab=GCN}
C {devices/lab_pin.sym} -1300 -590 0 0 {name=l24 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} -1560 -660 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -670 -230 0 0 {name=l26 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} -650 -160 0 0 {name=l27 sig_type=std_logic lab=VQ}
C {devices/lab_pin.sym} -670 -100 0 0 {name=l28 sig_type=std_logic lab=RXH}
C {devices/lab_wire.sym} -620 -30 0 0 {name=l29 sig_type=std_logic lab=GQ}
C {devices/lab_pin.sym} -670 40 0 0 {name=l30 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} -670 160 0 0 {name=l31 sig_type=std_logic lab=RXH}
C {devices/lab_wire.sym} -560 100 0 0 {name=l32 sig_type=std_logic lab=GCN}
N -820 -220 -820 -190 {lab=MB}
N -820 -130 -820 360 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -820 -160 0 0 {name=CBB model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} -820 -205 0 0 {name=l40 sig_type=std_logic lab=MB}
T {g3 bridged to vss by a series pair, each plate under 5 V: 7.2 pF a side sets g3 near 0.44 of the out step} -800 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d16v0.sym} 1100 520 0 0 {name=MSB1 L=20 W=5 nf=1 mult=1 ad=1e-3 as=1.4 pd=1e-3 ps=10.56 nrd=0.12 nrs=0.12 sa=0 sb=0 sd=0 model=pfet_g5v0d16v0 spiceprefix=X}
C {devices/lab_pin.sym} 1120 550 0 1 {name=ld_MSB1 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1080 520 0 0 {name=lg_MSB1 sig_type=std_logic lab=VTOP}
C {devices/lab_pin.sym} 1120 490 0 1 {name=ls_MSB1 sig_type=std_logic lab=VHV}
C {devices/lab_pin.sym} 1120 520 0 1 {name=lb_MSB1 sig_type=std_logic lab=VHV}
C {sky130_fd_pr/nfet_g5v0d16v0.sym} 1100 660 0 0 {name=MRN1 L=1.06 W=5 nf=1 mult=1 ad=1e-3 as=1.4 pd=1e-3 ps=10.6 nrd=0.12 nrs=0.12 sa=0 sb=0 sd=0 model=nfet_g5v0d16v0 spiceprefix=X}
C {devices/lab_pin.sym} 1120 630 0 1 {name=ld_MRN1 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1080 660 0 0 {name=lg_MRN1 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1120 690 0 1 {name=ls_MRN1 sig_type=std_logic lab=VHVL}
C {devices/lab_pin.sym} 1120 660 0 1 {name=lb_MRN1 sig_type=std_logic lab=VHVL}
T {long, a small current from the ladder tap vtop} 1150 470 0 0 0.2 0.2 {}
T {replica of mhp1; with msk1 drawing four times its current, xp1 rests at vhvl, below the point where mp2 conducts} 1150 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d16v0.sym} 1700 520 0 0 {name=MSB2 L=20 W=5 nf=1 mult=1 ad=1e-3 as=1.4 pd=1e-3 ps=10.56 nrd=0.12 nrs=0.12 sa=0 sb=0 sd=0 model=pfet_g5v0d16v0 spiceprefix=X}
C {devices/lab_pin.sym} 1720 550 0 1 {name=ld_MSB2 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1680 520 0 0 {name=lg_MSB2 sig_type=std_logic lab=VTOP}
C {devices/lab_pin.sym} 1720 490 0 1 {name=ls_MSB2 sig_type=std_logic lab=VHV}
C {devices/lab_pin.sym} 1720 520 0 1 {name=lb_MSB2 sig_type=std_logic lab=VHV}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 660 0 0 {name=MRP2 L=1 W=0.6 nf=1 mult=1 ad=0.36 as=0.36 pd=3.2 ps=3.2 nrd=1 nrs=1 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 690 0 1 {name=ld_MRP2 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1680 660 0 0 {name=lg_MRP2 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1720 630 0 1 {name=ls_MRP2 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1720 660 0 1 {name=lb_MRP2 sig_type=std_logic lab=B2}
T {long as msb1, a small current from vtop: at l 5 mbx2, with only rxh less vq on its gate, could not hold four times the current at ss and 105 c} 1750 470 0 0 0.2 0.2 {}
T {one narrow pfet drop over g3, so outside receive xp2 rests about 0.6 V over g3 at tt, just under the turn-on of mp3} 1750 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1300 520 0 0 {name=MD1 L=20 W=0.42 nf=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2 nrd=1.4 nrs=1.4 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -1280 550 0 1 {name=ld_MD1 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -1320 520 0 0 {name=lg_MD1 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -1280 490 0 1 {name=ls_MD1 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} -1280 520 0 1 {name=lb_MD1 sig_type=std_logic lab=G3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1300 640 0 0 {name=MD2 L=20 W=0.42 nf=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2 nrd=1.4 nrs=1.4 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -1280 670 0 1 {name=ld_MD2 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} -1320 640 0 0 {name=lg_MD2 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} -1280 610 0 1 {name=ls_MD2 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -1280 640 0 1 {name=lb_MD2 sig_type=std_logic lab=D1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1300 760 0 0 {name=MD3 L=20 W=0.42 nf=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2 nrd=1.4 nrs=1.4 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -1280 790 0 1 {name=ld_MD3 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} -1320 760 0 0 {name=lg_MD3 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} -1280 730 0 1 {name=ls_MD3 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} -1280 760 0 1 {name=lb_MD3 sig_type=std_logic lab=MB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1300 880 0 0 {name=MD4 L=20 W=0.42 nf=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2 nrd=1.4 nrs=1.4 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -1280 910 0 1 {name=ld_MD4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1320 880 0 0 {name=lg_MD4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1280 850 0 1 {name=ls_MD4 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} -1280 880 0 1 {name=lb_MD4 sig_type=std_logic lab=D3}
T {four matched diodes hold mb at half of g3 in every dc state, a fraction of a uA with g3 high} -1250 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d16v0.sym} -300 520 0 0 {name=MGH L=1.05 W=5 nf=1 mult=1 ad=1e-3 as=1.4 pd=1e-3 ps=10.56 nrd=0.12 nrs=0.12 sa=0 sb=0 sd=0 model=pfet_g5v0d16v0 spiceprefix=X}
C {devices/lab_pin.sym} -280 550 0 1 {name=ld_MGH sig_type=std_logic lab=GCN}
C {devices/lab_pin.sym} -320 520 0 0 {name=lg_MGH sig_type=std_logic lab=VHVL}
C {devices/lab_pin.sym} -280 490 0 1 {name=ls_MGH sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} -280 520 0 1 {name=lb_MGH sig_type=std_logic lab=G3}
T {on once g3 passes vhvl, so gcn stays with g3 while tx_high is held} -250 470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -1780 -520 0 0 {name=p13 lab=VTOP}
C {sky130_fd_pr/nfet_g5v0d16v0.sym} 1700 800 0 0 {name=MRX2 L=4 W=5 nf=1 mult=1 ad=1e-3 as=1.4 pd=1e-3 ps=10.6 nrd=0.12 nrs=0.12 sa=0 sb=0 sd=0 model=nfet_g5v0d16v0 spiceprefix=X}
C {devices/lab_pin.sym} 1720 770 0 1 {name=ld_MRX2 sig_type=std_logic lab=XP2}
C {devices/lab_pin.sym} 1680 800 0 0 {name=lg_MRX2 sig_type=std_logic lab=RXH}
C {devices/lab_pin.sym} 1720 830 0 1 {name=ls_MRX2 sig_type=std_logic lab=VQ}
C {devices/lab_pin.sym} 1720 800 0 1 {name=lb_MRX2 sig_type=std_logic lab=VQ}
T {long: in receive it takes xp2 to vq, which is g3 there, with mhp2 off, so mp3 rests at zero vgs. isolated p-well on vq} 1750 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d16v0.sym} 1100 800 0 0 {name=MSK1 L=1.06 W=20 nf=1 mult=1 ad=1e-3 as=5.6 pd=1e-3 ps=40.6 nrd=0.03 nrs=0.03 sa=0 sb=0 sd=0 model=nfet_g5v0d16v0 spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 1 {name=ld_MSK1 sig_type=std_logic lab=XP1}
C {devices/lab_pin.sym} 1080 800 0 0 {name=lg_MSK1 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1120 830 0 1 {name=ls_MSK1 sig_type=std_logic lab=VHVL}
C {devices/lab_pin.sym} 1120 800 0 1 {name=lb_MSK1 sig_type=std_logic lab=VHVL}
T {four times mrn1, so mhp1 runs at twice mrn1 density and xp1 settles at vhvl within a us of each burst, as mp2 at the exit from receive needs. isolated p-well on vhvl} 1150 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d16v0.sym} 1700 940 0 0 {name=MBX2 L=1.06 W=5 nf=1 mult=1 ad=1e-3 as=1.4 pd=1e-3 ps=10.6 nrd=0.12 nrs=0.12 sa=0 sb=0 sd=0 model=nfet_g5v0d16v0 spiceprefix=X}
C {devices/lab_pin.sym} 1720 910 0 1 {name=ld_MBX2 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1680 940 0 0 {name=lg_MBX2 sig_type=std_logic lab=RXH}
C {devices/lab_pin.sym} 1720 970 0 1 {name=ls_MBX2 sig_type=std_logic lab=VQ}
C {devices/lab_pin.sym} 1720 940 0 1 {name=lb_MBX2 sig_type=std_logic lab=VQ}
T {takes b2 to vq in receive, so mhp2 is off and mp3 sees no hold current. source on vq, since g3 swings 9 V over the gate. isolated p-well on vq} 1750 970 0 0 0.2 0.2 {}
