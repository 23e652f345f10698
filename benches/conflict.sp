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
Vtx_high in_tx_high 0 pwl(0n 0 1500n 0 1500.3n {vdd} 1884.64n {vdd} 1884.94n 0 2076.96n 0
+ 2077.26n {vdd} 2173.12n {vdd} 2173.42n 0 2365.44n 0 2365.74n {vdd} 2557.76n {vdd}
+ 2558.06n 0)
Vtx_low in_tx_low 0 pwl(0n {vdd} 1500n {vdd} 1500.3n 0 1692.32n 0 1692.62n {vdd} 2076.96n {vdd}
+ 2077.26n 0 2173.12n 0 2173.42n {vdd})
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
+ 1500n 0 1500.2n 1 1500.4n 0 1500.6n 1 1500.8n 0 1501n 1 1501.2n 0 1501.4n 1
+ 1501.6n 0 1501.8n 1 1502n 0 1502.2n 1 1502.4n 0 1502.6n 1 1502.8n 0 1503n 1
+ 1503.2n 0 1503.4n 1 1503.6n 0 1503.8n 1 1504n 0 1504.2n 1 1504.4n 0 1504.6n 1
+ 1504.8n 0 1505n 1 1505.2n 0 1505.4n 1 1505.6n 0 1505.8n 1 1506n 0 1506.2n 1
+ 1506.4n 0 1506.6n 1 1506.8n 0 1507n 1 1507.2n 0 1507.4n 1 1507.6n 0 1507.8n 1
+ 1508n 0 1508.2n 1 1508.4n 0 1508.6n 1 1508.8n 0 1509n 1 1509.2n 0 1509.4n 1
+ 1509.6n 0 1509.8n 1 1510n 0 1510.2n 1 1510.4n 0 1510.6n 1 1510.8n 0 1511n 1
+ 1511.2n 0 1511.4n 1 1511.6n 0 1511.8n 1 1692.32n 0 1692.52n 1 1692.72n 0 1692.92n 1
+ 1693.12n 0 1693.32n 1 1693.52n 0 1693.72n 1 1693.92n 0 1694.12n 1 1694.32n 0 1694.52n 1
+ 1694.72n 0 1694.92n 1 1695.12n 0 1695.32n 1 1695.52n 0 1695.72n 1 1695.92n 0 1696.12n 1
+ 1696.32n 0 1696.52n 1 1696.72n 0 1696.92n 1 1697.12n 0 1697.32n 1 1697.52n 0 1697.72n 1
+ 1697.92n 0 1698.12n 1 1698.32n 0 1698.52n 1 1698.72n 0 1698.92n 1 1699.12n 0 1699.32n 1
+ 1699.52n 0 1699.72n 1 1699.92n 0 1700.12n 1 1700.32n 0 1700.52n 1 1700.72n 0 1700.92n 1
+ 1701.12n 0 1701.32n 1 1701.52n 0 1701.72n 1 1701.92n 0 1702.12n 1 1702.32n 0 1702.52n 1
+ 1702.72n 0 1702.92n 1 1703.12n 0 1703.32n 1 1703.52n 0 1703.72n 1 1703.92n 0 1704.12n 1
+ 1884.64n 0 1884.84n 1 1885.04n 0 1885.24n 1 1885.44n 0 1885.64n 1 1885.84n 0 1886.04n 1
+ 1886.24n 0 1886.44n 1 1886.64n 0 1886.84n 1 1887.04n 0 1887.24n 1 1887.44n 0 1887.64n 1
+ 1887.84n 0 1888.04n 1 1888.24n 0 1888.44n 1 1888.64n 0 1888.84n 1 1889.04n 0 1889.24n 1
+ 1889.44n 0 1889.64n 1 1889.84n 0 1890.04n 1 1890.24n 0 1890.44n 1 1890.64n 0 1890.84n 1
+ 1891.04n 0 1891.24n 1 1891.44n 0 1891.64n 1 1891.84n 0 1892.04n 1 1892.24n 0 1892.44n 1
+ 1892.64n 0 1892.84n 1 1893.04n 0 1893.24n 1 1893.44n 0 1893.64n 1 1893.84n 0 1894.04n 1
+ 1894.24n 0 1894.44n 1 1894.64n 0 1894.84n 1 1895.04n 0 1895.24n 1 1895.44n 0 1895.64n 1
+ 1895.84n 0 1896.04n 1 1896.24n 0 1896.44n 1 2076.96n 0 2077.16n 1 2077.36n 0 2077.56n 1
+ 2077.76n 0 2077.96n 1 2078.16n 0 2078.36n 1 2078.56n 0 2078.76n 1 2078.96n 0 2079.16n 1
+ 2079.36n 0 2079.56n 1 2079.76n 0 2079.96n 1 2080.16n 0 2080.36n 1 2080.56n 0 2080.76n 1
+ 2080.96n 0 2081.16n 1 2081.36n 0 2081.56n 1 2081.76n 0 2081.96n 1 2082.16n 0 2082.36n 1
+ 2082.56n 0 2082.76n 1 2082.96n 0 2083.16n 1 2083.36n 0 2083.56n 1 2083.76n 0 2083.96n 1
+ 2084.16n 0 2084.36n 1 2084.56n 0 2084.76n 1 2084.96n 0 2085.16n 1 2085.36n 0 2085.56n 1
+ 2085.76n 0 2085.96n 1 2086.16n 0 2086.36n 1 2086.56n 0 2086.76n 1 2086.96n 0 2087.16n 1
+ 2087.36n 0 2087.56n 1 2087.76n 0 2087.96n 1 2088.16n 0 2088.36n 1 2088.56n 0 2088.76n 1
+ 2088.96n 0 2173.12n 1 2173.32n 0 2173.52n 1 2173.72n 0 2173.92n 1 2174.12n 0 2174.32n 1
+ 2174.52n 0 2174.72n 1 2174.92n 0 2175.12n 1 2175.32n 0 2175.52n 1 2175.72n 0 2175.92n 1
+ 2176.12n 0 2176.32n 1 2176.52n 0 2176.72n 1 2176.92n 0 2177.12n 1 2177.32n 0 2177.52n 1
+ 2177.72n 0 2177.92n 1 2178.12n 0 2178.32n 1 2178.52n 0 2178.72n 1 2178.92n 0 2179.12n 1
+ 2179.32n 0 2179.52n 1 2179.72n 0 2179.92n 1 2180.12n 0 2180.32n 1 2180.52n 0 2180.72n 1
+ 2180.92n 0 2181.12n 1 2181.32n 0 2181.52n 1 2181.72n 0 2181.92n 1 2182.12n 0 2182.32n 1
+ 2182.52n 0 2182.72n 1 2182.92n 0 2183.12n 1 2183.32n 0 2183.52n 1 2183.72n 0 2183.92n 1
+ 2184.12n 0 2184.32n 1 2184.52n 0 2184.72n 1 2184.92n 0 2185.12n 1 2365.44n 0 2365.64n 1
+ 2365.84n 0 2366.04n 1 2366.24n 0 2366.44n 1 2366.64n 0 2366.84n 1 2367.04n 0 2367.24n 1
+ 2367.44n 0 2367.64n 1 2367.84n 0 2368.04n 1 2368.24n 0 2368.44n 1 2368.64n 0 2368.84n 1
+ 2369.04n 0 2369.24n 1 2369.44n 0 2369.64n 1 2369.84n 0 2370.04n 1 2370.24n 0 2370.44n 1
+ 2370.64n 0 2370.84n 1 2371.04n 0 2371.24n 1 2371.44n 0 2371.64n 1 2371.84n 0 2372.04n 1
+ 2372.24n 0 2372.44n 1 2372.64n 0 2372.84n 1 2373.04n 0 2373.24n 1 2373.44n 0 2373.64n 1
+ 2373.84n 0 2374.04n 1 2374.24n 0 2374.44n 1 2374.64n 0 2374.84n 1 2375.04n 0 2375.24n 1
+ 2375.44n 0 2375.64n 1 2375.84n 0 2376.04n 1 2376.24n 0 2376.44n 1 2376.64n 0 2376.84n 1
+ 2377.04n 0 2377.24n 1 2377.44n 0 2557.76n 1 2557.96n 0 2558.16n 1 2558.36n 0 2558.56n 1
+ 2558.76n 0 2558.96n 1 2559.16n 0 2559.36n 1 2559.56n 0 2559.76n 1 2559.96n 0 2560.16n 1
+ 2560.36n 0 2560.56n 1 2560.76n 0 2560.96n 1 2561.16n 0 2561.36n 1 2561.56n 0 2561.76n 1
+ 2561.96n 0 2562.16n 1 2562.36n 0 2562.56n 1 2562.76n 0 2562.96n 1 2563.16n 0 2563.36n 1
+ 2563.56n 0 2563.76n 1 2563.96n 0 2564.16n 1 2564.36n 0 2564.56n 1 2564.76n 0 2564.96n 1
+ 2565.16n 0 2565.36n 1 2565.56n 0 2565.76n 1 2565.96n 0 2566.16n 1 2566.36n 0 2566.56n 1
+ 2566.76n 0 2566.96n 1 2567.16n 0 2567.36n 1 2567.56n 0 2567.76n 1 2567.96n 0 2568.16n 1
+ 2568.36n 0 2568.56n 1 2568.76n 0 2568.96n 1 2569.16n 0 2569.36n 1 2569.56n 0 2569.76n 1)
Rpace pace 0 1meg

