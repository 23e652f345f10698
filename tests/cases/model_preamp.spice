.subckt preamp IN VOUT RST RANGE_LOW IBP VDD VSS
XMP Y IN Z VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=160 nf=16 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XMPC VOUT VSS Y VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4
XMNC VOUT VCN X VSS sky130_fd_pr__nfet_01v8_lvt L=0.25 W=120 nf=12
XMN X IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=600 nf=60
XRF RFM IN VSS sky130_fd_pr__res_xhigh_po_1p41 L='rf_length' mult=1 m=1
XCF IN VOUT sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XMRESET IN RST VOUT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XMRANGE IN RANGE_LOW LOW VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
XRLOW VOUT LOW VSS sky130_fd_pr__res_xhigh_po_0p35 L=4.4 mult=1 m=1
XCLOW LOW VOUT sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
CWIREIN IN VSS 20f m=1
XRFH VOUT RFM VSS sky130_fd_pr__res_high_po_0p35 L=73 mult=1 m=1
.ends
