stress parser case

.include stress_cells.spice
.include kit/models.spice
.global vbias

Vhv vhv 0 12
Xdut out vhv vss ctl stack
Xother out2 vhv vss ctl stack
Rload out 0 1k

.control
meas tran worst max v(out)
.endc
.end
