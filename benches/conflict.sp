conflict: both transmit inputs asserted, and a reset in mid-pulse

.include spice/channel.spice
.include benches/parts.spice

* supplies ramp with every input at its reset level
VDD vdd 0 pwl(0 0 200n {vdd})
VHV vhv 0 pwl(0 0 200n {vhv})

xdut out vout tx_high tx_low rx rx_reset range_low vdd vhv 0 channel
xload out 0 transducer
cload vout 0 3p

* high, both, low, high cut by a reset after 4 clocks, then both from low
Vtx_high in_tx_high 0 pwl(0n 0 800n 0 800.3n {vdd} 1184.64n {vdd} 1184.94n 0 1376.96n 0
+ 1377.26n {vdd} 1473.12n {vdd} 1473.42n 0 1665.44n 0 1665.74n {vdd} 1857.76n {vdd}
+ 1858.06n 0)
Vtx_low in_tx_low 0 pwl(0n {vdd} 800n {vdd} 800.3n 0 992.32n 0 992.62n {vdd} 1376.96n {vdd}
+ 1377.26n 0 1473.12n 0 1473.42n {vdd})
Vrx in_rx 0 0
Vrx_reset in_rx_reset 0 0
Vrange_low in_range_low 0 0

* real edges through a source resistance and a buffer
Rs_tx_high in_tx_high drive_tx_high 100
xbuf_tx_high drive_tx_high tx_high vdd 0 logic_buffer
Rs_tx_low in_tx_low drive_tx_low 100
xbuf_tx_low drive_tx_low tx_low vdd 0 logic_buffer
Rs_rx in_rx drive_rx 100
xbuf_rx drive_rx rx vdd 0 logic_buffer
Rs_rx_reset in_rx_reset drive_rx_reset 100
xbuf_rx_reset drive_rx_reset rx_reset vdd 0 logic_buffer
Rs_range_low in_range_low drive_range_low 100
xbuf_range_low drive_range_low range_low vdd 0 logic_buffer

