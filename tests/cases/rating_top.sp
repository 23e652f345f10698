ratings parser case

.include rating_cells.spice
.include kit/models.spice

Vhv vhv 0 12
Xdut out vhv vdd ctl bank
Xbare out2 vhv vdd ctl stack_bare

.subckt stack_bare OUT VHV VDD CTL
XM1 OUT CTL 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10
.ends stack_bare

.end
