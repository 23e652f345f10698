v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=H}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=VHVL}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=VHV}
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
C {sky130_fd_pr/nfet_g5v0d16v0.sym} 520 0 0 0 {name=MN1 L=4 W=5 nf=1 mult=1 ad=1e-3 as=3 pd=1e-3 ps=11.2 nrd=0.12 nrs=0.12 sa=0 sb=0 sd=0 model=nfet_g5v0d16v0 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=DOWN}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {long enough for a soft h1 fall, short enough that h1 follows enh within the non-overlap} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 780 0 0 0 {name=DDN1 model=model__parasitic__diode_pd2nw area=3 perim=11.2 spiceprefix=X}
C {devices/lab_pin.sym} 780 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l14 sig_type=std_logic lab=DOWN}
T {ad and pd of 1e-3, its drain junction is the diode beside it, because the kit diode inside stalls the transient at its drawn area} 810 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d16v0.sym} 1040 0 0 0 {name=MN2 L=4 W=5 nf=1 mult=1 ad=1e-3 as=3 pd=1e-3 ps=11.2 nrd=0.12 nrs=0.12 sa=0 sb=0 sd=0 model=nfet_g5v0d16v0 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l15 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l16 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {about 25 uA, a fast h1 rise} 1070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1300 0 0 0 {name=DDN2 model=model__parasitic__diode_pd2nw area=3 perim=11.2 spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l20 sig_type=std_logic lab=UP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=MP1 L=0.5 W=2 nf=1 mult=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l21 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} -20 220 0 0 {name=l22 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 20 190 0 0 {name=l23 sig_type=std_logic lab=VHV}
C {devices/lab_pin.sym} 20 220 0 0 {name=l24 sig_type=std_logic lab=VHV}
C {sky130_fd_pr/diode.sym} 260 220 0 0 {name=DNP1 model=model__parasitic__diode_ps2dn area=14.8 perim=15.4 spiceprefix=X}
C {devices/lab_pin.sym} 260 250 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 190 0 0 {name=l26 sig_type=std_logic lab=VHV}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 220 0 0 {name=MP2 L=0.5 W=8 nf=2 mult=1 ad=2.4 as=4.8 pd=9.2 ps=18.4 nrd=0.075 nrs=0.075 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 250 0 0 {name=l27 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 500 220 0 0 {name=l28 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 540 190 0 0 {name=l29 sig_type=std_logic lab=VHV}
C {devices/lab_pin.sym} 540 220 0 0 {name=l30 sig_type=std_logic lab=VHV}
T {times four for a fast h1 edge} 550 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 780 220 0 0 {name=DNP2 model=model__parasitic__diode_ps2dn area=32.4 perim=22.8 spiceprefix=X}
C {devices/lab_pin.sym} 780 250 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 190 0 0 {name=l32 sig_type=std_logic lab=VHV}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 220 0 0 {name=MP3 L=0.5 W=2 nf=1 mult=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l33 sig_type=std_logic lab=DOWN}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l34 sig_type=std_logic lab=DOWN}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l35 sig_type=std_logic lab=VHV}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l36 sig_type=std_logic lab=VHV}
C {sky130_fd_pr/diode.sym} 1300 220 0 0 {name=DNP3 model=model__parasitic__diode_ps2dn area=14.8 perim=15.4 spiceprefix=X}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l38 sig_type=std_logic lab=VHV}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 220 0 0 {name=MP4 L=0.5 W=0.5 nf=1 mult=1 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l39 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l40 sig_type=std_logic lab=DOWN}
C {devices/lab_pin.sym} 1580 190 0 0 {name=l41 sig_type=std_logic lab=VHV}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l42 sig_type=std_logic lab=VHV}
T {small, its current returns into vhvl} 1590 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1820 220 0 0 {name=DNP4 model=model__parasitic__diode_ps2dn area=9.2 perim=12.4 spiceprefix=X}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l44 sig_type=std_logic lab=VHV}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MN3 L=0.5 W=0.5 nf=1 mult=1 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l45 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} -20 440 0 0 {name=l46 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} 20 470 0 0 {name=l47 sig_type=std_logic lab=VHVL}
C {devices/lab_pin.sym} 20 440 0 0 {name=l48 sig_type=std_logic lab=VHVL}
T {isolated p-wells at vhvl, deep n-well at vhv} 30 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 260 440 0 0 {name=DNN3 model=model__parasitic__diode_ps2dn area=34 perim=28.4 spiceprefix=X}
C {devices/lab_pin.sym} 260 470 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 410 0 0 {name=l50 sig_type=std_logic lab=VHV}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 440 0 0 {name=MN4 L=0.5 W=4 nf=1 mult=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 410 0 0 {name=l51 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 500 440 0 0 {name=l52 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} 540 470 0 0 {name=l53 sig_type=std_logic lab=VHVL}
C {devices/lab_pin.sym} 540 440 0 0 {name=l54 sig_type=std_logic lab=VHVL}
T {eight times mn3, h stops at vhvl} 550 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 780 440 0 0 {name=DNN4 model=model__parasitic__diode_ps2dn area=61 perim=35.4 spiceprefix=X}
C {devices/lab_pin.sym} 780 470 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 410 0 0 {name=l56 sig_type=std_logic lab=VHV}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 440 0 0 {name=MP5 L=20 W=0.42 nf=1 mult=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 nrd=1.4286 nrs=1.4286 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l57 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l58 sig_type=std_logic lab=VHVL}
C {devices/lab_pin.sym} 1060 410 0 0 {name=l59 sig_type=std_logic lab=VHV}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l60 sig_type=std_logic lab=VHV}
T {weak keeper, h rests at vhv without vdd} 1070 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1300 440 0 0 {name=DNP5 model=model__parasitic__diode_ps2dn area=56.1 perim=51.2 spiceprefix=X}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 410 0 0 {name=l62 sig_type=std_logic lab=VHV}