* breakpoints every 0.2 ns for 12 ns after each command
Vpace pace 0 pwl(0 0
+ 800n 0 800.2n 1 800.4n 0 800.6n 1 800.8n 0 801n 1 801.2n 0 801.4n 1
+ 801.6n 0 801.8n 1 802n 0 802.2n 1 802.4n 0 802.6n 1 802.8n 0 803n 1
+ 803.2n 0 803.4n 1 803.6n 0 803.8n 1 804n 0 804.2n 1 804.4n 0 804.6n 1
+ 804.8n 0 805n 1 805.2n 0 805.4n 1 805.6n 0 805.8n 1 806n 0 806.2n 1
+ 806.4n 0 806.6n 1 806.8n 0 807n 1 807.2n 0 807.4n 1 807.6n 0 807.8n 1
+ 808n 0 808.2n 1 808.4n 0 808.6n 1 808.8n 0 809n 1 809.2n 0 809.4n 1
+ 809.6n 0 809.8n 1 810n 0 810.2n 1 810.4n 0 810.6n 1 810.8n 0 811n 1
+ 811.2n 0 811.4n 1 811.6n 0 811.8n 1 992.32n 0 992.52n 1 992.72n 0 992.92n 1
+ 993.12n 0 993.32n 1 993.52n 0 993.72n 1 993.92n 0 994.12n 1 994.32n 0 994.52n 1
+ 994.72n 0 994.92n 1 995.12n 0 995.32n 1 995.52n 0 995.72n 1 995.92n 0 996.12n 1
+ 996.32n 0 996.52n 1 996.72n 0 996.92n 1 997.12n 0 997.32n 1 997.52n 0 997.72n 1
+ 997.92n 0 998.12n 1 998.32n 0 998.52n 1 998.72n 0 998.92n 1 999.12n 0 999.32n 1
+ 999.52n 0 999.72n 1 999.92n 0 1000.12n 1 1000.32n 0 1000.52n 1 1000.72n 0 1000.92n 1
+ 1001.12n 0 1001.32n 1 1001.52n 0 1001.72n 1 1001.92n 0 1002.12n 1 1002.32n 0 1002.52n 1
+ 1002.72n 0 1002.92n 1 1003.12n 0 1003.32n 1 1003.52n 0 1003.72n 1 1003.92n 0 1004.12n 1
+ 1184.64n 0 1184.84n 1 1185.04n 0 1185.24n 1 1185.44n 0 1185.64n 1 1185.84n 0 1186.04n 1
+ 1186.24n 0 1186.44n 1 1186.64n 0 1186.84n 1 1187.04n 0 1187.24n 1 1187.44n 0 1187.64n 1
+ 1187.84n 0 1188.04n 1 1188.24n 0 1188.44n 1 1188.64n 0 1188.84n 1 1189.04n 0 1189.24n 1
+ 1189.44n 0 1189.64n 1 1189.84n 0 1190.04n 1 1190.24n 0 1190.44n 1 1190.64n 0 1190.84n 1
+ 1191.04n 0 1191.24n 1 1191.44n 0 1191.64n 1 1191.84n 0 1192.04n 1 1192.24n 0 1192.44n 1
+ 1192.64n 0 1192.84n 1 1193.04n 0 1193.24n 1 1193.44n 0 1193.64n 1 1193.84n 0 1194.04n 1
+ 1194.24n 0 1194.44n 1 1194.64n 0 1194.84n 1 1195.04n 0 1195.24n 1 1195.44n 0 1195.64n 1
+ 1195.84n 0 1196.04n 1 1196.24n 0 1196.44n 1 1376.96n 0 1377.16n 1 1377.36n 0 1377.56n 1
+ 1377.76n 0 1377.96n 1 1378.16n 0 1378.36n 1 1378.56n 0 1378.76n 1 1378.96n 0 1379.16n 1
+ 1379.36n 0 1379.56n 1 1379.76n 0 1379.96n 1 1380.16n 0 1380.36n 1 1380.56n 0 1380.76n 1
+ 1380.96n 0 1381.16n 1 1381.36n 0 1381.56n 1 1381.76n 0 1381.96n 1 1382.16n 0 1382.36n 1
+ 1382.56n 0 1382.76n 1 1382.96n 0 1383.16n 1 1383.36n 0 1383.56n 1 1383.76n 0 1383.96n 1
+ 1384.16n 0 1384.36n 1 1384.56n 0 1384.76n 1 1384.96n 0 1385.16n 1 1385.36n 0 1385.56n 1
+ 1385.76n 0 1385.96n 1 1386.16n 0 1386.36n 1 1386.56n 0 1386.76n 1 1386.96n 0 1387.16n 1
+ 1387.36n 0 1387.56n 1 1387.76n 0 1387.96n 1 1388.16n 0 1388.36n 1 1388.56n 0 1388.76n 1
+ 1473.12n 0 1473.32n 1 1473.52n 0 1473.72n 1 1473.92n 0 1474.12n 1 1474.32n 0 1474.52n 1
+ 1474.72n 0 1474.92n 1 1475.12n 0 1475.32n 1 1475.52n 0 1475.72n 1 1475.92n 0 1476.12n 1
+ 1476.32n 0 1476.52n 1 1476.72n 0 1476.92n 1 1477.12n 0 1477.32n 1 1477.52n 0 1477.72n 1
+ 1477.92n 0 1478.12n 1 1478.32n 0 1478.52n 1 1478.72n 0 1478.92n 1 1479.12n 0 1479.32n 1
+ 1479.52n 0 1479.72n 1 1479.92n 0 1480.12n 1 1480.32n 0 1480.52n 1 1480.72n 0 1480.92n 1
+ 1481.12n 0 1481.32n 1 1481.52n 0 1481.72n 1 1481.92n 0 1482.12n 1 1482.32n 0 1482.52n 1
+ 1482.72n 0 1482.92n 1 1483.12n 0 1483.32n 1 1483.52n 0 1483.72n 1 1483.92n 0 1484.12n 1
+ 1484.32n 0 1484.52n 1 1484.72n 0 1484.92n 1 1665.44n 0 1665.64n 1 1665.84n 0 1666.04n 1
+ 1666.24n 0 1666.44n 1 1666.64n 0 1666.84n 1 1667.04n 0 1667.24n 1 1667.44n 0 1667.64n 1
+ 1667.84n 0 1668.04n 1 1668.24n 0 1668.44n 1 1668.64n 0 1668.84n 1 1669.04n 0 1669.24n 1
+ 1669.44n 0 1669.64n 1 1669.84n 0 1670.04n 1 1670.24n 0 1670.44n 1 1670.64n 0 1670.84n 1
+ 1671.04n 0 1671.24n 1 1671.44n 0 1671.64n 1 1671.84n 0 1672.04n 1 1672.24n 0 1672.44n 1
+ 1672.64n 0 1672.84n 1 1673.04n 0 1673.24n 1 1673.44n 0 1673.64n 1 1673.84n 0 1674.04n 1
+ 1674.24n 0 1674.44n 1 1674.64n 0 1674.84n 1 1675.04n 0 1675.24n 1 1675.44n 0 1675.64n 1
+ 1675.84n 0 1676.04n 1 1676.24n 0 1676.44n 1 1676.64n 0 1676.84n 1 1677.04n 0 1677.24n 1
+ 1857.76n 0 1857.96n 1 1858.16n 0 1858.36n 1 1858.56n 0 1858.76n 1 1858.96n 0 1859.16n 1
+ 1859.36n 0 1859.56n 1 1859.76n 0 1859.96n 1 1860.16n 0 1860.36n 1 1860.56n 0 1860.76n 1
+ 1860.96n 0 1861.16n 1 1861.36n 0 1861.56n 1 1861.76n 0 1861.96n 1 1862.16n 0 1862.36n 1
+ 1862.56n 0 1862.76n 1 1862.96n 0 1863.16n 1 1863.36n 0 1863.56n 1 1863.76n 0 1863.96n 1
+ 1864.16n 0 1864.36n 1 1864.56n 0 1864.76n 1 1864.96n 0 1865.16n 1 1865.36n 0 1865.56n 1
+ 1865.76n 0 1865.96n 1 1866.16n 0 1866.36n 1 1866.56n 0 1866.76n 1 1866.96n 0 1867.16n 1
+ 1867.36n 0 1867.56n 1 1867.76n 0 1867.96n 1 1868.16n 0 1868.36n 1 1868.56n 0 1868.76n 1
+ 1868.96n 0 1869.16n 1 1869.36n 0 1869.56n 1)
Rpace pace 0 1meg

.control
set num_threads=1
save v(out) v(vout) v(xdut.foot) v(vdd) v(vhv) v(xdut.enl)
save v(xdut.g1) v(xdut.g1b) v(xdut.h1) v(xdut.rxh) v(xdut.rxhb) v(xdut.rxl)
save v(xdut.vhalf) v(xdut.vhvl) v(xdut.vmid) v(xdut.vq) v(xdut.xdrv.g3) v(xdut.xdrv.gcn)
save v(xdut.xdrv.lt) v(xdut.xdrv.w1) v(xdut.xdrv.w2) v(xdut.xdrv.w3) v(xdut.xdrv.xn2) v(xdut.xdrv.xn3)
save v(xdut.xdrv.xp1) v(xdut.xdrv.xp2) v(xdut.xilk.lowv) v(xdut.xilk.sg) v(xdut.xlsg.inb) v(xdut.xlsh.down)
save v(xdut.xlsh.sink) v(xdut.xlsh.up) v(xdut.xlsr.inb) v(xdut.xrails.r1) v(xdut.xrails.r6) v(xdut.xrails.r7)
save v(i(vhv))
tran 0.1n 2060.08n 0 4n
write conflict.raw
.endc

.end
