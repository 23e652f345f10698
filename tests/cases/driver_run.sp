channel stand-in with the driver devices only

.param vdd=1.8
.param vhv=12.0
.include cells.spice

.subckt channel OUT VOUT tx_high tx_low rx rx_reset range_low VDD VHV VSS
xdrv OUT FOOT VHV VSS driver_switch
Rfoot FOOT VSS 1k
.ends channel

VDD vdd 0 dc {vdd}
VHV vhv 0 dc {vhv}
xdut out vout tx_high tx_low rx rx_reset range_low vdd vhv 0 channel

.end
