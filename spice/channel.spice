* channel: pulser, receive switch, preamplifier and bias

.subckt channel OUT VOUT tx_high tx_low rx rx_reset range_low VDD VHV VSS

* pulser rails and drive
xrails VHV VQ VMID VHALF VHVL VSS VTOP rails
xilk tx_high tx_low rx G1 ENH ENL RXL MFG RXH H1 VHV VMID FOOT rx_reset RESET VDD VSS interlock
xlsh ENH H1 VHVL VDD VHV VSS level_shifter_high
xlsg ENL G1 G1B VDD VMID VSS level_shifter_low
xlsr RXL RXH RXHB VDD VMID VSS level_shifter_low
xdrv OUT FOOT H1 G1 RXH MFG VQ VMID VHALF VHVL VHV VSS VTOP driver_switch

* receive
xpre FOOT VOUT RESET range_low IBP VDD VSS preamp
xbias IBP VDD VSS bias

.ends channel