.control
set num_threads=1
save v(out) v(vout) v(xdut.foot) v(vdd) v(vhv) v(xdut.enl)
save v(xdut.g1) v(xdut.g1b) v(xdut.h1) v(xdut.rxh) v(xdut.rxhb) v(xdut.rxl)
save v(xdut.vhalf) v(xdut.vhvl) v(xdut.vmid) v(xdut.vq) v(xdut.xdrv.g3) v(xdut.xdrv.gcn)
save v(xdut.xdrv.lt) v(xdut.xdrv.w1) v(xdut.xdrv.w2) v(xdut.xdrv.gq) v(xdut.xdrv.xn2) v(xdut.xdrv.xn3)
save v(xdut.xdrv.xp1) v(xdut.xdrv.xp2) v(xdut.xilk.lowv) v(xdut.xilk.sg) v(xdut.xlsg.inb) v(xdut.xlsh.down)
save v(xdut.xlsh.sink) v(xdut.xlsh.up) v(xdut.xlsr.inb) v(xdut.xrails.r1) v(xdut.xrails.r6) v(xdut.xrails.r7)
save v(i(vhv)) v(xdut.enh)
save @m.xdut.xdrv.xmp3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xdrv.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xdrv.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xdrv.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.1n 2760.08n 0 4n
write conflict.raw
.endc

.end
