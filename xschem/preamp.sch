v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=RST}
C {devices/iopin.sym} -400 -140 0 0 {name=p4 lab=RANGE_LOW}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=IBP}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=VSS}
C {devices/code_shown.sym} -400 -420 0 0 {name=RF_LENGTH only_toplevel=false value=".param rf_length=33"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MD L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {diode for the 10 uA from the bias cell} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 0 0 0 {name=RFILTER L=88 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l5 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 360 30 0 0 {name=l6 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {about 80 kohm, noisy in the model unlike xhigh_po} 410 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MGATECAP L=20 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 0 0 0 {name=l9 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 740 30 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 0 0 0 {name=l11 sig_type=std_logic lab=VDD}
T {about 20 pF, lvt so it stays inverted, mirror pole near 100 kHz} 770 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 0 0 0 {name=MSOURCE L=1 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l13 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l14 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l15 sig_type=std_logic lab=VDD}
T {45 times md, about 420 uA, saturated at ss_hot} 1130 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=MP L=0.5 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l16 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l17 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l18 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l19 sig_type=std_logic lab=VDD}
T {wide for a low source voltage at ss_cold, long for its output resistance at ff and 105 C} 1490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=MPC L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l20 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 220 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 250 0 0 {name=l22 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 20 220 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {long and wide, so it keeps some cascode gain where vout sits above its threshold (ff, 105 C)} 50 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 220 0 0 {name=MNC L=0.25 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 190 0 0 {name=l24 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 340 220 0 0 {name=l25 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 380 250 0 0 {name=l26 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 380 220 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {cascode, longer than mn for an open-loop gain over 46 dB} 410 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 220 0 0 {name=MN L=0.15 W=600 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 190 0 0 {name=l28 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 700 220 0 0 {name=l29 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 740 250 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 220 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {wide, so near weak inversion for the most gm at its current} 770 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 220 0 0 {name=MCASCODE L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l33 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l34 sig_type=std_logic lab=VCND}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {10 uA for the cascode gate} 1130 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 220 0 0 {name=MCASCODEDIODE L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 190 0 0 {name=l36 sig_type=std_logic lab=VCND}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l37 sig_type=std_logic lab=VCND}
C {devices/lab_pin.sym} 1460 250 0 0 {name=l38 sig_type=std_logic lab=CASCODE_SOURCE}
C {devices/lab_pin.sym} 1460 220 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {mnc at 1/40 of its width, so the same current density} 1490 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 440 0 0 {name=RCASCODE L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 410 0 0 {name=l40 sig_type=std_logic lab=CASCODE_SOURCE}
C {devices/lab_pin.sym} 0 470 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 440 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {about 15 kohm, holds x about 0.17 V over vss, which leaves mnc room at ff and 105 C} 50 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 440 0 0 {name=MCASCODECAP L=20 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 410 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 440 0 0 {name=l44 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 380 470 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 440 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {about 10 pF, lvt so it stays inverted at ss_cold} 410 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 440 0 0 {name=RF L='rf_length' model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 410 0 0 {name=l47 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 720 470 0 0 {name=l48 sig_type=std_logic lab=RFM}
C {devices/lab_pin.sym} 700 440 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {about 48 kohm, the part of rf whose coefficient ngspice drops, wide and long to keep its false high-voltage state far off} 770 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 440 0 0 {name=CF W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 410 0 0 {name=l50 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1080 470 0 0 {name=l51 sig_type=std_logic lab=VOUT}
T {about 0.1 pF, sets the high range bandwidth} 1130 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=MRESET L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 410 0 0 {name=l52 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l53 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1460 470 0 0 {name=l54 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1460 440 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {unity gain during reset} 1490 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MRANGE L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l56 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -20 660 0 0 {name=l57 sig_type=std_logic lab=RANGE_LOW}
C {devices/lab_pin.sym} 20 690 0 0 {name=l58 sig_type=std_logic lab=LOW}
C {devices/lab_pin.sym} 20 660 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {a few hundred ohm, small against rlow} 50 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 660 0 0 {name=RLOW L=4.4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 630 0 0 {name=l60 sig_type=std_logic lab=LOW}
C {devices/lab_pin.sym} 360 690 0 0 {name=l61 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 340 660 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {about 32 kohm, with rf gives 88 dBohm} 410 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 660 0 0 {name=CLOW W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 720 630 0 0 {name=l63 sig_type=std_logic lab=LOW}
C {devices/lab_pin.sym} 720 690 0 0 {name=l64 sig_type=std_logic lab=VOUT}
T {about 0.3 pF switched with rlow} 770 700 0 0 0.2 0.2 {}
C {devices/capa.sym} 1080 660 0 0 {name=CWIREIN value=20f m=1 device="estimated wire load"}
C {devices/lab_pin.sym} 1080 630 0 0 {name=l65 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1080 690 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {estimated wire load from the switch foot} 1130 700 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 660 0 0 {name=CWIREOUT value=20f m=1 device="estimated wire load"}
C {devices/lab_pin.sym} 1440 630 0 0 {name=l67 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1440 690 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {estimated wire load to the output pin} 1490 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 880 0 0 {name=MZCAP L=20 W=2400 nf=240 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 880 0 0 {name=l70 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 20 910 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 880 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {about 400 pF, so msource and its gate noise go to ground at 2.6 MHz and mp adds its gm} 50 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 880 0 0 {name=RVCN L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 850 0 0 {name=l73 sig_type=std_logic lab=VCND}
C {devices/lab_pin.sym} 360 910 0 0 {name=l74 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 340 880 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {about 57 kohm, with mcascodecap a 0.6 us filter on the cascode gate, short enough to settle before the offset is read} 410 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 880 0 0 {name=RFH L=69 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 850 0 0 {name=l76 sig_type=std_logic lab=RFM}
C {devices/lab_pin.sym} 720 910 0 0 {name=l77 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 700 880 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {about 70 kohm of positive coefficient in series with rf, so the sum drifts less over temperature} 770 920 0 0 0.2 0.2 {}
