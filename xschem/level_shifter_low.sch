v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=Q}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=QB}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=VSUP}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MI2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=MN1 L=0.5 W=4 nf=1 mult=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {stronger than the pair at 1.62 V} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MN2 L=0.5 W=4 nf=1 mult=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MP1 L=1 W=1 nf=1 mult=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l19 sig_type=std_logic lab=VSUP}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VSUP}
T {long to lose against the pull-down} 1070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1300 0 0 0 {name=DNP1 model=model__parasitic__diode_ps2dn area=12.6 perim=14.4 spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l22 sig_type=std_logic lab=VSUP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 0 0 0 {name=MP2 L=1 W=1 nf=1 mult=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l23 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l24 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 sig_type=std_logic lab=VSUP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l26 sig_type=std_logic lab=VSUP}
C {sky130_fd_pr/diode.sym} 1820 0 0 0 {name=DNP2 model=model__parasitic__diode_ps2dn area=12.6 perim=14.4 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l28 sig_type=std_logic lab=VSUP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=MP3 L=8 W=0.42 nf=1 mult=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 nrd=1.4286 nrs=1.4286 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l29 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} -20 220 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 190 0 0 {name=l31 sig_type=std_logic lab=VSUP}
C {devices/lab_pin.sym} 20 220 0 0 {name=l32 sig_type=std_logic lab=VSUP}
T {weak keeper, q rests at 0 without vdd} 30 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 260 220 0 0 {name=DNP3 model=model__parasitic__diode_ps2dn area=27.1 perim=27.2 spiceprefix=X}
C {devices/lab_pin.sym} 260 250 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 190 0 0 {name=l34 sig_type=std_logic lab=VSUP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=CQB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 410 0 0 {name=l90 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 0 470 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {about 50 fF, so the falling input does not couple qb below vss and put mp1 past 5 V from vsup} 30 480 0 0 0.2 0.2 {}
