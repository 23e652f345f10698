v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=TXH}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=TXL}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=RX}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=G1}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=ENH}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=ENL}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=RXL}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=MFG}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=RXH}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=H1}
C {devices/iopin.sym} -400 -160 0 0 {name=p13 lab=VHV}
C {devices/iopin.sym} -400 -140 0 0 {name=p14 lab=VMID}
C {devices/iopin.sym} -400 -120 0 0 {name=p15 lab=FOOT}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MSG L=0.5 W=1 nf=1 mult=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {g1 on pulls sg low} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPG L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {weak pull-up} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNG1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l9 sig_type=std_logic lab=G1ON}
C {devices/lab_pin.sym} -20 220 0 0 {name=l10 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 20 250 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 220 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 220 0 0 {name=MPG1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 250 0 0 {name=l13 sig_type=std_logic lab=G1ON}
C {devices/lab_pin.sym} 240 220 0 0 {name=l14 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 280 190 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 220 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=MNG2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 190 0 0 {name=l17 sig_type=std_logic lab=G1OFF}
C {devices/lab_pin.sym} 500 220 0 0 {name=l18 sig_type=std_logic lab=G1ON}
C {devices/lab_pin.sym} 540 250 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 220 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 220 0 0 {name=MPG2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 250 0 0 {name=l21 sig_type=std_logic lab=G1OFF}
C {devices/lab_pin.sym} 760 220 0 0 {name=l22 sig_type=std_logic lab=G1ON}
C {devices/lab_pin.sym} 800 190 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 220 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 660 0 0 {name=MVD L=0.5 W=2 nf=1 mult=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l73 sig_type=std_logic lab=LOWV}
C {devices/lab_pin.sym} -20 660 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 690 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 660 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {thick vt, so vddok needs about 1.1 V} 30 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 660 0 0 {name=MVP L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 690 0 0 {name=l77 sig_type=std_logic lab=LOWV}
C {devices/lab_pin.sym} 240 660 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 630 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 660 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=MNV1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 0 {name=l81 sig_type=std_logic lab=VDDOK}
C {devices/lab_pin.sym} 500 660 0 0 {name=l82 sig_type=std_logic lab=LOWV}
C {devices/lab_pin.sym} 540 690 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 660 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 660 0 0 {name=MPV1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 690 0 0 {name=l85 sig_type=std_logic lab=VDDOK}
C {devices/lab_pin.sym} 760 660 0 0 {name=l86 sig_type=std_logic lab=LOWV}
C {devices/lab_pin.sym} 800 630 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 660 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l89 sig_type=std_logic lab=TXL_B}
C {devices/lab_pin.sym} -20 880 0 0 {name=l90 sig_type=std_logic lab=TXL}
C {devices/lab_pin.sym} 20 910 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 880 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 880 0 0 {name=MPT1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 910 0 0 {name=l93 sig_type=std_logic lab=TXL_B}
C {devices/lab_pin.sym} 240 880 0 0 {name=l94 sig_type=std_logic lab=TXL}
C {devices/lab_pin.sym} 280 850 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 880 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=MNB0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 850 0 0 {name=l97 sig_type=std_logic lab=WANTL_0}
C {devices/lab_pin.sym} 500 880 0 0 {name=l98 sig_type=std_logic lab=TXL_B}
C {devices/lab_pin.sym} 540 910 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 880 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 880 0 0 {name=MPB0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 910 0 0 {name=l101 sig_type=std_logic lab=WANTL}
C {devices/lab_pin.sym} 760 880 0 0 {name=l102 sig_type=std_logic lab=TXL_B}
C {devices/lab_pin.sym} 800 850 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 880 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 880 0 0 {name=MNB1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l105 sig_type=std_logic lab=WANTL}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l106 sig_type=std_logic lab=RX_B}
C {devices/lab_pin.sym} 1060 910 0 0 {name=l107 sig_type=std_logic lab=WANTL_0}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 880 0 0 {name=MPB1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 910 0 0 {name=l109 sig_type=std_logic lab=WANTL}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l110 sig_type=std_logic lab=RX_B}
C {devices/lab_pin.sym} 1320 850 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 880 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 880 0 0 {name=MNT2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l113 sig_type=std_logic lab=RX_B}
C {devices/lab_pin.sym} 1540 880 0 0 {name=l114 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 1580 910 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1820 880 0 0 {name=MPT2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 910 0 0 {name=l117 sig_type=std_logic lab=RX_B}
C {devices/lab_pin.sym} 1800 880 0 0 {name=l118 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 1840 850 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 880 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNC0 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l121 sig_type=std_logic lab=ENL_B_0}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l122 sig_type=std_logic lab=WANTL}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 1100 0 0 {name=MPC0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1130 0 0 {name=l125 sig_type=std_logic lab=ENL_B}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l126 sig_type=std_logic lab=WANTL}
C {devices/lab_pin.sym} 280 1070 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=MNC1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l129 sig_type=std_logic lab=ENL_B_1}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l130 sig_type=std_logic lab=H1OFF}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l131 sig_type=std_logic lab=ENL_B_0}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 1100 0 0 {name=MPC1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l133 sig_type=std_logic lab=ENL_B}
C {devices/lab_pin.sym} 760 1100 0 0 {name=l134 sig_type=std_logic lab=H1OFF}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1100 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1100 0 0 {name=MNC2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1070 0 0 {name=l137 sig_type=std_logic lab=ENL_B}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l138 sig_type=std_logic lab=VDDOK}
C {devices/lab_pin.sym} 1060 1130 0 0 {name=l139 sig_type=std_logic lab=ENL_B_1}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1100 0 0 {name=MPC2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1130 0 0 {name=l141 sig_type=std_logic lab=ENL_B}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l142 sig_type=std_logic lab=VDDOK}
C {devices/lab_pin.sym} 1320 1070 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 1100 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1100 0 0 {name=MNOL L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1070 0 0 {name=l145 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 1540 1100 0 0 {name=l146 sig_type=std_logic lab=ENL_B}
C {devices/lab_pin.sym} 1580 1130 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1100 0 0 {name=MPOL L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1130 0 0 {name=l149 sig_type=std_logic lab=ENL}
C {devices/lab_pin.sym} 1800 1100 0 0 {name=l150 sig_type=std_logic lab=ENL_B}
C {devices/lab_pin.sym} 1840 1070 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 1100 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MPD0 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l153 sig_type=std_logic lab=TXLRX_B_0}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l154 sig_type=std_logic lab=TXL}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 1320 0 0 {name=MND0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1290 0 0 {name=l157 sig_type=std_logic lab=TXLRX_B}
C {devices/lab_pin.sym} 240 1320 0 0 {name=l158 sig_type=std_logic lab=TXL}
C {devices/lab_pin.sym} 280 1350 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 1320 0 0 {name=MPD1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1350 0 0 {name=l161 sig_type=std_logic lab=TXLRX_B}
C {devices/lab_pin.sym} 500 1320 0 0 {name=l162 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 540 1290 0 0 {name=l163 sig_type=std_logic lab=TXLRX_B_0}
C {devices/lab_pin.sym} 540 1320 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 1320 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1290 0 0 {name=l165 sig_type=std_logic lab=TXLRX_B}
C {devices/lab_pin.sym} 760 1320 0 0 {name=l166 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 800 1350 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 1320 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1320 0 0 {name=MNE0 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1290 0 0 {name=l169 sig_type=std_logic lab=ENH_B_0}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l170 sig_type=std_logic lab=TXH}
C {devices/lab_pin.sym} 1060 1350 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1320 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1320 0 0 {name=MPE0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1350 0 0 {name=l173 sig_type=std_logic lab=ENH_B}
C {devices/lab_pin.sym} 1280 1320 0 0 {name=l174 sig_type=std_logic lab=TXH}
C {devices/lab_pin.sym} 1320 1290 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 1320 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1320 0 0 {name=MNE1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1290 0 0 {name=l177 sig_type=std_logic lab=ENH_B_1}
C {devices/lab_pin.sym} 1540 1320 0 0 {name=l178 sig_type=std_logic lab=TXLRX_B}
C {devices/lab_pin.sym} 1580 1350 0 0 {name=l179 sig_type=std_logic lab=ENH_B_0}
C {devices/lab_pin.sym} 1580 1320 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1320 0 0 {name=MPE1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1350 0 0 {name=l181 sig_type=std_logic lab=ENH_B}
C {devices/lab_pin.sym} 1800 1320 0 0 {name=l182 sig_type=std_logic lab=TXLRX_B}
C {devices/lab_pin.sym} 1840 1290 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 1320 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MNE2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l185 sig_type=std_logic lab=ENH_B}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l186 sig_type=std_logic lab=G1OFF}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l187 sig_type=std_logic lab=ENH_B_1}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 1540 0 0 {name=MPE2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1570 0 0 {name=l189 sig_type=std_logic lab=ENH_B}
C {devices/lab_pin.sym} 240 1540 0 0 {name=l190 sig_type=std_logic lab=G1OFF}
C {devices/lab_pin.sym} 280 1510 0 0 {name=l191 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1540 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1540 0 0 {name=MNOH L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1510 0 0 {name=l193 sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 500 1540 0 0 {name=l194 sig_type=std_logic lab=ENH_B}
C {devices/lab_pin.sym} 540 1570 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1540 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 1540 0 0 {name=MPOH L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l197 sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 760 1540 0 0 {name=l198 sig_type=std_logic lab=ENH_B}
C {devices/lab_pin.sym} 800 1510 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1540 0 0 {name=l200 sig_type=std_logic lab=VDD}
T {logic gates: series devices widened by their stack height} 0 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d16v0.sym} 1040 220 0 0 {name=MSH L=20 W=5 nf=1 mult=1 ad=1e-3 as=1.4 pd=1e-3 ps=10.56 nrd=0.12 nrs=0.12 sa=0 sb=0 sd=0 model=pfet_g5v0d16v0 spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l201 sig_type=std_logic lab=VHV}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l202 sig_type=std_logic lab=H1}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l203 sig_type=std_logic lab=SHD}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l204 sig_type=std_logic lab=VHV}
T {h1 sense, on with the pmos side, about 40 uA} 1070 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=MSHD L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l205 sig_type=std_logic lab=SHD}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l206 sig_type=std_logic lab=SHD}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=MSHM L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 190 0 0 {name=l209 sig_type=std_logic lab=H1ONB}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l210 sig_type=std_logic lab=SHD}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {mirror against the pull-up, so h1off rises once mp1 is nearly off} 1590 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 220 0 0 {name=MSHP L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 190 0 0 {name=l213 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 250 0 0 {name=l215 sig_type=std_logic lab=H1ONB}
C {devices/lab_pin.sym} 1840 220 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {weak pull-up, its strength sets how near vhv h1 must be before h1off rises} 1850 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=MNH2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 410 0 0 {name=l217 sig_type=std_logic lab=H1ON}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l218 sig_type=std_logic lab=H1ONB}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 440 0 0 {name=MPH2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 410 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l222 sig_type=std_logic lab=H1ONB}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l223 sig_type=std_logic lab=H1ON}
C {devices/lab_pin.sym} 1320 440 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 440 0 0 {name=MNH3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 410 0 0 {name=l225 sig_type=std_logic lab=H1OFF}
C {devices/lab_pin.sym} 1540 440 0 0 {name=l226 sig_type=std_logic lab=H1ON}
C {devices/lab_pin.sym} 1580 470 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1820 440 0 0 {name=MPH3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 410 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 440 0 0 {name=l230 sig_type=std_logic lab=H1ON}
C {devices/lab_pin.sym} 1840 470 0 0 {name=l231 sig_type=std_logic lab=H1OFF}
C {devices/lab_pin.sym} 1840 440 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1540 0 0 {name=MNR0 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1510 0 0 {name=l233 sig_type=std_logic lab=RXL_B_0}
C {devices/lab_pin.sym} 1020 1540 0 0 {name=l234 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 1060 1570 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1540 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1540 0 0 {name=MPR0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1510 0 0 {name=l237 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 1540 0 0 {name=l238 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 1320 1570 0 0 {name=l239 sig_type=std_logic lab=RXL_B}
C {devices/lab_pin.sym} 1320 1540 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MNR1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l241 sig_type=std_logic lab=RXL_B_1}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l242 sig_type=std_logic lab=H1OFF}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l243 sig_type=std_logic lab=RXL_B_0}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 1760 0 0 {name=MPR1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1730 0 0 {name=l245 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 1760 0 0 {name=l246 sig_type=std_logic lab=H1OFF}
C {devices/lab_pin.sym} 280 1790 0 0 {name=l247 sig_type=std_logic lab=RXL_B}
C {devices/lab_pin.sym} 280 1760 0 0 {name=l248 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1760 0 0 {name=MNR2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1730 0 0 {name=l249 sig_type=std_logic lab=RXL_B_2}
C {devices/lab_pin.sym} 500 1760 0 0 {name=l250 sig_type=std_logic lab=VDDOK}
C {devices/lab_pin.sym} 540 1790 0 0 {name=l251 sig_type=std_logic lab=RXL_B_1}
C {devices/lab_pin.sym} 540 1760 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 1760 0 0 {name=MPR2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1730 0 0 {name=l253 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 1760 0 0 {name=l254 sig_type=std_logic lab=VDDOK}
C {devices/lab_pin.sym} 800 1790 0 0 {name=l255 sig_type=std_logic lab=RXL_B}
C {devices/lab_pin.sym} 800 1760 0 0 {name=l256 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1760 0 0 {name=MNR3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1730 0 0 {name=l257 sig_type=std_logic lab=RXL}
C {devices/lab_pin.sym} 1020 1760 0 0 {name=l258 sig_type=std_logic lab=RXL_B}
C {devices/lab_pin.sym} 1060 1790 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1760 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1760 0 0 {name=MPR3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1730 0 0 {name=l261 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 1760 0 0 {name=l262 sig_type=std_logic lab=RXL_B}
C {devices/lab_pin.sym} 1320 1790 0 0 {name=l263 sig_type=std_logic lab=RXL}
C {devices/lab_pin.sym} 1320 1760 0 0 {name=l264 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1760 0 0 {name=MSR L=0.5 W=1 nf=1 mult=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1730 0 0 {name=l265 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 1540 1760 0 0 {name=l266 sig_type=std_logic lab=RXH}
C {devices/lab_pin.sym} 1580 1790 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 1760 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {rxh on pulls sr low} 1590 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1760 0 0 {name=MPRS L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1730 0 0 {name=l269 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 1760 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 1790 0 0 {name=l271 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 1840 1760 0 0 {name=l272 sig_type=std_logic lab=VDD}
T {weak pull-up} 1850 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l273 sig_type=std_logic lab=RXHON}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l274 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1980 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 1980 0 0 {name=MPS1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1950 0 0 {name=l277 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 1980 0 0 {name=l278 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 280 2010 0 0 {name=l279 sig_type=std_logic lab=RXHON}
C {devices/lab_pin.sym} 280 1980 0 0 {name=l280 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1980 0 0 {name=MNF0 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1950 0 0 {name=l281 sig_type=std_logic lab=MFG_0}
C {devices/lab_pin.sym} 500 1980 0 0 {name=l282 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 540 2010 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1980 0 0 {name=l284 sig_type=std_logic lab=VSS}
T {the foot switch opens only once g1 and rxh are up and the nmos stack holds out} 550 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1980 0 0 {name=MPF0 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1950 0 0 {name=l285 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 1980 0 0 {name=l286 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 800 2010 0 0 {name=l287 sig_type=std_logic lab=MFG}
C {devices/lab_pin.sym} 800 1980 0 0 {name=l288 sig_type=std_logic lab=VDD}
T {strong, drives the gate of the 100 um foot switch} 810 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1980 0 0 {name=MNF1 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1950 0 0 {name=l289 sig_type=std_logic lab=MFG_1}
C {devices/lab_pin.sym} 1020 1980 0 0 {name=l290 sig_type=std_logic lab=G1ON}
C {devices/lab_pin.sym} 1060 2010 0 0 {name=l291 sig_type=std_logic lab=MFG_0}
C {devices/lab_pin.sym} 1060 1980 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1980 0 0 {name=MPF1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1950 0 0 {name=l293 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 1980 0 0 {name=l294 sig_type=std_logic lab=G1ON}
C {devices/lab_pin.sym} 1320 2010 0 0 {name=l295 sig_type=std_logic lab=MFG}
C {devices/lab_pin.sym} 1320 1980 0 0 {name=l296 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1980 0 0 {name=MNF2 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1950 0 0 {name=l297 sig_type=std_logic lab=MFG}
C {devices/lab_pin.sym} 1540 1980 0 0 {name=l298 sig_type=std_logic lab=RXHON}
C {devices/lab_pin.sym} 1580 2010 0 0 {name=l299 sig_type=std_logic lab=MFG_1}
C {devices/lab_pin.sym} 1580 1980 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1980 0 0 {name=MPF2 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1950 0 0 {name=l301 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 1980 0 0 {name=l302 sig_type=std_logic lab=RXHON}
C {devices/lab_pin.sym} 1840 2010 0 0 {name=l303 sig_type=std_logic lab=MFG}
C {devices/lab_pin.sym} 1840 1980 0 0 {name=l304 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MNR4 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l305 sig_type=std_logic lab=RXL_B}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l306 sig_type=std_logic lab=G1LONG}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l307 sig_type=std_logic lab=RXL_B_2}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l308 sig_type=std_logic lab=VSS}
T {rxh and the foot switch wait until g1 has held out low for about 100 ns, so the cut pair and the preamplifier never see out high} 30 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2200 0 0 {name=MPR4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2170 0 0 {name=l309 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 2200 0 0 {name=l310 sig_type=std_logic lab=G1LONG}
C {devices/lab_pin.sym} 280 2230 0 0 {name=l311 sig_type=std_logic lab=RXL_B}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l312 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 2200 0 0 {name=MPD2 L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2170 0 0 {name=l313 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l314 sig_type=std_logic lab=G1OFFD}
C {devices/lab_pin.sym} 540 2230 0 0 {name=l315 sig_type=std_logic lab=G1SLOW}
C {devices/lab_pin.sym} 540 2200 0 0 {name=l316 sig_type=std_logic lab=VDD}
T {long, about 1 uA into mcd2} 550 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2200 0 0 {name=MND2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2170 0 0 {name=l317 sig_type=std_logic lab=G1SLOW}
C {devices/lab_pin.sym} 760 2200 0 0 {name=l318 sig_type=std_logic lab=G1OFFD}
C {devices/lab_pin.sym} 800 2230 0 0 {name=l319 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 2200 0 0 {name=l320 sig_type=std_logic lab=VSS}
T {clears g1slow at once when g1 falls} 810 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2200 0 0 {name=MCD2 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2170 0 0 {name=l321 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l322 sig_type=std_logic lab=G1SLOW}
C {devices/lab_pin.sym} 1060 2230 0 0 {name=l323 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 2200 0 0 {name=l324 sig_type=std_logic lab=VSS}
T {mos capacitor} 1070 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2200 0 0 {name=MNL1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2170 0 0 {name=l325 sig_type=std_logic lab=G1SLOWB}
C {devices/lab_pin.sym} 1280 2200 0 0 {name=l326 sig_type=std_logic lab=G1SLOW}
C {devices/lab_pin.sym} 1320 2230 0 0 {name=l327 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 2200 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2200 0 0 {name=MPL1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2170 0 0 {name=l329 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 2200 0 0 {name=l330 sig_type=std_logic lab=G1SLOW}
C {devices/lab_pin.sym} 1580 2230 0 0 {name=l331 sig_type=std_logic lab=G1SLOWB}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l332 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2200 0 0 {name=MNL2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2170 0 0 {name=l333 sig_type=std_logic lab=G1LONG}
C {devices/lab_pin.sym} 1800 2200 0 0 {name=l334 sig_type=std_logic lab=G1SLOWB}
C {devices/lab_pin.sym} 1840 2230 0 0 {name=l335 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 2200 0 0 {name=l336 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2420 0 0 {name=MPL2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2390 0 0 {name=l337 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l338 sig_type=std_logic lab=G1SLOWB}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l339 sig_type=std_logic lab=G1LONG}
C {devices/lab_pin.sym} 20 2420 0 0 {name=l340 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 2420 0 0 {name=MNG3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2390 0 0 {name=l341 sig_type=std_logic lab=G1OFFD}
C {devices/lab_pin.sym} 240 2420 0 0 {name=l342 sig_type=std_logic lab=G1ON}
C {devices/lab_pin.sym} 280 2450 0 0 {name=l343 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 2420 0 0 {name=l344 sig_type=std_logic lab=VSS}
T {own inverter, so the delay adds no load on the enh path} 290 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2420 0 0 {name=MPG3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2390 0 0 {name=l345 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 2420 0 0 {name=l346 sig_type=std_logic lab=G1ON}
C {devices/lab_pin.sym} 540 2450 0 0 {name=l347 sig_type=std_logic lab=G1OFFD}
C {devices/lab_pin.sym} 540 2420 0 0 {name=l348 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2640 0 0 {name=MDV L=0.5 W=1 nf=1 mult=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2610 0 0 {name=l349 sig_type=std_logic lab=NOVDD}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l350 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l351 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2640 0 0 {name=l352 sig_type=std_logic lab=VSS}
T {vdd absent detector on vmid: vdd over its threshold pulls novdd low} 30 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 2640 0 0 {name=MDP L=8 W=0.42 nf=1 mult=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 nrd=1.4286 nrs=1.4286 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 2610 0 0 {name=l353 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 240 2640 0 0 {name=l354 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 2670 0 0 {name=l355 sig_type=std_logic lab=NOVDD}
C {devices/lab_pin.sym} 280 2640 0 0 {name=l356 sig_type=std_logic lab=VMID}
T {weak, about 1 uA from vmid} 290 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 2640 0 0 {name=MDN1 L=0.5 W=1 nf=1 mult=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 2610 0 0 {name=l357 sig_type=std_logic lab=NOVDDB}
C {devices/lab_pin.sym} 500 2640 0 0 {name=l358 sig_type=std_logic lab=NOVDD}
C {devices/lab_pin.sym} 540 2670 0 0 {name=l359 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 2640 0 0 {name=l360 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 2640 0 0 {name=MDP1 L=0.5 W=2 nf=1 mult=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 2610 0 0 {name=l361 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 760 2640 0 0 {name=l362 sig_type=std_logic lab=NOVDD}
C {devices/lab_pin.sym} 800 2670 0 0 {name=l363 sig_type=std_logic lab=NOVDDB}
C {devices/lab_pin.sym} 800 2640 0 0 {name=l364 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 2640 0 0 {name=MDN2 L=0.5 W=2 nf=1 mult=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2610 0 0 {name=l365 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1020 2640 0 0 {name=l366 sig_type=std_logic lab=NOVDDB}
C {devices/lab_pin.sym} 1060 2670 0 0 {name=l367 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 2640 0 0 {name=l368 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 2640 0 0 {name=MDP2 L=0.5 W=4 nf=1 mult=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2610 0 0 {name=l369 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1280 2640 0 0 {name=l370 sig_type=std_logic lab=NOVDDB}
C {devices/lab_pin.sym} 1320 2670 0 0 {name=l371 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1320 2640 0 0 {name=l372 sig_type=std_logic lab=VMID}
T {drives the three clamps below} 1330 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 2640 0 0 {name=MKG L=0.5 W=4 nf=1 mult=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2610 0 0 {name=l373 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1540 2640 0 0 {name=l374 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1580 2670 0 0 {name=l375 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 2640 0 0 {name=l376 sig_type=std_logic lab=VSS}
T {holds g1 at vss without vdd, overriding the low-side shifter} 1590 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 2640 0 0 {name=MKR L=0.5 W=4 nf=1 mult=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1840 2610 0 0 {name=l377 sig_type=std_logic lab=RXH}
C {devices/lab_pin.sym} 1800 2640 0 0 {name=l378 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1840 2670 0 0 {name=l379 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 2640 0 0 {name=l380 sig_type=std_logic lab=VSS}
T {same for rxh} 1850 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2860 0 0 {name=MKF L=0.5 W=4 nf=1 mult=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l381 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l382 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 20 2890 0 0 {name=l383 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2860 0 0 {name=l384 sig_type=std_logic lab=VSS}
T {clamps the foot in place of the foot switch, whose gate has no supply} 30 2900 0 0 0.2 0.2 {}
