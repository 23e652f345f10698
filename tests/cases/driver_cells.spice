* driver stand-in, a stack of three devices from VHV to VSS, a low-voltage device, a drift device and a capacitor
.subckt driver_switch OUT FOOT VHV VSS
XMP1 M2 PG VHV VHV sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=14 nf=2 mult=1 m=1
XDNP1 VSS VHV sky130_fd_pr__model__parasitic__diode_ps2dn area=48.6 perim=28.8
XMN2 M2 NG2 M1 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=40 nf=4 mult=1 m=1
XMN1 M1 NG1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=40 nf=4 mult=1 m=1
XMF1 NG1 PG VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 mult=1 m=1
XMD1 M1 NG1 VSS VSS sky130_fd_pr__nfet_g5v0d16v0 l=1.06 w=5 nf=1 ad=1e-3 pd=1e-3
XC1 M2 M1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
.ends driver_switch
