dropout stand-in with the driver devices only, vdd lost in a low half on l and in a high half on h

.param vdd=1.8
.param vhv=12.6
.include cells.spice

.subckt channel OUT VOUT tx_high tx_low rx rx_reset range_low VDD VHV VSS
xdrv OUT FOOT VHV VSS driver_switch
Rfoot FOOT VSS 1k
.ends channel

xl outl voutl tx_highl tx_lowl rxl rx_resetl range_lowl vddl vhv 0 channel
xh outh vouth tx_highh tx_lowh rxh rx_reseth range_lowh vddh vhv 0 channel

.end
