stability stand-in with the preamplifier loop alone and the range input driven directly

.param vdd=1.8
.include cells.spice

.subckt channel OUT VOUT tx_high tx_low rx rx_reset range_low VDD VHV VSS
xpre FOOT VOUT rx_reset range_low IBP VDD VSS preamp
Rfoot FOOT VSS 1k
Ribp IBP VSS 1k
Rout OUT VSS 1k
.ends channel

Vdd vdd 0 dc {vdd}
Vhv vhv 0 dc 12
Vrange range_low 0 dc 0
Xdut out vout tx_high tx_low rx rx_reset range_low vdd vhv 0 channel
Rtx_high tx_high 0 1k
Rtx_low tx_low 0 1k
Rrx rx 0 1k
Rrx_reset rx_reset 0 1k

.csparam vdd_value = {vdd}

.control
set num_threads=1
op
print v(vout)
.endc

.end
