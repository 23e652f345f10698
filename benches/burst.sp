burst: two four-cycle bursts around a receive, at the sequencer timing

.include spice/channel.spice
.include benches/parts.spice

* supplies ramp with every input at its reset level
VDD vdd 0 pwl(0 0 200n {vdd})
VHV vhv 0 pwl(0 0 200n {vhv})

xdut out vout tx_high tx_low rx rx_reset range_low vdd vhv 0 channel
xload out 0 transducer
cload vout 0 3p

* sequencer outputs, clock 24.04 ns, bursts at 1500n and 4096.32n
Vtx_high in_tx_high 0 pwl(0n 0 1500n 0 1500.3n {vdd} 1692.32n {vdd} 1692.62n 0 1884.64n 0
+ 1884.94n {vdd} 2076.96n {vdd} 2077.26n 0 2269.28n 0 2269.58n {vdd} 2461.6n {vdd}
+ 2461.9n 0 2653.92n 0 2654.22n {vdd} 2846.24n {vdd} 2846.54n 0 4096.32n 0
+ 4096.62n {vdd} 4288.64n {vdd} 4288.94n 0 4480.96n 0 4481.26n {vdd} 4673.28n {vdd}
+ 4673.58n 0 4865.6n 0 4865.9n {vdd} 5057.92n {vdd} 5058.22n 0 5250.24n 0
+ 5250.54n {vdd} 5442.56n {vdd} 5442.86n 0)
Vtx_low in_tx_low 0 pwl(0n {vdd} 1500n {vdd} 1500.3n 0 1692.32n 0 1692.62n {vdd} 1884.64n {vdd}
+ 1884.94n 0 2076.96n 0 2077.26n {vdd} 2269.28n {vdd} 2269.58n 0 2461.6n 0
+ 2461.9n {vdd} 2653.92n {vdd} 2654.22n 0 2846.24n 0 2846.54n {vdd} 3423.2n {vdd}
+ 3423.5n 0 4000.16n 0 4000.46n {vdd} 4096.32n {vdd} 4096.62n 0 4288.64n 0
+ 4288.94n {vdd} 4480.96n {vdd} 4481.26n 0 4673.28n 0 4673.58n {vdd} 4865.6n {vdd}
+ 4865.9n 0 5057.92n 0 5058.22n {vdd} 5250.24n {vdd} 5250.54n 0 5442.56n 0
+ 5442.86n {vdd} 6019.52n {vdd} 6019.82n 0)
Vrx in_rx 0 pwl(0n 0 3423.2n 0 3423.5n {vdd} 4000.16n {vdd} 4000.46n 0 6019.52n 0
+ 6019.82n {vdd})
Vrx_reset in_rx_reset 0 pwl(0n 0 3423.2n 0 3423.5n {vdd} 3615.52n {vdd} 3615.82n 0 6019.52n 0
+ 6019.82n {vdd} 6211.84n {vdd} 6212.14n 0)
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

