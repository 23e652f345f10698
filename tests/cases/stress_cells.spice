* two levels of hierarchy with kit devices and one plain mosfet

.subckt half OUT TOP GATE VSS
XM1 TOP GATE mid VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10
+ ad=1 as=1 pd=1 ps=1
XM2 mid vbias OUT VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={2 * 5} ad='int((nf+1)/2) * W/nf * 0.29' $ inline comment
XF1 OUT GATE 0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends half

.subckt stack OUT VHV VSS CTL
Xupper OUT VHV CTL VSS half
M3 VHV CTL inner VSS sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=5
Cwire inner 0 10f ; estimated wire load
.ends stack
