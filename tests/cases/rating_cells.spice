* kit capacitors of every kind, drift and core devices, and wiring capacitance that is no kit element

.subckt plates TOP MID VSS
XC1 TOP MID sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
XC2 MID VSS sky130_fd_pr__cap_mim_m3_2 w=5 l=5 mf=1 m=1
XC3 TOP inner VSS sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_shieldl1
XV1 inner MID VSS sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=1
XV2 inner VSS VSS sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=1
Cwire TOP MID 12f
.ends plates

.subckt bank OUT VHV VDD CTL
Xplates VHV OUT 0 plates
X4 G3 0 sky130_fd_pr__cap_mim_m3_1 l=29 w=29
XMD1 OUT CTL 0 0 sky130_fd_pr__nfet_g5v0d16v0 l=1.06 w=5 ad=1e-3 pd=1e-3
XMD2 G3 CTL VHV VHV sky130_fd_pr__pfet_g5v0d16v0 l=1.06 w=5 ad=1e-3 pd=1e-3
XMK1 sense CTL 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1
XMK2 sense CTL VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.15 w=2
XMCAP 0 sense 0 0 sky130_fd_pr__nfet_01v8_lvt l=4 w=4
XMH1 OUT CTL G3 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10
C7 G3 OUT 0.2p
.ends bank
