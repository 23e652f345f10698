hold stand-in with the driver devices only, idle on a, receive on b and tx_high held on c

.param vdd=1.8
.param vhv=12.6
.include cells.spice

.subckt channel OUT VOUT tx_high tx_low rx rx_reset range_low VDD VHV VSS
xdrv OUT FOOT VHV VSS driver_switch
Rfoot FOOT VSS 1k
.ends channel

xa outa vouta tx_higha tx_lowa rxa low low vdd vhv 0 channel
xb outb voutb tx_highb tx_lowb rxb rx_resetb low vdd vhv 0 channel
xc outc voutc tx_highc tx_lowc low low low vdd vhv 0 channel

.end
