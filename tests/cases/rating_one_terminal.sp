ratings parser case with a capacitor card that has lost a terminal

.subckt bank OUT VHV
X4 G3 sky130_fd_pr__cap_mim_m3_1 l=29 w=29
XM1 OUT G3 0 0 sky130_fd_pr__nfet_g5v0d16v0 l=1.06 w=5
.ends bank

Xdut out vhv bank
.end
