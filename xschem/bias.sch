v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=IBP}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {lvt for headroom at ss_cold} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 0 0 0 {name=MP2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {matched to mp1} 410 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {long, for 10 uA with a short rbias} 770 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MN2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l13 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l15 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {four times mn1} 1130 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 0 0 0 {name=RBIAS L=3.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l18 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {about 29 kohm of the same material as rf, second terminal on vss, which keeps ngspice out of a false state at hundreds of kV} 1490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MSTARTLOAD L=8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 220 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 250 0 0 {name=l22 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 20 220 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {weak pull-up, about 3 uA, a size whose model is valid at ss} 50 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=MSTARTSENSE L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 190 0 0 {name=l24 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 340 220 0 0 {name=l25 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 380 250 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 220 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {pulls kick low once the core runs} 410 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=MSTART L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 190 0 0 {name=l28 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 700 220 0 0 {name=l29 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 740 250 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 220 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {pulls pgate low from the zero-current state} 770 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=MOUTPREAMP L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l32 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l33 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {10 uA, matched to mn1} 1130 260 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 440 0 0 {name=CWIREPREAMP value=20f m=1 device="estimated wire load"}
C {devices/lab_pin.sym} 360 410 0 0 {name=l44 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 360 470 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {estimated wire load} 410 480 0 0 0.2 0.2 {}
