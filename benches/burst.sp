burst: two four-cycle bursts around a receive, at the sequencer timing

.include spice/channel.spice
.include benches/parts.spice

* supplies ramp with every input at its reset level
VDD vdd 0 pwl(0 0 200n {vdd})
VHV vhv 0 pwl(0 0 200n {vhv})

xdut out vout tx_high tx_low rx rx_reset range_low vdd vhv 0 channel
xload out 0 transducer
cload vout 0 3p

* sequencer outputs, clock 24.04 ns, bursts at 800n and 3396.32n
Vtx_high in_tx_high 0 pwl(0n 0 800n 0 800.3n {vdd} 992.32n {vdd} 992.62n 0 1184.64n 0
+ 1184.94n {vdd} 1376.96n {vdd} 1377.26n 0 1569.28n 0 1569.58n {vdd} 1761.6n {vdd}
+ 1761.9n 0 1953.92n 0 1954.22n {vdd} 2146.24n {vdd} 2146.54n 0 3396.32n 0
+ 3396.62n {vdd} 3588.64n {vdd} 3588.94n 0 3780.96n 0 3781.26n {vdd} 3973.28n {vdd}
+ 3973.58n 0 4165.6n 0 4165.9n {vdd} 4357.92n {vdd} 4358.22n 0 4550.24n 0
+ 4550.54n {vdd} 4742.56n {vdd} 4742.86n 0)
Vtx_low in_tx_low 0 pwl(0n {vdd} 800n {vdd} 800.3n 0 992.32n 0 992.62n {vdd} 1184.64n {vdd}
+ 1184.94n 0 1376.96n 0 1377.26n {vdd} 1569.28n {vdd} 1569.58n 0 1761.6n 0
+ 1761.9n {vdd} 1953.92n {vdd} 1954.22n 0 2146.24n 0 2146.54n {vdd} 2723.2n {vdd}
+ 2723.5n 0 3300.16n 0 3300.46n {vdd} 3396.32n {vdd} 3396.62n 0 3588.64n 0
+ 3588.94n {vdd} 3780.96n {vdd} 3781.26n 0 3973.28n 0 3973.58n {vdd} 4165.6n {vdd}
+ 4165.9n 0 4357.92n 0 4358.22n {vdd} 4550.24n {vdd} 4550.54n 0 4742.56n 0
+ 4742.86n {vdd} 5319.52n {vdd} 5319.82n 0)
Vrx in_rx 0 pwl(0n 0 2723.2n 0 2723.5n {vdd} 3300.16n {vdd} 3300.46n 0 5319.52n 0
+ 5319.82n {vdd})
Vrx_reset in_rx_reset 0 pwl(0n 0 2723.2n 0 2723.5n {vdd} 2915.52n {vdd} 2915.82n 0 5319.52n 0
+ 5319.82n {vdd} 5511.84n {vdd} 5512.14n 0)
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
+ 1569.28n 0 1569.48n 1 1569.68n 0 1569.88n 1 1570.08n 0 1570.28n 1 1570.48n 0 1570.68n 1
+ 1570.88n 0 1571.08n 1 1571.28n 0 1571.48n 1 1571.68n 0 1571.88n 1 1572.08n 0 1572.28n 1
+ 1572.48n 0 1572.68n 1 1572.88n 0 1573.08n 1 1573.28n 0 1573.48n 1 1573.68n 0 1573.88n 1
+ 1574.08n 0 1574.28n 1 1574.48n 0 1574.68n 1 1574.88n 0 1575.08n 1 1575.28n 0 1575.48n 1
+ 1575.68n 0 1575.88n 1 1576.08n 0 1576.28n 1 1576.48n 0 1576.68n 1 1576.88n 0 1577.08n 1
+ 1577.28n 0 1577.48n 1 1577.68n 0 1577.88n 1 1578.08n 0 1578.28n 1 1578.48n 0 1578.68n 1
+ 1578.88n 0 1579.08n 1 1579.28n 0 1579.48n 1 1579.68n 0 1579.88n 1 1580.08n 0 1580.28n 1
+ 1580.48n 0 1580.68n 1 1580.88n 0 1581.08n 1 1761.6n 0 1761.8n 1 1762n 0 1762.2n 1
+ 1762.4n 0 1762.6n 1 1762.8n 0 1763n 1 1763.2n 0 1763.4n 1 1763.6n 0 1763.8n 1
+ 1764n 0 1764.2n 1 1764.4n 0 1764.6n 1 1764.8n 0 1765n 1 1765.2n 0 1765.4n 1
+ 1765.6n 0 1765.8n 1 1766n 0 1766.2n 1 1766.4n 0 1766.6n 1 1766.8n 0 1767n 1
+ 1767.2n 0 1767.4n 1 1767.6n 0 1767.8n 1 1768n 0 1768.2n 1 1768.4n 0 1768.6n 1
+ 1768.8n 0 1769n 1 1769.2n 0 1769.4n 1 1769.6n 0 1769.8n 1 1770n 0 1770.2n 1
+ 1770.4n 0 1770.6n 1 1770.8n 0 1771n 1 1771.2n 0 1771.4n 1 1771.6n 0 1771.8n 1
+ 1772n 0 1772.2n 1 1772.4n 0 1772.6n 1 1772.8n 0 1773n 1 1773.2n 0 1773.4n 1
+ 1953.92n 0 1954.12n 1 1954.32n 0 1954.52n 1 1954.72n 0 1954.92n 1 1955.12n 0 1955.32n 1
+ 1955.52n 0 1955.72n 1 1955.92n 0 1956.12n 1 1956.32n 0 1956.52n 1 1956.72n 0 1956.92n 1
+ 1957.12n 0 1957.32n 1 1957.52n 0 1957.72n 1 1957.92n 0 1958.12n 1 1958.32n 0 1958.52n 1
+ 1958.72n 0 1958.92n 1 1959.12n 0 1959.32n 1 1959.52n 0 1959.72n 1 1959.92n 0 1960.12n 1
+ 1960.32n 0 1960.52n 1 1960.72n 0 1960.92n 1 1961.12n 0 1961.32n 1 1961.52n 0 1961.72n 1
+ 1961.92n 0 1962.12n 1 1962.32n 0 1962.52n 1 1962.72n 0 1962.92n 1 1963.12n 0 1963.32n 1
+ 1963.52n 0 1963.72n 1 1963.92n 0 1964.12n 1 1964.32n 0 1964.52n 1 1964.72n 0 1964.92n 1
+ 1965.12n 0 1965.32n 1 1965.52n 0 1965.72n 1 2146.24n 0 2146.44n 1 2146.64n 0 2146.84n 1
+ 2147.04n 0 2147.24n 1 2147.44n 0 2147.64n 1 2147.84n 0 2148.04n 1 2148.24n 0 2148.44n 1
+ 2148.64n 0 2148.84n 1 2149.04n 0 2149.24n 1 2149.44n 0 2149.64n 1 2149.84n 0 2150.04n 1
+ 2150.24n 0 2150.44n 1 2150.64n 0 2150.84n 1 2151.04n 0 2151.24n 1 2151.44n 0 2151.64n 1
+ 2151.84n 0 2152.04n 1 2152.24n 0 2152.44n 1 2152.64n 0 2152.84n 1 2153.04n 0 2153.24n 1
+ 2153.44n 0 2153.64n 1 2153.84n 0 2154.04n 1 2154.24n 0 2154.44n 1 2154.64n 0 2154.84n 1
+ 2155.04n 0 2155.24n 1 2155.44n 0 2155.64n 1 2155.84n 0 2156.04n 1 2156.24n 0 2156.44n 1
+ 2156.64n 0 2156.84n 1 2157.04n 0 2157.24n 1 2157.44n 0 2157.64n 1 2157.84n 0 2158.04n 1
+ 2158.24n 0 2723.2n 1 2723.4n 0 2723.6n 1 2723.8n 0 2724n 1 2724.2n 0 2724.4n 1
+ 2724.6n 0 2724.8n 1 2725n 0 2725.2n 1 2725.4n 0 2725.6n 1 2725.8n 0 2726n 1
+ 2726.2n 0 2726.4n 1 2726.6n 0 2726.8n 1 2727n 0 2727.2n 1 2727.4n 0 2727.6n 1
+ 2727.8n 0 2728n 1 2728.2n 0 2728.4n 1 2728.6n 0 2728.8n 1 2729n 0 2729.2n 1
+ 2729.4n 0 2729.6n 1 2729.8n 0 2730n 1 2730.2n 0 2730.4n 1 2730.6n 0 2730.8n 1
+ 2731n 0 2731.2n 1 2731.4n 0 2731.6n 1 2731.8n 0 2732n 1 2732.2n 0 2732.4n 1
+ 2732.6n 0 2732.8n 1 2733n 0 2733.2n 1 2733.4n 0 2733.6n 1 2733.8n 0 2734n 1
+ 2734.2n 0 2734.4n 1 2734.6n 0 2734.8n 1 2735n 0 2735.2n 1 2915.52n 0 2915.72n 1
+ 2915.92n 0 2916.12n 1 2916.32n 0 2916.52n 1 2916.72n 0 2916.92n 1 2917.12n 0 2917.32n 1
+ 2917.52n 0 2917.72n 1 2917.92n 0 2918.12n 1 2918.32n 0 2918.52n 1 2918.72n 0 2918.92n 1
+ 2919.12n 0 2919.32n 1 2919.52n 0 2919.72n 1 2919.92n 0 2920.12n 1 2920.32n 0 2920.52n 1
+ 2920.72n 0 2920.92n 1 2921.12n 0 2921.32n 1 2921.52n 0 2921.72n 1 2921.92n 0 2922.12n 1
+ 2922.32n 0 2922.52n 1 2922.72n 0 2922.92n 1 2923.12n 0 2923.32n 1 2923.52n 0 2923.72n 1
+ 2923.92n 0 2924.12n 1 2924.32n 0 2924.52n 1 2924.72n 0 2924.92n 1 2925.12n 0 2925.32n 1
+ 2925.52n 0 2925.72n 1 2925.92n 0 2926.12n 1 2926.32n 0 2926.52n 1 2926.72n 0 2926.92n 1
+ 2927.12n 0 2927.32n 1 2927.52n 0 3300.16n 1 3300.36n 0 3300.56n 1 3300.76n 0 3300.96n 1
+ 3301.16n 0 3301.36n 1 3301.56n 0 3301.76n 1 3301.96n 0 3302.16n 1 3302.36n 0 3302.56n 1
+ 3302.76n 0 3302.96n 1 3303.16n 0 3303.36n 1 3303.56n 0 3303.76n 1 3303.96n 0 3304.16n 1
+ 3304.36n 0 3304.56n 1 3304.76n 0 3304.96n 1 3305.16n 0 3305.36n 1 3305.56n 0 3305.76n 1
+ 3305.96n 0 3306.16n 1 3306.36n 0 3306.56n 1 3306.76n 0 3306.96n 1 3307.16n 0 3307.36n 1
+ 3307.56n 0 3307.76n 1 3307.96n 0 3308.16n 1 3308.36n 0 3308.56n 1 3308.76n 0 3308.96n 1
+ 3309.16n 0 3309.36n 1 3309.56n 0 3309.76n 1 3309.96n 0 3310.16n 1 3310.36n 0 3310.56n 1
+ 3310.76n 0 3310.96n 1 3311.16n 0 3311.36n 1 3311.56n 0 3311.76n 1 3311.96n 0 3312.16n 1
+ 3396.32n 0 3396.52n 1 3396.72n 0 3396.92n 1 3397.12n 0 3397.32n 1 3397.52n 0 3397.72n 1
+ 3397.92n 0 3398.12n 1 3398.32n 0 3398.52n 1 3398.72n 0 3398.92n 1 3399.12n 0 3399.32n 1
+ 3399.52n 0 3399.72n 1 3399.92n 0 3400.12n 1 3400.32n 0 3400.52n 1 3400.72n 0 3400.92n 1
+ 3401.12n 0 3401.32n 1 3401.52n 0 3401.72n 1 3401.92n 0 3402.12n 1 3402.32n 0 3402.52n 1
+ 3402.72n 0 3402.92n 1 3403.12n 0 3403.32n 1 3403.52n 0 3403.72n 1 3403.92n 0 3404.12n 1
+ 3404.32n 0 3404.52n 1 3404.72n 0 3404.92n 1 3405.12n 0 3405.32n 1 3405.52n 0 3405.72n 1
+ 3405.92n 0 3406.12n 1 3406.32n 0 3406.52n 1 3406.72n 0 3406.92n 1 3407.12n 0 3407.32n 1
+ 3407.52n 0 3407.72n 1 3407.92n 0 3408.12n 1 3408.32n 0 3588.64n 1 3588.84n 0 3589.04n 1
+ 3589.24n 0 3589.44n 1 3589.64n 0 3589.84n 1 3590.04n 0 3590.24n 1 3590.44n 0 3590.64n 1
+ 3590.84n 0 3591.04n 1 3591.24n 0 3591.44n 1 3591.64n 0 3591.84n 1 3592.04n 0 3592.24n 1
+ 3592.44n 0 3592.64n 1 3592.84n 0 3593.04n 1 3593.24n 0 3593.44n 1 3593.64n 0 3593.84n 1
+ 3594.04n 0 3594.24n 1 3594.44n 0 3594.64n 1 3594.84n 0 3595.04n 1 3595.24n 0 3595.44n 1
+ 3595.64n 0 3595.84n 1 3596.04n 0 3596.24n 1 3596.44n 0 3596.64n 1 3596.84n 0 3597.04n 1
+ 3597.24n 0 3597.44n 1 3597.64n 0 3597.84n 1 3598.04n 0 3598.24n 1 3598.44n 0 3598.64n 1
+ 3598.84n 0 3599.04n 1 3599.24n 0 3599.44n 1 3599.64n 0 3599.84n 1 3600.04n 0 3600.24n 1
+ 3600.44n 0 3600.64n 1 3780.96n 0 3781.16n 1 3781.36n 0 3781.56n 1 3781.76n 0 3781.96n 1
+ 3782.16n 0 3782.36n 1 3782.56n 0 3782.76n 1 3782.96n 0 3783.16n 1 3783.36n 0 3783.56n 1
+ 3783.76n 0 3783.96n 1 3784.16n 0 3784.36n 1 3784.56n 0 3784.76n 1 3784.96n 0 3785.16n 1
+ 3785.36n 0 3785.56n 1 3785.76n 0 3785.96n 1 3786.16n 0 3786.36n 1 3786.56n 0 3786.76n 1
+ 3786.96n 0 3787.16n 1 3787.36n 0 3787.56n 1 3787.76n 0 3787.96n 1 3788.16n 0 3788.36n 1
+ 3788.56n 0 3788.76n 1 3788.96n 0 3789.16n 1 3789.36n 0 3789.56n 1 3789.76n 0 3789.96n 1
+ 3790.16n 0 3790.36n 1 3790.56n 0 3790.76n 1 3790.96n 0 3791.16n 1 3791.36n 0 3791.56n 1
+ 3791.76n 0 3791.96n 1 3792.16n 0 3792.36n 1 3792.56n 0 3792.76n 1 3792.96n 0 3973.28n 1
+ 3973.48n 0 3973.68n 1 3973.88n 0 3974.08n 1 3974.28n 0 3974.48n 1 3974.68n 0 3974.88n 1
+ 3975.08n 0 3975.28n 1 3975.48n 0 3975.68n 1 3975.88n 0 3976.08n 1 3976.28n 0 3976.48n 1
+ 3976.68n 0 3976.88n 1 3977.08n 0 3977.28n 1 3977.48n 0 3977.68n 1 3977.88n 0 3978.08n 1
+ 3978.28n 0 3978.48n 1 3978.68n 0 3978.88n 1 3979.08n 0 3979.28n 1 3979.48n 0 3979.68n 1
+ 3979.88n 0 3980.08n 1 3980.28n 0 3980.48n 1 3980.68n 0 3980.88n 1 3981.08n 0 3981.28n 1
+ 3981.48n 0 3981.68n 1 3981.88n 0 3982.08n 1 3982.28n 0 3982.48n 1 3982.68n 0 3982.88n 1
+ 3983.08n 0 3983.28n 1 3983.48n 0 3983.68n 1 3983.88n 0 3984.08n 1 3984.28n 0 3984.48n 1
+ 3984.68n 0 3984.88n 1 3985.08n 0 3985.28n 1 4165.6n 0 4165.8n 1 4166n 0 4166.2n 1
+ 4166.4n 0 4166.6n 1 4166.8n 0 4167n 1 4167.2n 0 4167.4n 1 4167.6n 0 4167.8n 1
+ 4168n 0 4168.2n 1 4168.4n 0 4168.6n 1 4168.8n 0 4169n 1 4169.2n 0 4169.4n 1
+ 4169.6n 0 4169.8n 1 4170n 0 4170.2n 1 4170.4n 0 4170.6n 1 4170.8n 0 4171n 1
+ 4171.2n 0 4171.4n 1 4171.6n 0 4171.8n 1 4172n 0 4172.2n 1 4172.4n 0 4172.6n 1
+ 4172.8n 0 4173n 1 4173.2n 0 4173.4n 1 4173.6n 0 4173.8n 1 4174n 0 4174.2n 1
+ 4174.4n 0 4174.6n 1 4174.8n 0 4175n 1 4175.2n 0 4175.4n 1 4175.6n 0 4175.8n 1
+ 4176n 0 4176.2n 1 4176.4n 0 4176.6n 1 4176.8n 0 4177n 1 4177.2n 0 4177.4n 1
+ 4177.6n 0 4357.92n 1 4358.12n 0 4358.32n 1 4358.52n 0 4358.72n 1 4358.92n 0 4359.12n 1
+ 4359.32n 0 4359.52n 1 4359.72n 0 4359.92n 1 4360.12n 0 4360.32n 1 4360.52n 0 4360.72n 1
+ 4360.92n 0 4361.12n 1 4361.32n 0 4361.52n 1 4361.72n 0 4361.92n 1 4362.12n 0 4362.32n 1
+ 4362.52n 0 4362.72n 1 4362.92n 0 4363.12n 1 4363.32n 0 4363.52n 1 4363.72n 0 4363.92n 1
+ 4364.12n 0 4364.32n 1 4364.52n 0 4364.72n 1 4364.92n 0 4365.12n 1 4365.32n 0 4365.52n 1
+ 4365.72n 0 4365.92n 1 4366.12n 0 4366.32n 1 4366.52n 0 4366.72n 1 4366.92n 0 4367.12n 1
+ 4367.32n 0 4367.52n 1 4367.72n 0 4367.92n 1 4368.12n 0 4368.32n 1 4368.52n 0 4368.72n 1
+ 4368.92n 0 4369.12n 1 4369.32n 0 4369.52n 1 4369.72n 0 4369.92n 1 4550.24n 0 4550.44n 1
+ 4550.64n 0 4550.84n 1 4551.04n 0 4551.24n 1 4551.44n 0 4551.64n 1 4551.84n 0 4552.04n 1
+ 4552.24n 0 4552.44n 1 4552.64n 0 4552.84n 1 4553.04n 0 4553.24n 1 4553.44n 0 4553.64n 1
+ 4553.84n 0 4554.04n 1 4554.24n 0 4554.44n 1 4554.64n 0 4554.84n 1 4555.04n 0 4555.24n 1
+ 4555.44n 0 4555.64n 1 4555.84n 0 4556.04n 1 4556.24n 0 4556.44n 1 4556.64n 0 4556.84n 1
+ 4557.04n 0 4557.24n 1 4557.44n 0 4557.64n 1 4557.84n 0 4558.04n 1 4558.24n 0 4558.44n 1
+ 4558.64n 0 4558.84n 1 4559.04n 0 4559.24n 1 4559.44n 0 4559.64n 1 4559.84n 0 4560.04n 1
+ 4560.24n 0 4560.44n 1 4560.64n 0 4560.84n 1 4561.04n 0 4561.24n 1 4561.44n 0 4561.64n 1
+ 4561.84n 0 4562.04n 1 4562.24n 0 4742.56n 1 4742.76n 0 4742.96n 1 4743.16n 0 4743.36n 1
+ 4743.56n 0 4743.76n 1 4743.96n 0 4744.16n 1 4744.36n 0 4744.56n 1 4744.76n 0 4744.96n 1
+ 4745.16n 0 4745.36n 1 4745.56n 0 4745.76n 1 4745.96n 0 4746.16n 1 4746.36n 0 4746.56n 1
+ 4746.76n 0 4746.96n 1 4747.16n 0 4747.36n 1 4747.56n 0 4747.76n 1 4747.96n 0 4748.16n 1
+ 4748.36n 0 4748.56n 1 4748.76n 0 4748.96n 1 4749.16n 0 4749.36n 1 4749.56n 0 4749.76n 1
+ 4749.96n 0 4750.16n 1 4750.36n 0 4750.56n 1 4750.76n 0 4750.96n 1 4751.16n 0 4751.36n 1
+ 4751.56n 0 4751.76n 1 4751.96n 0 4752.16n 1 4752.36n 0 4752.56n 1 4752.76n 0 4752.96n 1
+ 4753.16n 0 4753.36n 1 4753.56n 0 4753.76n 1 4753.96n 0 4754.16n 1 4754.36n 0 4754.56n 1
+ 5319.52n 0 5319.72n 1 5319.92n 0 5320.12n 1 5320.32n 0 5320.52n 1 5320.72n 0 5320.92n 1
+ 5321.12n 0 5321.32n 1 5321.52n 0 5321.72n 1 5321.92n 0 5322.12n 1 5322.32n 0 5322.52n 1
+ 5322.72n 0 5322.92n 1 5323.12n 0 5323.32n 1 5323.52n 0 5323.72n 1 5323.92n 0 5324.12n 1
+ 5324.32n 0 5324.52n 1 5324.72n 0 5324.92n 1 5325.12n 0 5325.32n 1 5325.52n 0 5325.72n 1
+ 5325.92n 0 5326.12n 1 5326.32n 0 5326.52n 1 5326.72n 0 5326.92n 1 5327.12n 0 5327.32n 1
+ 5327.52n 0 5327.72n 1 5327.92n 0 5328.12n 1 5328.32n 0 5328.52n 1 5328.72n 0 5328.92n 1
+ 5329.12n 0 5329.32n 1 5329.52n 0 5329.72n 1 5329.92n 0 5330.12n 1 5330.32n 0 5330.52n 1
+ 5330.72n 0 5330.92n 1 5331.12n 0 5331.32n 1 5331.52n 0 5511.84n 1 5512.04n 0 5512.24n 1
+ 5512.44n 0 5512.64n 1 5512.84n 0 5513.04n 1 5513.24n 0 5513.44n 1 5513.64n 0 5513.84n 1
+ 5514.04n 0 5514.24n 1 5514.44n 0 5514.64n 1 5514.84n 0 5515.04n 1 5515.24n 0 5515.44n 1
+ 5515.64n 0 5515.84n 1 5516.04n 0 5516.24n 1 5516.44n 0 5516.64n 1 5516.84n 0 5517.04n 1
+ 5517.24n 0 5517.44n 1 5517.64n 0 5517.84n 1 5518.04n 0 5518.24n 1 5518.44n 0 5518.64n 1
+ 5518.84n 0 5519.04n 1 5519.24n 0 5519.44n 1 5519.64n 0 5519.84n 1 5520.04n 0 5520.24n 1
+ 5520.44n 0 5520.64n 1 5520.84n 0 5521.04n 1 5521.24n 0 5521.44n 1 5521.64n 0 5521.84n 1
+ 5522.04n 0 5522.24n 1 5522.44n 0 5522.64n 1 5522.84n 0 5523.04n 1 5523.24n 0 5523.44n 1
+ 5523.64n 0 5523.84n 1)
Rpace pace 0 1meg

.control
set num_threads=1
save v(out) v(vout) v(xdut.foot) v(vdd) v(vhv) v(xdut.enl)
save v(xdut.g1) v(xdut.g1b) v(xdut.h1) v(xdut.rxh) v(xdut.rxhb) v(xdut.rxl)
save v(xdut.vhalf) v(xdut.vhvl) v(xdut.vmid) v(xdut.vq) v(xdut.xdrv.g3) v(xdut.xdrv.gcn)
save v(xdut.xdrv.lt) v(xdut.xdrv.w1) v(xdut.xdrv.w2) v(xdut.xdrv.w3) v(xdut.xdrv.xn2) v(xdut.xdrv.xn3)
save v(xdut.xdrv.xp1) v(xdut.xdrv.xp2) v(xdut.xilk.lowv) v(xdut.xilk.sg) v(xdut.xlsg.inb) v(xdut.xlsh.down)
save v(xdut.xlsh.sink) v(xdut.xlsh.up) v(xdut.xlsr.inb) v(xdut.xrails.r1) v(xdut.xrails.r6) v(xdut.xrails.r7)
tran 0.1n 5906.48n 0 4n
write burst.raw
.endc

.end
