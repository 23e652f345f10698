stress parser case with a missing subckt

.subckt stack OUT VHV VSS CTL
Xupper OUT VHV CTL VSS half
.ends stack

Xdut out vhv vss ctl stack
.end
