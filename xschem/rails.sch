v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VHV}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VQ}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=VMID}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=VHALF}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=VHVL}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VSS}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VTOP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MR8 L=1 W=9 nf=4 mult=1 ad=2.7 as=4.05 pd=11.4 ps=17.1 nrd=0.06667 nrs=0.06667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=VTOP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VTOP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VHV}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VHV}
T {wide enough that the shifter current into vhvl moves the taps by little. vtop, one drop under vhv, biases the holds of the stack} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 260 0 0 0 {name=DNR8 model=model__parasitic__diode_ps2dn area=32.4 perim=27.6 spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l6 sig_type=std_logic lab=VHV}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MR7 L=1 W=9 nf=4 mult=1 ad=2.7 as=4.05 pd=11.4 ps=17.1 nrd=0.06667 nrs=0.06667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=R6}
C {devices/lab_pin.sym} 500 0 0 0 {name=l8 sig_type=std_logic lab=R6}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=VTOP}
C {devices/lab_pin.sym} 540 0 0 0 {name=l10 sig_type=std_logic lab=VTOP}
C {sky130_fd_pr/diode.sym} 780 0 0 0 {name=DNR7 model=model__parasitic__diode_ps2dn area=32.4 perim=27.6 spiceprefix=X}
C {devices/lab_pin.sym} 780 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l12 sig_type=std_logic lab=VTOP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MR6 L=1 W=9 nf=4 mult=1 ad=2.7 as=4.05 pd=11.4 ps=17.1 nrd=0.06667 nrs=0.06667 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l13 sig_type=std_logic lab=VHVL}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l14 sig_type=std_logic lab=VHVL}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l15 sig_type=std_logic lab=R6}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l16 sig_type=std_logic lab=R6}
C {sky130_fd_pr/diode.sym} 1300 0 0 0 {name=DNR6 model=model__parasitic__diode_ps2dn area=32.4 perim=27.6 spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l18 sig_type=std_logic lab=R6}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 0 0 0 {name=MR5 L=1 W=7 nf=4 mult=1 ad=2.1 as=3.15 pd=9.4 ps=14.1 nrd=0.08571 nrs=0.08571 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l19 sig_type=std_logic lab=VHALF}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l20 sig_type=std_logic lab=VHALF}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l21 sig_type=std_logic lab=VHVL}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=VHVL}
C {sky130_fd_pr/diode.sym} 1820 0 0 0 {name=DNR5 model=model__parasitic__diode_ps2dn area=32.4 perim=27.6 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l24 sig_type=std_logic lab=VHVL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=MR4 L=1 W=4 nf=4 mult=1 ad=1.2 as=1.8 pd=6.4 ps=9.6 nrd=0.15 nrs=0.15 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l25 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 20 190 0 0 {name=l27 sig_type=std_logic lab=VHALF}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=VHALF}
C {sky130_fd_pr/diode.sym} 260 220 0 0 {name=DNR4 model=model__parasitic__diode_ps2dn area=32.4 perim=27.6 spiceprefix=X}
C {devices/lab_pin.sym} 260 250 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 190 0 0 {name=l30 sig_type=std_logic lab=VHALF}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 220 0 0 {name=MR3 L=0.5 W=96 nf=4 mult=1 ad=28.8 as=43.2 pd=98.4 ps=147.6 nrd=0.00625 nrs=0.00625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 250 0 0 {name=l31 sig_type=std_logic lab=VQ}
C {devices/lab_pin.sym} 500 220 0 0 {name=l32 sig_type=std_logic lab=VQ}
C {devices/lab_pin.sym} 540 190 0 0 {name=l33 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 540 220 0 0 {name=l34 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/diode.sym} 780 220 0 0 {name=DNR3 model=model__parasitic__diode_ps2dn area=54 perim=31.6 spiceprefix=X}
C {devices/lab_pin.sym} 780 250 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 190 0 0 {name=l36 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 220 0 0 {name=MR2 L=1 W=3.2 nf=4 mult=1 ad=0.96 as=1.44 pd=5.6 ps=8.4 nrd=0.1875 nrs=0.1875 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l37 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l38 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l39 sig_type=std_logic lab=VQ}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l40 sig_type=std_logic lab=VQ}
T {wide and short, so vmid sits only about one threshold over vq and g3 rests near 0.28 vhv} 550 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1300 220 0 0 {name=DNR2 model=model__parasitic__diode_ps2dn area=29.2 perim=27 spiceprefix=X}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l42 sig_type=std_logic lab=VQ}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 220 0 0 {name=MR1 L=1 W=3.2 nf=4 mult=1 ad=0.96 as=1.44 pd=5.6 ps=8.4 nrd=0.1875 nrs=0.1875 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 190 0 0 {name=l45 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l46 sig_type=std_logic lab=R1}
C {sky130_fd_pr/diode.sym} 1820 220 0 0 {name=DNR1 model=model__parasitic__diode_ps2dn area=29.2 perim=27 spiceprefix=X}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l48 sig_type=std_logic lab=R1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=CB8 model=cap_mim_m3_1 W=69 L=69 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 410 0 0 {name=l49 sig_type=std_logic lab=VHV}
C {devices/lab_pin.sym} 0 470 0 0 {name=l50 sig_type=std_logic lab=VTOP}
T {bridges of about 10 pF, sized inversely to each element drop so that the division holds at power-up} 30 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 440 0 0 {name=CB7 model=cap_mim_m3_1 W=69 L=69 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 410 0 0 {name=l51 sig_type=std_logic lab=VTOP}
C {devices/lab_pin.sym} 260 470 0 0 {name=l52 sig_type=std_logic lab=R6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 440 0 0 {name=CB6 model=cap_mim_m3_1 W=69 L=69 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 410 0 0 {name=l53 sig_type=std_logic lab=R6}
C {devices/lab_pin.sym} 520 470 0 0 {name=l54 sig_type=std_logic lab=VHVL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 440 0 0 {name=CB5 model=cap_mim_m3_1 W=65 L=65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 410 0 0 {name=l55 sig_type=std_logic lab=VHVL}
C {devices/lab_pin.sym} 780 470 0 0 {name=l56 sig_type=std_logic lab=VHALF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 440 0 0 {name=CB4 model=cap_mim_m3_1 W=64 L=64 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 410 0 0 {name=l57 sig_type=std_logic lab=VHALF}
C {devices/lab_pin.sym} 1040 470 0 0 {name=l58 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 440 0 0 {name=CB3 model=cap_mim_m3_1 W=75 L=75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 410 0 0 {name=l59 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l60 sig_type=std_logic lab=VQ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 440 0 0 {name=CB2 model=cap_mim_m3_1 W=66 L=66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 410 0 0 {name=l61 sig_type=std_logic lab=VQ}
C {devices/lab_pin.sym} 1560 470 0 0 {name=l62 sig_type=std_logic lab=R1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 440 0 0 {name=CB1 model=cap_mim_m3_1 W=66 L=66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 410 0 0 {name=l63 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 660 0 0 {name=CA model=cap_mim_m3_1 W=85 L=85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 630 0 0 {name=l300 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 0 690 0 0 {name=l301 sig_type=std_logic lab=VSS}
T {decoupling between neighbouring taps, each plate pair under 5 V, sized in the ladder ratio so that vmid and vhvl follow the ladder while vhv ramps} 30 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 660 0 0 {name=CBL model=cap_mim_m3_1 W=74 L=74 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 630 0 0 {name=l302 sig_type=std_logic lab=VHVL}
C {devices/lab_pin.sym} 260 690 0 0 {name=l303 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 660 0 0 {name=CC model=cap_mim_m3_1 W=85 L=85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 630 0 0 {name=l304 sig_type=std_logic lab=VHV}
C {devices/lab_pin.sym} 520 690 0 0 {name=l305 sig_type=std_logic lab=VHVL}
