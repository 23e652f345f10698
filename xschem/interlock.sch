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
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MSG L=0.5 W=1 nf=1 mult=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {g1 on pulls sg low} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPG L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MNY1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l25 sig_type=std_logic lab=ENH_1}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l26 sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 220 0 0 {name=MPY1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l29 sig_type=std_logic lab=ENH_1}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l30 sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=MNY2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 190 0 0 {name=l33 sig_type=std_logic lab=ENH_2}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l34 sig_type=std_logic lab=ENH_1}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1820 220 0 0 {name=MPY2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 250 0 0 {name=l37 sig_type=std_logic lab=ENH_2}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l38 sig_type=std_logic lab=ENH_1}
C {devices/lab_pin.sym} 1840 190 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 220 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNY3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l41 sig_type=std_logic lab=ENH_3}
C {devices/lab_pin.sym} -20 440 0 0 {name=l42 sig_type=std_logic lab=ENH_2}
C {devices/lab_pin.sym} 20 470 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 440 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=MPY3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 470 0 0 {name=l45 sig_type=std_logic lab=ENH_3}
C {devices/lab_pin.sym} 240 440 0 0 {name=l46 sig_type=std_logic lab=ENH_2}
C {devices/lab_pin.sym} 280 410 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 440 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 440 0 0 {name=MNY4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 410 0 0 {name=l49 sig_type=std_logic lab=ENH_D}
C {devices/lab_pin.sym} 500 440 0 0 {name=l50 sig_type=std_logic lab=ENH_3}
C {devices/lab_pin.sym} 540 470 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 440 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 440 0 0 {name=MPY4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 470 0 0 {name=l53 sig_type=std_logic lab=ENH_D}
C {devices/lab_pin.sym} 760 440 0 0 {name=l54 sig_type=std_logic lab=ENH_3}
C {devices/lab_pin.sym} 800 410 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 440 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 440 0 0 {name=MPH0 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l57 sig_type=std_logic lab=H1OFF_0}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l58 sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 1060 410 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=MNH0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 410 0 0 {name=l61 sig_type=std_logic lab=H1OFF}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l62 sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 440 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 440 0 0 {name=MPH1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 470 0 0 {name=l65 sig_type=std_logic lab=H1OFF}
C {devices/lab_pin.sym} 1540 440 0 0 {name=l66 sig_type=std_logic lab=ENH_D}
C {devices/lab_pin.sym} 1580 410 0 0 {name=l67 sig_type=std_logic lab=H1OFF_0}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1820 440 0 0 {name=MNH1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 410 0 0 {name=l69 sig_type=std_logic lab=H1OFF}
C {devices/lab_pin.sym} 1800 440 0 0 {name=l70 sig_type=std_logic lab=ENH_D}
C {devices/lab_pin.sym} 1840 470 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 440 0 0 {name=l72 sig_type=std_logic lab=VSS}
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
C {sky130_fd_pr/nfet_01v8.sym} 1040 1540 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1510 0 0 {name=l201 sig_type=std_logic lab=RXL}
C {devices/lab_pin.sym} 1020 1540 0 0 {name=l202 sig_type=std_logic lab=RX_B}
C {devices/lab_pin.sym} 1060 1570 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1540 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1540 0 0 {name=MPR1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1570 0 0 {name=l205 sig_type=std_logic lab=RXL}
C {devices/lab_pin.sym} 1280 1540 0 0 {name=l206 sig_type=std_logic lab=RX_B}
C {devices/lab_pin.sym} 1320 1510 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 1540 0 0 {name=l208 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1540 0 0 {name=MNF1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1510 0 0 {name=l209 sig_type=std_logic lab=MFG}
C {devices/lab_pin.sym} 1540 1540 0 0 {name=l210 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 1580 1570 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 1540 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1540 0 0 {name=MPF1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1570 0 0 {name=l213 sig_type=std_logic lab=MFG}
C {devices/lab_pin.sym} 1800 1540 0 0 {name=l214 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 1840 1510 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 1540 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {long inverters, the fixed h1 off delay after enh falls} 1040 170 0 0 0.2 0.2 {}
T {logic gates: series devices widened by their stack height} 0 830 0 0 0.2 0.2 {}
T {drives the gate of the 100 um foot switch} 1560 1490 0 0 0.2 0.2 {}