* breakpoints every 0.2 ns for 12 ns after each command, so the start of every edge is resolved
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
+ 2088.96n 0 2269.28n 1 2269.48n 0 2269.68n 1 2269.88n 0 2270.08n 1 2270.28n 0 2270.48n 1
+ 2270.68n 0 2270.88n 1 2271.08n 0 2271.28n 1 2271.48n 0 2271.68n 1 2271.88n 0 2272.08n 1
+ 2272.28n 0 2272.48n 1 2272.68n 0 2272.88n 1 2273.08n 0 2273.28n 1 2273.48n 0 2273.68n 1
+ 2273.88n 0 2274.08n 1 2274.28n 0 2274.48n 1 2274.68n 0 2274.88n 1 2275.08n 0 2275.28n 1
+ 2275.48n 0 2275.68n 1 2275.88n 0 2276.08n 1 2276.28n 0 2276.48n 1 2276.68n 0 2276.88n 1
+ 2277.08n 0 2277.28n 1 2277.48n 0 2277.68n 1 2277.88n 0 2278.08n 1 2278.28n 0 2278.48n 1
+ 2278.68n 0 2278.88n 1 2279.08n 0 2279.28n 1 2279.48n 0 2279.68n 1 2279.88n 0 2280.08n 1
+ 2280.28n 0 2280.48n 1 2280.68n 0 2280.88n 1 2281.08n 0 2281.28n 1 2461.6n 0 2461.8n 1
+ 2462n 0 2462.2n 1 2462.4n 0 2462.6n 1 2462.8n 0 2463n 1 2463.2n 0 2463.4n 1
+ 2463.6n 0 2463.8n 1 2464n 0 2464.2n 1 2464.4n 0 2464.6n 1 2464.8n 0 2465n 1
+ 2465.2n 0 2465.4n 1 2465.6n 0 2465.8n 1 2466n 0 2466.2n 1 2466.4n 0 2466.6n 1
+ 2466.8n 0 2467n 1 2467.2n 0 2467.4n 1 2467.6n 0 2467.8n 1 2468n 0 2468.2n 1
+ 2468.4n 0 2468.6n 1 2468.8n 0 2469n 1 2469.2n 0 2469.4n 1 2469.6n 0 2469.8n 1
+ 2470n 0 2470.2n 1 2470.4n 0 2470.6n 1 2470.8n 0 2471n 1 2471.2n 0 2471.4n 1
+ 2471.6n 0 2471.8n 1 2472n 0 2472.2n 1 2472.4n 0 2472.6n 1 2472.8n 0 2473n 1
+ 2473.2n 0 2473.4n 1 2473.6n 0 2653.92n 1 2654.12n 0 2654.32n 1 2654.52n 0 2654.72n 1
+ 2654.92n 0 2655.12n 1 2655.32n 0 2655.52n 1 2655.72n 0 2655.92n 1 2656.12n 0 2656.32n 1
+ 2656.52n 0 2656.72n 1 2656.92n 0 2657.12n 1 2657.32n 0 2657.52n 1 2657.72n 0 2657.92n 1
+ 2658.12n 0 2658.32n 1 2658.52n 0 2658.72n 1 2658.92n 0 2659.12n 1 2659.32n 0 2659.52n 1
+ 2659.72n 0 2659.92n 1 2660.12n 0 2660.32n 1 2660.52n 0 2660.72n 1 2660.92n 0 2661.12n 1
+ 2661.32n 0 2661.52n 1 2661.72n 0 2661.92n 1 2662.12n 0 2662.32n 1 2662.52n 0 2662.72n 1
+ 2662.92n 0 2663.12n 1 2663.32n 0 2663.52n 1 2663.72n 0 2663.92n 1 2664.12n 0 2664.32n 1
+ 2664.52n 0 2664.72n 1 2664.92n 0 2665.12n 1 2665.32n 0 2665.52n 1 2665.72n 0 2665.92n 1
+ 2846.24n 0 2846.44n 1 2846.64n 0 2846.84n 1 2847.04n 0 2847.24n 1 2847.44n 0 2847.64n 1
+ 2847.84n 0 2848.04n 1 2848.24n 0 2848.44n 1 2848.64n 0 2848.84n 1 2849.04n 0 2849.24n 1
+ 2849.44n 0 2849.64n 1 2849.84n 0 2850.04n 1 2850.24n 0 2850.44n 1 2850.64n 0 2850.84n 1
+ 2851.04n 0 2851.24n 1 2851.44n 0 2851.64n 1 2851.84n 0 2852.04n 1 2852.24n 0 2852.44n 1
+ 2852.64n 0 2852.84n 1 2853.04n 0 2853.24n 1 2853.44n 0 2853.64n 1 2853.84n 0 2854.04n 1
+ 2854.24n 0 2854.44n 1 2854.64n 0 2854.84n 1 2855.04n 0 2855.24n 1 2855.44n 0 2855.64n 1
+ 2855.84n 0 2856.04n 1 2856.24n 0 2856.44n 1 2856.64n 0 2856.84n 1 2857.04n 0 2857.24n 1
+ 2857.44n 0 2857.64n 1 2857.84n 0 2858.04n 1 2858.24n 0 3423.2n 1 3423.4n 0 3423.6n 1
+ 3423.8n 0 3424n 1 3424.2n 0 3424.4n 1 3424.6n 0 3424.8n 1 3425n 0 3425.2n 1
+ 3425.4n 0 3425.6n 1 3425.8n 0 3426n 1 3426.2n 0 3426.4n 1 3426.6n 0 3426.8n 1
+ 3427n 0 3427.2n 1 3427.4n 0 3427.6n 1 3427.8n 0 3428n 1 3428.2n 0 3428.4n 1
+ 3428.6n 0 3428.8n 1 3429n 0 3429.2n 1 3429.4n 0 3429.6n 1 3429.8n 0 3430n 1
+ 3430.2n 0 3430.4n 1 3430.6n 0 3430.8n 1 3431n 0 3431.2n 1 3431.4n 0 3431.6n 1
+ 3431.8n 0 3432n 1 3432.2n 0 3432.4n 1 3432.6n 0 3432.8n 1 3433n 0 3433.2n 1
+ 3433.4n 0 3433.6n 1 3433.8n 0 3434n 1 3434.2n 0 3434.4n 1 3434.6n 0 3434.8n 1
+ 3435n 0 3435.2n 1 3615.52n 0 3615.72n 1 3615.92n 0 3616.12n 1 3616.32n 0 3616.52n 1
+ 3616.72n 0 3616.92n 1 3617.12n 0 3617.32n 1 3617.52n 0 3617.72n 1 3617.92n 0 3618.12n 1
+ 3618.32n 0 3618.52n 1 3618.72n 0 3618.92n 1 3619.12n 0 3619.32n 1 3619.52n 0 3619.72n 1
+ 3619.92n 0 3620.12n 1 3620.32n 0 3620.52n 1 3620.72n 0 3620.92n 1 3621.12n 0 3621.32n 1
+ 3621.52n 0 3621.72n 1 3621.92n 0 3622.12n 1 3622.32n 0 3622.52n 1 3622.72n 0 3622.92n 1
+ 3623.12n 0 3623.32n 1 3623.52n 0 3623.72n 1 3623.92n 0 3624.12n 1 3624.32n 0 3624.52n 1
+ 3624.72n 0 3624.92n 1 3625.12n 0 3625.32n 1 3625.52n 0 3625.72n 1 3625.92n 0 3626.12n 1
+ 3626.32n 0 3626.52n 1 3626.72n 0 3626.92n 1 3627.12n 0 3627.32n 1 3627.52n 0 4000.16n 1
+ 4000.36n 0 4000.56n 1 4000.76n 0 4000.96n 1 4001.16n 0 4001.36n 1 4001.56n 0 4001.76n 1
+ 4001.96n 0 4002.16n 1 4002.36n 0 4002.56n 1 4002.76n 0 4002.96n 1 4003.16n 0 4003.36n 1
+ 4003.56n 0 4003.76n 1 4003.96n 0 4004.16n 1 4004.36n 0 4004.56n 1 4004.76n 0 4004.96n 1
+ 4005.16n 0 4005.36n 1 4005.56n 0 4005.76n 1 4005.96n 0 4006.16n 1 4006.36n 0 4006.56n 1
+ 4006.76n 0 4006.96n 1 4007.16n 0 4007.36n 1 4007.56n 0 4007.76n 1 4007.96n 0 4008.16n 1
+ 4008.36n 0 4008.56n 1 4008.76n 0 4008.96n 1 4009.16n 0 4009.36n 1 4009.56n 0 4009.76n 1
+ 4009.96n 0 4010.16n 1 4010.36n 0 4010.56n 1 4010.76n 0 4010.96n 1 4011.16n 0 4011.36n 1
+ 4011.56n 0 4011.76n 1 4011.96n 0 4012.16n 1 4096.32n 0 4096.52n 1 4096.72n 0 4096.92n 1
+ 4097.12n 0 4097.32n 1 4097.52n 0 4097.72n 1 4097.92n 0 4098.12n 1 4098.32n 0 4098.52n 1
+ 4098.72n 0 4098.92n 1 4099.12n 0 4099.32n 1 4099.52n 0 4099.72n 1 4099.92n 0 4100.12n 1
+ 4100.32n 0 4100.52n 1 4100.72n 0 4100.92n 1 4101.12n 0 4101.32n 1 4101.52n 0 4101.72n 1
+ 4101.92n 0 4102.12n 1 4102.32n 0 4102.52n 1 4102.72n 0 4102.92n 1 4103.12n 0 4103.32n 1
+ 4103.52n 0 4103.72n 1 4103.92n 0 4104.12n 1 4104.32n 0 4104.52n 1 4104.72n 0 4104.92n 1
+ 4105.12n 0 4105.32n 1 4105.52n 0 4105.72n 1 4105.92n 0 4106.12n 1 4106.32n 0 4106.52n 1
+ 4106.72n 0 4106.92n 1 4107.12n 0 4107.32n 1 4107.52n 0 4107.72n 1 4107.92n 0 4108.12n 1
+ 4108.32n 0 4288.64n 1 4288.84n 0 4289.04n 1 4289.24n 0 4289.44n 1 4289.64n 0 4289.84n 1
+ 4290.04n 0 4290.24n 1 4290.44n 0 4290.64n 1 4290.84n 0 4291.04n 1 4291.24n 0 4291.44n 1
+ 4291.64n 0 4291.84n 1 4292.04n 0 4292.24n 1 4292.44n 0 4292.64n 1 4292.84n 0 4293.04n 1
+ 4293.24n 0 4293.44n 1 4293.64n 0 4293.84n 1 4294.04n 0 4294.24n 1 4294.44n 0 4294.64n 1
+ 4294.84n 0 4295.04n 1 4295.24n 0 4295.44n 1 4295.64n 0 4295.84n 1 4296.04n 0 4296.24n 1
+ 4296.44n 0 4296.64n 1 4296.84n 0 4297.04n 1 4297.24n 0 4297.44n 1 4297.64n 0 4297.84n 1
+ 4298.04n 0 4298.24n 1 4298.44n 0 4298.64n 1 4298.84n 0 4299.04n 1 4299.24n 0 4299.44n 1
+ 4299.64n 0 4299.84n 1 4300.04n 0 4300.24n 1 4300.44n 0 4300.64n 1 4480.96n 0 4481.16n 1
+ 4481.36n 0 4481.56n 1 4481.76n 0 4481.96n 1 4482.16n 0 4482.36n 1 4482.56n 0 4482.76n 1
+ 4482.96n 0 4483.16n 1 4483.36n 0 4483.56n 1 4483.76n 0 4483.96n 1 4484.16n 0 4484.36n 1
+ 4484.56n 0 4484.76n 1 4484.96n 0 4485.16n 1 4485.36n 0 4485.56n 1 4485.76n 0 4485.96n 1
+ 4486.16n 0 4486.36n 1 4486.56n 0 4486.76n 1 4486.96n 0 4487.16n 1 4487.36n 0 4487.56n 1
+ 4487.76n 0 4487.96n 1 4488.16n 0 4488.36n 1 4488.56n 0 4488.76n 1 4488.96n 0 4489.16n 1
+ 4489.36n 0 4489.56n 1 4489.76n 0 4489.96n 1 4490.16n 0 4490.36n 1 4490.56n 0 4490.76n 1
+ 4490.96n 0 4491.16n 1 4491.36n 0 4491.56n 1 4491.76n 0 4491.96n 1 4492.16n 0 4492.36n 1
+ 4492.56n 0 4492.76n 1 4492.96n 0 4673.28n 1 4673.48n 0 4673.68n 1 4673.88n 0 4674.08n 1
+ 4674.28n 0 4674.48n 1 4674.68n 0 4674.88n 1 4675.08n 0 4675.28n 1 4675.48n 0 4675.68n 1
+ 4675.88n 0 4676.08n 1 4676.28n 0 4676.48n 1 4676.68n 0 4676.88n 1 4677.08n 0 4677.28n 1
+ 4677.48n 0 4677.68n 1 4677.88n 0 4678.08n 1 4678.28n 0 4678.48n 1 4678.68n 0 4678.88n 1
+ 4679.08n 0 4679.28n 1 4679.48n 0 4679.68n 1 4679.88n 0 4680.08n 1 4680.28n 0 4680.48n 1
+ 4680.68n 0 4680.88n 1 4681.08n 0 4681.28n 1 4681.48n 0 4681.68n 1 4681.88n 0 4682.08n 1
+ 4682.28n 0 4682.48n 1 4682.68n 0 4682.88n 1 4683.08n 0 4683.28n 1 4683.48n 0 4683.68n 1
+ 4683.88n 0 4684.08n 1 4684.28n 0 4684.48n 1 4684.68n 0 4684.88n 1 4685.08n 0 4685.28n 1
+ 4865.6n 0 4865.8n 1 4866n 0 4866.2n 1 4866.4n 0 4866.6n 1 4866.8n 0 4867n 1
+ 4867.2n 0 4867.4n 1 4867.6n 0 4867.8n 1 4868n 0 4868.2n 1 4868.4n 0 4868.6n 1
+ 4868.8n 0 4869n 1 4869.2n 0 4869.4n 1 4869.6n 0 4869.8n 1 4870n 0 4870.2n 1
+ 4870.4n 0 4870.6n 1 4870.8n 0 4871n 1 4871.2n 0 4871.4n 1 4871.6n 0 4871.8n 1
+ 4872n 0 4872.2n 1 4872.4n 0 4872.6n 1 4872.8n 0 4873n 1 4873.2n 0 4873.4n 1
+ 4873.6n 0 4873.8n 1 4874n 0 4874.2n 1 4874.4n 0 4874.6n 1 4874.8n 0 4875n 1
+ 4875.2n 0 4875.4n 1 4875.6n 0 4875.8n 1 4876n 0 4876.2n 1 4876.4n 0 4876.6n 1
+ 4876.8n 0 4877n 1 4877.2n 0 4877.4n 1 4877.6n 0 5057.92n 1 5058.12n 0 5058.32n 1
+ 5058.52n 0 5058.72n 1 5058.92n 0 5059.12n 1 5059.32n 0 5059.52n 1 5059.72n 0 5059.92n 1
+ 5060.12n 0 5060.32n 1 5060.52n 0 5060.72n 1 5060.92n 0 5061.12n 1 5061.32n 0 5061.52n 1
+ 5061.72n 0 5061.92n 1 5062.12n 0 5062.32n 1 5062.52n 0 5062.72n 1 5062.92n 0 5063.12n 1
+ 5063.32n 0 5063.52n 1 5063.72n 0 5063.92n 1 5064.12n 0 5064.32n 1 5064.52n 0 5064.72n 1
+ 5064.92n 0 5065.12n 1 5065.32n 0 5065.52n 1 5065.72n 0 5065.92n 1 5066.12n 0 5066.32n 1
+ 5066.52n 0 5066.72n 1 5066.92n 0 5067.12n 1 5067.32n 0 5067.52n 1 5067.72n 0 5067.92n 1
+ 5068.12n 0 5068.32n 1 5068.52n 0 5068.72n 1 5068.92n 0 5069.12n 1 5069.32n 0 5069.52n 1
+ 5069.72n 0 5069.92n 1 5250.24n 0 5250.44n 1 5250.64n 0 5250.84n 1 5251.04n 0 5251.24n 1
+ 5251.44n 0 5251.64n 1 5251.84n 0 5252.04n 1 5252.24n 0 5252.44n 1 5252.64n 0 5252.84n 1
+ 5253.04n 0 5253.24n 1 5253.44n 0 5253.64n 1 5253.84n 0 5254.04n 1 5254.24n 0 5254.44n 1
+ 5254.64n 0 5254.84n 1 5255.04n 0 5255.24n 1 5255.44n 0 5255.64n 1 5255.84n 0 5256.04n 1
+ 5256.24n 0 5256.44n 1 5256.64n 0 5256.84n 1 5257.04n 0 5257.24n 1 5257.44n 0 5257.64n 1
+ 5257.84n 0 5258.04n 1 5258.24n 0 5258.44n 1 5258.64n 0 5258.84n 1 5259.04n 0 5259.24n 1
+ 5259.44n 0 5259.64n 1 5259.84n 0 5260.04n 1 5260.24n 0 5260.44n 1 5260.64n 0 5260.84n 1
+ 5261.04n 0 5261.24n 1 5261.44n 0 5261.64n 1 5261.84n 0 5262.04n 1 5262.24n 0 5442.56n 1
+ 5442.76n 0 5442.96n 1 5443.16n 0 5443.36n 1 5443.56n 0 5443.76n 1 5443.96n 0 5444.16n 1
+ 5444.36n 0 5444.56n 1 5444.76n 0 5444.96n 1 5445.16n 0 5445.36n 1 5445.56n 0 5445.76n 1
+ 5445.96n 0 5446.16n 1 5446.36n 0 5446.56n 1 5446.76n 0 5446.96n 1 5447.16n 0 5447.36n 1
+ 5447.56n 0 5447.76n 1 5447.96n 0 5448.16n 1 5448.36n 0 5448.56n 1 5448.76n 0 5448.96n 1
+ 5449.16n 0 5449.36n 1 5449.56n 0 5449.76n 1 5449.96n 0 5450.16n 1 5450.36n 0 5450.56n 1
+ 5450.76n 0 5450.96n 1 5451.16n 0 5451.36n 1 5451.56n 0 5451.76n 1 5451.96n 0 5452.16n 1
+ 5452.36n 0 5452.56n 1 5452.76n 0 5452.96n 1 5453.16n 0 5453.36n 1 5453.56n 0 5453.76n 1
+ 5453.96n 0 5454.16n 1 5454.36n 0 5454.56n 1 6019.52n 0 6019.72n 1 6019.92n 0 6020.12n 1
+ 6020.32n 0 6020.52n 1 6020.72n 0 6020.92n 1 6021.12n 0 6021.32n 1 6021.52n 0 6021.72n 1
+ 6021.92n 0 6022.12n 1 6022.32n 0 6022.52n 1 6022.72n 0 6022.92n 1 6023.12n 0 6023.32n 1
+ 6023.52n 0 6023.72n 1 6023.92n 0 6024.12n 1 6024.32n 0 6024.52n 1 6024.72n 0 6024.92n 1
+ 6025.12n 0 6025.32n 1 6025.52n 0 6025.72n 1 6025.92n 0 6026.12n 1 6026.32n 0 6026.52n 1
+ 6026.72n 0 6026.92n 1 6027.12n 0 6027.32n 1 6027.52n 0 6027.72n 1 6027.92n 0 6028.12n 1
+ 6028.32n 0 6028.52n 1 6028.72n 0 6028.92n 1 6029.12n 0 6029.32n 1 6029.52n 0 6029.72n 1
+ 6029.92n 0 6030.12n 1 6030.32n 0 6030.52n 1 6030.72n 0 6030.92n 1 6031.12n 0 6031.32n 1
+ 6031.52n 0 6211.84n 1 6212.04n 0 6212.24n 1 6212.44n 0 6212.64n 1 6212.84n 0 6213.04n 1
+ 6213.24n 0 6213.44n 1 6213.64n 0 6213.84n 1 6214.04n 0 6214.24n 1 6214.44n 0 6214.64n 1
+ 6214.84n 0 6215.04n 1 6215.24n 0 6215.44n 1 6215.64n 0 6215.84n 1 6216.04n 0 6216.24n 1
+ 6216.44n 0 6216.64n 1 6216.84n 0 6217.04n 1 6217.24n 0 6217.44n 1 6217.64n 0 6217.84n 1
+ 6218.04n 0 6218.24n 1 6218.44n 0 6218.64n 1 6218.84n 0 6219.04n 1 6219.24n 0 6219.44n 1
+ 6219.64n 0 6219.84n 1 6220.04n 0 6220.24n 1 6220.44n 0 6220.64n 1 6220.84n 0 6221.04n 1
+ 6221.24n 0 6221.44n 1 6221.64n 0 6221.84n 1 6222.04n 0 6222.24n 1 6222.44n 0 6222.64n 1
+ 6222.84n 0 6223.04n 1 6223.24n 0 6223.44n 1 6223.64n 0 6223.84n 1)
Rpace pace 0 1meg

.control
set num_threads=1
save v(out) v(vout) v(xdut.foot) v(vdd) v(vhv) v(xdut.enl)
save v(xdut.g1) v(xdut.g1b) v(xdut.h1) v(xdut.rxh) v(xdut.rxhb) v(xdut.rxl)
save v(xdut.vhalf) v(xdut.vhvl) v(xdut.vmid) v(xdut.vq) v(xdut.xdrv.g3) v(xdut.xdrv.gcn)
save v(xdut.xdrv.lt) v(xdut.xdrv.w1) v(xdut.xdrv.w2) v(xdut.xdrv.gq) v(xdut.xdrv.xn2) v(xdut.xdrv.xn3)
save v(xdut.xdrv.xp1) v(xdut.xdrv.xp2) v(xdut.xilk.lowv) v(xdut.xilk.sg) v(xdut.xlsg.inb) v(xdut.xlsh.down)
save v(xdut.xlsh.sink) v(xdut.xlsh.up) v(xdut.xlsr.inb) v(xdut.xrails.r1) v(xdut.xrails.r6) v(xdut.xrails.r7)
tran 0.1n 6606.48n 0 4n
write burst.raw
.endc

.end
