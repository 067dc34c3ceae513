# Liberty (make lib)

Written by `make report` from lib/*.lib and build/results/lib.json (`make lib`: src/udvolt/characterise/liberty.py, checked by `libcheck`). Every arc of every cell: cell_rise / cell_fall ns at input slew index 3 and load index 3 of each table (the re-simulated point; the load scales with the drive). Level shifters: their data input swings 0..VDDL, the library's voltage_map VDDL at that corner.

| corner | VDDH V | VDDL V | lint | OpenSTA | cells | worst arrival ns |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.8 | 0.4 | clean | ok | 41 | 1649.4495 |
| ss_100C_1v60 | 1.6 | 0.4 | clean | ok | 41 | 792.7051 |
| ff_n40C_1v95 | 1.95 | 0.45 | clean | ok | 41 | 4991.9092 |

| cell | arc | slew ns | load pF | tt_025C_1v80 rise / fall ns | ss_100C_1v60 rise / fall ns | ff_n40C_1v95 rise / fall ns |
|---|---|---|---|---|---|---|
| udvolt_a21oi_1 | A1->Y | 0.1225 | 0.0092 | 0.2015 / 0.123 | 0.2587 / 0.1825 | 0.1733 / 0.08873 |
| udvolt_a21oi_1 | A2->Y | 0.1225 | 0.0092 | 0.2166 / 0.1226 | 0.2782 / 0.187 | 0.1862 / 0.08734 |
| udvolt_a21oi_1 | B1->Y | 0.1225 | 0.0092 | 0.1482 / 0.08614 | 0.1834 / 0.1157 | 0.1305 / 0.06293 |
| udvolt_a21oi_2 | A1->Y | 0.1225 | 0.0184 | 0.1917 / 0.1182 | 0.2448 / 0.1736 | 0.1657 / 0.08551 |
| udvolt_a21oi_2 | A2->Y | 0.1225 | 0.0184 | 0.21 / 0.1199 | 0.2684 / 0.182 | 0.1813 / 0.08548 |
| udvolt_a21oi_2 | B1->Y | 0.1225 | 0.0184 | 0.1426 / 0.08389 | 0.1756 / 0.1122 | 0.1263 / 0.0605 |
| udvolt_and2_1 | A->X | 0.1225 | 0.0092 | 0.1538 / 0.1352 | 0.2117 / 0.1781 | 0.1196 / 0.1099 |
| udvolt_and2_1 | B->X | 0.1225 | 0.0092 | 0.1548 / 0.1452 | 0.2182 / 0.1901 | 0.1208 / 0.1194 |
| udvolt_and2_2 | A->X | 0.1225 | 0.0184 | 0.1706 / 0.1536 | 0.2385 / 0.2022 | 0.1334 / 0.1267 |
| udvolt_and2_2 | B->X | 0.1225 | 0.0184 | 0.1711 / 0.1633 | 0.2452 / 0.2138 | 0.1331 / 0.1353 |
| udvolt_buf_1 | A->X | 0.1225 | 0.0092 | 0.1303 / 0.1314 | 0.1759 / 0.1729 | 0.1013 / 0.107 |
| udvolt_buf_2 | A->X | 0.1225 | 0.0184 | 0.143 / 0.1516 | 0.1905 / 0.1992 | 0.114 / 0.1254 |
| udvolt_buf_4 | A->X | 0.1225 | 0.0368 | 0.1686 / 0.1903 | 0.2269 / 0.2509 | 0.1356 / 0.1579 |
| udvolt_inv_1 | A->Y | 0.1225 | 0.0092 | 0.1126 / 0.0828 | 0.1333 / 0.1112 | 0.1028 / 0.05962 |
| udvolt_inv_2 | A->Y | 0.1225 | 0.0184 | 0.1099 / 0.08106 | 0.1297 / 0.1085 | 0.1006 / 0.05826 |
| udvolt_inv_4 | A->Y | 0.1225 | 0.0368 | 0.1098 / 0.08098 | 0.1295 / 0.1085 | 0.1004 / 0.05834 |
| udvolt_isohi_1 | A->X | 0.1225 | 0.0092 | 0.1439 / 0.2552 | 0.198 / 0.3674 | 0.113 / 0.1911 |
| udvolt_isohi_1 | SLEEP->X | 0.1225 | 0.0092 | 0.1502 / 0.2664 | 0.2063 / 0.3892 | 0.1179 / 0.1951 |
| udvolt_isohi_2 | A->X | 0.1225 | 0.0184 | 0.1614 / 0.3359 | 0.2257 / 0.4892 | 0.1288 / 0.2466 |
| udvolt_isohi_2 | SLEEP->X | 0.1225 | 0.0184 | 0.167 / 0.3509 | 0.2349 / 0.5175 | 0.1326 / 0.2537 |
| udvolt_isolo_1 | A->X | 0.1225 | 0.0092 | 0.2117 / 0.1804 | 0.2907 / 0.2471 | 0.1678 / 0.1401 |
| udvolt_isolo_1 | SLEEP->X | 0.1225 | 0.0092 | 0.1935 / 0.09148 | 0.2478 / 0.1231 | 0.1672 / 0.06716 |
| udvolt_isolo_2 | A->X | 0.1225 | 0.0184 | 0.2281 / 0.1808 | 0.315 / 0.243 | 0.1816 / 0.1416 |
| udvolt_isolo_2 | SLEEP->X | 0.1225 | 0.0184 | 0.1878 / 0.08913 | 0.2405 / 0.1194 | 0.1623 / 0.06527 |
| udvolt_lsdcvs_1 | A->X | 0.1225 | 0.0092 | 219.3 / 329.5 | 115.2 / 153.9 | 73.71 / 1018 |
| udvolt_lsdcvs_2 | A->X | 0.1225 | 0.0184 | 227.7 / 334.4 | 117.6 / 162.4 | 75.78 / 1002 |
| udvolt_lsdcvs_4 | A->X | 0.1225 | 0.0368 | 241.6 / 335.2 | 125.4 / 164.4 | 81.79 / 987.6 |
| udvolt_lsdcvs_en_1 | A->X | 0.1225 | 0.0092 | 231.5 / 336.2 | 121.8 / 162.3 | 78.18 / 1012 |
| udvolt_lsdcvs_en_1 | EN->X | 0.1225 | 0.0092 | 199.6 / 0.8959 | 93.56 / 1.367 | 72.53 / 0.6322 |
| udvolt_lsdcvs_en_2 | A->X | 0.1225 | 0.0184 | 222.9 / 309.4 | 118.8 / 142.9 | 74.95 / 969 |
| udvolt_lsdcvs_en_2 | EN->X | 0.1225 | 0.0184 | 192.4 / 0.9128 | 90.37 / 1.382 | 68.85 / 0.6465 |
| udvolt_mux2_1 | A0->X | 0.1225 | 0.0092 | 0.1763 / 0.1615 | 0.2465 / 0.2244 | 0.1336 / 0.1227 |
| udvolt_mux2_1 | A1->X | 0.1225 | 0.0092 | 0.18 / 0.1572 | 0.2517 / 0.2171 | 0.1364 / 0.12 |
| udvolt_mux2_1 | S->X | 0.1225 | 0.0092 | 0.223 / 0.222 | 0.3185 / 0.3051 | 0.1708 / 0.1693 |
| udvolt_mux2_2 | A0->X | 0.1225 | 0.0184 | 0.2062 / 0.2042 | 0.2912 / 0.2838 | 0.1582 / 0.157 |
| udvolt_mux2_2 | A1->X | 0.1225 | 0.0184 | 0.2075 / 0.2007 | 0.2939 / 0.2772 | 0.1592 / 0.1543 |
| udvolt_mux2_2 | S->X | 0.1225 | 0.0184 | 0.2475 / 0.2628 | 0.3602 / 0.3644 | 0.187 / 0.1986 |
| udvolt_nand2_1 | A->Y | 0.1225 | 0.0092 | 0.1148 / 0.1086 | 0.1363 / 0.1568 | 0.1044 / 0.07882 |
| udvolt_nand2_1 | B->Y | 0.1225 | 0.0092 | 0.1216 / 0.1079 | 0.1448 / 0.161 | 0.1106 / 0.07769 |
| udvolt_nand2_2 | A->Y | 0.1225 | 0.0184 | 0.1131 / 0.1068 | 0.134 / 0.1536 | 0.1031 / 0.07727 |
| udvolt_nand2_2 | B->Y | 0.1225 | 0.0184 | 0.1212 / 0.108 | 0.1442 / 0.1612 | 0.1104 / 0.07753 |
| udvolt_nand3_1 | A->Y | 0.1225 | 0.0092 | 0.119 / 0.1374 | 0.1421 / 0.2124 | 0.108 / 0.09754 |
| udvolt_nand3_1 | B->Y | 0.1225 | 0.0092 | 0.1261 / 0.1434 | 0.151 / 0.227 | 0.1143 / 0.1 |
| udvolt_nand3_1 | C->Y | 0.1225 | 0.0092 | 0.1319 / 0.1427 | 0.1578 / 0.2326 | 0.1199 / 0.09555 |
| udvolt_nand3_2 | A->Y | 0.1225 | 0.0184 | 0.1161 / 0.1325 | 0.138 / 0.2034 | 0.1056 / 0.09445 |
| udvolt_nand3_2 | B->Y | 0.1225 | 0.0184 | 0.1255 / 0.1427 | 0.1498 / 0.2257 | 0.1139 / 0.09943 |
| udvolt_nand3_2 | C->Y | 0.1225 | 0.0184 | 0.1305 / 0.1411 | 0.1555 / 0.2291 | 0.1189 / 0.09483 |
| udvolt_nor2_1 | A->Y | 0.1225 | 0.0092 | 0.1772 / 0.08502 | 0.223 / 0.1141 | 0.1541 / 0.06156 |
| udvolt_nor2_1 | B->Y | 0.1225 | 0.0092 | 0.1885 / 0.09006 | 0.2401 / 0.1212 | 0.1633 / 0.06642 |
| udvolt_nor2_2 | A->Y | 0.1225 | 0.0184 | 0.1727 / 0.08393 | 0.2166 / 0.1121 | 0.1505 / 0.06046 |
| udvolt_nor2_2 | B->Y | 0.1225 | 0.0184 | 0.1873 / 0.09024 | 0.2387 / 0.1203 | 0.1624 / 0.06537 |
| udvolt_nor3_1 | A->Y | 0.1225 | 0.0092 | 0.2512 / 0.08793 | 0.3269 / 0.118 | 0.2112 / 0.06456 |
| udvolt_nor3_1 | B->Y | 0.1225 | 0.0092 | 0.2796 / 0.09341 | 0.3667 / 0.1258 | 0.2344 / 0.06893 |
| udvolt_nor3_1 | C->Y | 0.1225 | 0.0092 | 0.2896 / 0.09633 | 0.3832 / 0.1295 | 0.2406 / 0.07175 |
| udvolt_nor3_2 | A->Y | 0.1225 | 0.0184 | 0.2393 / 0.08586 | 0.31 / 0.1151 | 0.2023 / 0.06232 |
| udvolt_nor3_2 | B->Y | 0.1225 | 0.0184 | 0.2763 / 0.09296 | 0.362 / 0.1245 | 0.2318 / 0.06833 |
| udvolt_nor3_2 | C->Y | 0.1225 | 0.0184 | 0.2847 / 0.09478 | 0.376 / 0.1272 | 0.237 / 0.06982 |
| udvolt_o21ai_1 | A1->Y | 0.1225 | 0.0092 | 0.2055 / 0.1161 | 0.261 / 0.1754 | 0.1771 / 0.08318 |
| udvolt_o21ai_1 | A2->Y | 0.1225 | 0.0092 | 0.2174 / 0.1243 | 0.2784 / 0.1897 | 0.1872 / 0.08843 |
| udvolt_o21ai_1 | B1->Y | 0.1225 | 0.0092 | 0.1182 / 0.121 | 0.1412 / 0.1785 | 0.1073 / 0.08749 |
| udvolt_o21ai_2 | A1->Y | 0.1225 | 0.0184 | 0.1946 / 0.1112 | 0.2455 / 0.1664 | 0.1686 / 0.07976 |
| udvolt_o21ai_2 | A2->Y | 0.1225 | 0.0184 | 0.2099 / 0.1205 | 0.2679 / 0.1829 | 0.1815 / 0.08591 |
| udvolt_o21ai_2 | B1->Y | 0.1225 | 0.0184 | 0.1142 / 0.1178 | 0.1356 / 0.1729 | 0.104 / 0.08531 |
| udvolt_or2_1 | A->X | 0.1225 | 0.0092 | 0.1337 / 0.176 | 0.1804 / 0.2391 | 0.1058 / 0.1407 |
| udvolt_or2_1 | B->X | 0.1225 | 0.0092 | 0.1431 / 0.1887 | 0.1902 / 0.2583 | 0.1134 / 0.1494 |
| udvolt_or2_2 | A->X | 0.1225 | 0.0184 | 0.1454 / 0.2105 | 0.1939 / 0.2866 | 0.1158 / 0.1686 |
| udvolt_or2_2 | B->X | 0.1225 | 0.0184 | 0.1533 / 0.2233 | 0.205 / 0.3066 | 0.1225 / 0.1785 |
| udvolt_xnor2_1 | A->Y | 0.1225 | 0.0092 | 0.2073 / 0.1187 | 0.2632 / 0.1807 | 0.1786 / 0.08455 |
| udvolt_xnor2_1 | B->Y | 0.1225 | 0.0092 | 0.2203 / 0.1268 | 0.2824 / 0.1943 | 0.1896 / 0.09003 |
| udvolt_xor2_1 | A->X | 0.1225 | 0.0092 | 0.2197 / 0.1835 | 0.2984 / 0.25 | 0.1736 / 0.1462 |
| udvolt_xor2_1 | B->X | 0.1225 | 0.0092 | 0.2198 / 0.1968 | 0.2959 / 0.2704 | 0.1748 / 0.1555 |

## Re-simulation (one arc per cell, within 10 %)

| corner | cell | arc | Liberty rise / fall ps | re-simulated rise / fall ps | error | ok |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | udvolt_inv_1 | A->Y | 112.6 / 82.8 | 112.6 / 83.3 | 0.6 % | yes |
| tt_025C_1v80 | udvolt_inv_2 | A->Y | 109.9 / 81.1 | 109.9 / 81.3 | 0.3 % | yes |
| tt_025C_1v80 | udvolt_inv_4 | A->Y | 109.8 / 81.0 | 109.8 / 81.2 | 0.3 % | yes |
| tt_025C_1v80 | udvolt_buf_1 | A->X | 130.3 / 131.4 | 128.8 / 130.9 | 1.2 % | yes |
| tt_025C_1v80 | udvolt_buf_2 | A->X | 143.0 / 151.6 | 142.6 / 151.8 | 0.3 % | yes |
| tt_025C_1v80 | udvolt_buf_4 | A->X | 168.6 / 190.3 | 168.2 / 190.1 | 0.2 % | yes |
| tt_025C_1v80 | udvolt_nand2_1 | A->Y (B=1) | 114.8 / 108.6 | 114.7 / 108.6 | 0.1 % | yes |
| tt_025C_1v80 | udvolt_nand2_2 | A->Y (B=1) | 113.1 / 106.8 | 113.0 / 106.8 | 0.0 % | yes |
| tt_025C_1v80 | udvolt_nor2_1 | A->Y (B=0) | 177.2 / 85.0 | 177.1 / 85.6 | 0.7 % | yes |
| tt_025C_1v80 | udvolt_nor2_2 | A->Y (B=0) | 172.7 / 83.9 | 172.5 / 84.1 | 0.2 % | yes |
| tt_025C_1v80 | udvolt_mux2_1 | A0->X (A1=0,S=0) | 176.3 / 161.5 | 176.6 / 161.0 | 0.3 % | yes |
| tt_025C_1v80 | udvolt_mux2_2 | A0->X (A1=0,S=0) | 206.2 / 204.2 | 205.4 / 204.0 | 0.4 % | yes |
| tt_025C_1v80 | udvolt_nand3_1 | A->Y (B=1,C=1) | 119.0 / 137.4 | 119.0 / 137.4 | 0.0 % | yes |
| tt_025C_1v80 | udvolt_nand3_2 | A->Y (B=1,C=1) | 116.1 / 132.5 | 116.1 / 132.5 | 0.1 % | yes |
| tt_025C_1v80 | udvolt_nor3_1 | A->Y (B=0,C=0) | 251.2 / 87.9 | 251.1 / 88.5 | 0.6 % | yes |
| tt_025C_1v80 | udvolt_nor3_2 | A->Y (B=0,C=0) | 239.3 / 85.9 | 239.3 / 86.3 | 0.6 % | yes |
| tt_025C_1v80 | udvolt_a21oi_1 | A1->Y (A2=1,B1=0) | 201.5 / 123.0 | 199.9 / 123.1 | 0.8 % | yes |
| tt_025C_1v80 | udvolt_a21oi_2 | A1->Y (A2=1,B1=0) | 191.7 / 118.2 | 190.4 / 118.3 | 0.7 % | yes |
| tt_025C_1v80 | udvolt_o21ai_1 | A1->Y (A2=0,B1=1) | 205.5 / 116.1 | 205.6 / 115.8 | 0.3 % | yes |
| tt_025C_1v80 | udvolt_o21ai_2 | A1->Y (A2=0,B1=1) | 194.6 / 111.2 | 194.7 / 110.8 | 0.3 % | yes |
| tt_025C_1v80 | udvolt_and2_1 | A->X (B=1) | 153.8 / 135.2 | 152.4 / 134.8 | 0.9 % | yes |
| tt_025C_1v80 | udvolt_and2_2 | A->X (B=1) | 170.6 / 153.6 | 170.2 / 153.8 | 0.2 % | yes |
| tt_025C_1v80 | udvolt_or2_1 | A->X (B=0) | 133.7 / 176.0 | 132.8 / 175.9 | 0.6 % | yes |
| tt_025C_1v80 | udvolt_or2_2 | A->X (B=0) | 145.4 / 210.5 | 145.0 / 210.2 | 0.3 % | yes |
| tt_025C_1v80 | udvolt_xor2_1 | A->X (B=0) | 219.7 / 183.5 | 219.1 / 183.4 | 0.3 % | yes |
| tt_025C_1v80 | udvolt_xnor2_1 | A->Y (B=0) | 207.3 / 118.7 | 207.4 / 118.3 | 0.3 % | yes |
| tt_025C_1v80 | udvolt_isolo_1 | A->X (SLEEP=0) | 211.7 / 180.4 | 211.4 / 180.2 | 0.2 % | yes |
| tt_025C_1v80 | udvolt_isolo_2 | A->X (SLEEP=0) | 228.1 / 180.8 | 228.2 / 180.6 | 0.1 % | yes |
| tt_025C_1v80 | udvolt_isohi_1 | A->X (SLEEP=0) | 143.9 / 255.2 | 142.8 / 255.4 | 0.7 % | yes |
| tt_025C_1v80 | udvolt_isohi_2 | A->X (SLEEP=0) | 161.4 / 335.9 | 161.4 / 336.1 | 0.1 % | yes |
| tt_025C_1v80 | udvolt_lsdcvs_en_1 | A->X (EN=1) (VDDL 0.4 V, window 1348 ns) | 231460.0 / 336210.0 | 231565.0 / 336328.0 | 0.0 % | yes |
| tt_025C_1v80 | udvolt_lsdcvs_en_2 | A->X (EN=1) (VDDL 0.4 V, window 1241 ns) | 222950.0 / 309430.0 | 222995.0 / 309540.0 | 0.0 % | yes |
| tt_025C_1v80 | udvolt_lsdcvs_1 | A->X (VDDL 0.4 V, window 1321 ns) | 219280.0 / 329540.0 | 219397.0 / 329639.0 | 0.1 % | yes |
| tt_025C_1v80 | udvolt_lsdcvs_2 | A->X (VDDL 0.4 V, window 1340 ns) | 227730.0 / 334360.0 | 227919.0 / 334462.0 | 0.1 % | yes |
| tt_025C_1v80 | udvolt_lsdcvs_4 | A->X (VDDL 0.4 V, window 1344 ns) | 241620.0 / 335240.0 | 241755.0 / 335428.0 | 0.1 % | yes |
| ss_100C_1v60 | udvolt_inv_1 | A->Y | 133.3 / 111.2 | 133.3 / 111.3 | 0.1 % | yes |
| ss_100C_1v60 | udvolt_inv_2 | A->Y | 129.7 / 108.5 | 129.6 / 108.6 | 0.1 % | yes |
| ss_100C_1v60 | udvolt_inv_4 | A->Y | 129.5 / 108.5 | 129.4 / 108.5 | 0.1 % | yes |
| ss_100C_1v60 | udvolt_buf_1 | A->X | 175.9 / 172.9 | 174.7 / 172.7 | 0.7 % | yes |
| ss_100C_1v60 | udvolt_buf_2 | A->X | 190.5 / 199.2 | 190.9 / 198.7 | 0.2 % | yes |
| ss_100C_1v60 | udvolt_buf_4 | A->X | 226.9 / 250.9 | 226.1 / 250.9 | 0.4 % | yes |
| ss_100C_1v60 | udvolt_nand2_1 | A->Y (B=1) | 136.3 / 156.8 | 136.3 / 156.8 | 0.0 % | yes |
| ss_100C_1v60 | udvolt_nand2_2 | A->Y (B=1) | 134.0 / 153.6 | 134.0 / 153.6 | 0.0 % | yes |
| ss_100C_1v60 | udvolt_nor2_1 | A->Y (B=0) | 223.0 / 114.1 | 223.0 / 114.2 | 0.1 % | yes |
| ss_100C_1v60 | udvolt_nor2_2 | A->Y (B=0) | 216.6 / 112.1 | 216.7 / 112.2 | 0.1 % | yes |
| ss_100C_1v60 | udvolt_mux2_1 | A0->X (A1=0,S=0) | 246.5 / 224.4 | 246.1 / 224.0 | 0.2 % | yes |
| ss_100C_1v60 | udvolt_mux2_2 | A0->X (A1=0,S=0) | 291.2 / 283.8 | 291.2 / 284.4 | 0.2 % | yes |
| ss_100C_1v60 | udvolt_nand3_1 | A->Y (B=1,C=1) | 142.1 / 212.4 | 142.1 / 212.5 | 0.0 % | yes |
| ss_100C_1v60 | udvolt_nand3_2 | A->Y (B=1,C=1) | 138.0 / 203.4 | 138.1 / 203.4 | 0.1 % | yes |
| ss_100C_1v60 | udvolt_nor3_1 | A->Y (B=0,C=0) | 326.9 / 118.0 | 326.9 / 118.1 | 0.1 % | yes |
| ss_100C_1v60 | udvolt_nor3_2 | A->Y (B=0,C=0) | 310.0 / 115.1 | 310.0 / 115.2 | 0.1 % | yes |
| ss_100C_1v60 | udvolt_a21oi_1 | A1->Y (A2=1,B1=0) | 258.7 / 182.5 | 255.9 / 182.7 | 1.1 % | yes |
| ss_100C_1v60 | udvolt_a21oi_2 | A1->Y (A2=1,B1=0) | 244.8 / 173.6 | 242.4 / 173.8 | 1.0 % | yes |
| ss_100C_1v60 | udvolt_o21ai_1 | A1->Y (A2=0,B1=1) | 261.0 / 175.4 | 261.1 / 174.8 | 0.3 % | yes |
| ss_100C_1v60 | udvolt_o21ai_2 | A1->Y (A2=0,B1=1) | 245.5 / 166.4 | 245.6 / 165.9 | 0.3 % | yes |
| ss_100C_1v60 | udvolt_and2_1 | A->X (B=1) | 211.7 / 178.1 | 211.6 / 178.1 | 0.1 % | yes |
| ss_100C_1v60 | udvolt_and2_2 | A->X (B=1) | 238.5 / 202.2 | 237.9 / 201.8 | 0.2 % | yes |
| ss_100C_1v60 | udvolt_or2_1 | A->X (B=0) | 180.4 / 239.1 | 179.7 / 238.7 | 0.4 % | yes |
| ss_100C_1v60 | udvolt_or2_2 | A->X (B=0) | 193.9 / 286.6 | 194.0 / 286.6 | 0.1 % | yes |
| ss_100C_1v60 | udvolt_xor2_1 | A->X (B=0) | 298.4 / 250.0 | 298.4 / 249.7 | 0.1 % | yes |
| ss_100C_1v60 | udvolt_xnor2_1 | A->Y (B=0) | 263.2 / 180.7 | 263.4 / 179.9 | 0.4 % | yes |
| ss_100C_1v60 | udvolt_isolo_1 | A->X (SLEEP=0) | 290.7 / 247.1 | 291.4 / 247.0 | 0.3 % | yes |
| ss_100C_1v60 | udvolt_isolo_2 | A->X (SLEEP=0) | 314.9 / 243.0 | 314.6 / 242.8 | 0.1 % | yes |
| ss_100C_1v60 | udvolt_isohi_1 | A->X (SLEEP=0) | 198.0 / 367.4 | 198.1 / 367.5 | 0.1 % | yes |
| ss_100C_1v60 | udvolt_isohi_2 | A->X (SLEEP=0) | 225.7 / 489.2 | 224.8 / 489.5 | 0.4 % | yes |
| ss_100C_1v60 | udvolt_lsdcvs_en_1 | A->X (EN=1) (VDDL 0.4 V, window 653 ns) | 121840.0 / 162280.0 | 121869.0 / 162326.0 | 0.0 % | yes |
| ss_100C_1v60 | udvolt_lsdcvs_en_2 | A->X (EN=1) (VDDL 0.4 V, window 575 ns) | 118750.0 / 142910.0 | 118760.0 / 142928.0 | 0.0 % | yes |
| ss_100C_1v60 | udvolt_lsdcvs_1 | A->X (VDDL 0.4 V, window 619 ns) | 115190.0 / 153940.0 | 115213.0 / 153985.0 | 0.0 % | yes |
| ss_100C_1v60 | udvolt_lsdcvs_2 | A->X (VDDL 0.4 V, window 653 ns) | 117590.0 / 162400.0 | 117623.0 / 162452.0 | 0.0 % | yes |
| ss_100C_1v60 | udvolt_lsdcvs_4 | A->X (VDDL 0.4 V, window 662 ns) | 125420.0 / 164440.0 | 125453.0 / 164491.0 | 0.0 % | yes |
| ff_n40C_1v95 | udvolt_inv_1 | A->Y | 102.8 / 59.6 | 102.7 / 60.2 | 0.9 % | yes |
| ff_n40C_1v95 | udvolt_inv_2 | A->Y | 100.5 / 58.3 | 100.4 / 58.5 | 0.4 % | yes |
| ff_n40C_1v95 | udvolt_inv_4 | A->Y | 100.4 / 58.3 | 100.3 / 58.4 | 0.2 % | yes |
| ff_n40C_1v95 | udvolt_buf_1 | A->X | 101.3 / 107.0 | 100.6 / 106.2 | 0.8 % | yes |
| ff_n40C_1v95 | udvolt_buf_2 | A->X | 114.0 / 125.4 | 112.6 / 125.5 | 1.3 % | yes |
| ff_n40C_1v95 | udvolt_buf_4 | A->X | 135.6 / 157.9 | 134.4 / 158.0 | 1.0 % | yes |
| ff_n40C_1v95 | udvolt_nand2_1 | A->Y (B=1) | 104.4 / 78.8 | 104.3 / 78.9 | 0.1 % | yes |
| ff_n40C_1v95 | udvolt_nand2_2 | A->Y (B=1) | 103.1 / 77.3 | 102.9 / 77.6 | 0.4 % | yes |
| ff_n40C_1v95 | udvolt_nor2_1 | A->Y (B=0) | 154.1 / 61.6 | 153.8 / 62.1 | 0.9 % | yes |
| ff_n40C_1v95 | udvolt_nor2_2 | A->Y (B=0) | 150.5 / 60.5 | 150.2 / 60.9 | 0.7 % | yes |
| ff_n40C_1v95 | udvolt_mux2_1 | A0->X (A1=0,S=0) | 133.6 / 122.7 | 132.7 / 123.0 | 0.7 % | yes |
| ff_n40C_1v95 | udvolt_mux2_2 | A0->X (A1=0,S=0) | 158.2 / 157.0 | 158.7 / 156.5 | 0.3 % | yes |
| ff_n40C_1v95 | udvolt_nand3_1 | A->Y (B=1,C=1) | 108.0 / 97.5 | 107.9 / 97.5 | 0.1 % | yes |
| ff_n40C_1v95 | udvolt_nand3_2 | A->Y (B=1,C=1) | 105.6 / 94.4 | 105.4 / 94.6 | 0.2 % | yes |
| ff_n40C_1v95 | udvolt_nor3_1 | A->Y (B=0,C=0) | 211.2 / 64.6 | 211.1 / 64.6 | 0.0 % | yes |
| ff_n40C_1v95 | udvolt_nor3_2 | A->Y (B=0,C=0) | 202.3 / 62.3 | 202.1 / 62.8 | 0.8 % | yes |
| ff_n40C_1v95 | udvolt_a21oi_1 | A1->Y (A2=1,B1=0) | 173.3 / 88.7 | 172.2 / 89.5 | 0.8 % | yes |
| ff_n40C_1v95 | udvolt_a21oi_2 | A1->Y (A2=1,B1=0) | 165.7 / 85.5 | 164.8 / 86.3 | 0.9 % | yes |
| ff_n40C_1v95 | udvolt_o21ai_1 | A1->Y (A2=0,B1=1) | 177.1 / 83.2 | 177.1 / 82.9 | 0.3 % | yes |
| ff_n40C_1v95 | udvolt_o21ai_2 | A1->Y (A2=0,B1=1) | 168.6 / 79.8 | 168.6 / 79.6 | 0.2 % | yes |
| ff_n40C_1v95 | udvolt_and2_1 | A->X (B=1) | 119.6 / 109.9 | 117.7 / 109.3 | 1.6 % | yes |
| ff_n40C_1v95 | udvolt_and2_2 | A->X (B=1) | 133.4 / 126.7 | 131.9 / 126.8 | 1.2 % | yes |
| ff_n40C_1v95 | udvolt_or2_1 | A->X (B=0) | 105.8 / 140.7 | 103.9 / 140.7 | 1.8 % | yes |
| ff_n40C_1v95 | udvolt_or2_2 | A->X (B=0) | 115.8 / 168.7 | 114.6 / 168.3 | 1.1 % | yes |
| ff_n40C_1v95 | udvolt_xor2_1 | A->X (B=0) | 173.6 / 146.2 | 171.7 / 146.4 | 1.1 % | yes |
| ff_n40C_1v95 | udvolt_xnor2_1 | A->Y (B=0) | 178.6 / 84.6 | 178.6 / 84.3 | 0.3 % | yes |
| ff_n40C_1v95 | udvolt_isolo_1 | A->X (SLEEP=0) | 167.8 / 140.1 | 166.1 / 140.0 | 1.0 % | yes |
| ff_n40C_1v95 | udvolt_isolo_2 | A->X (SLEEP=0) | 181.6 / 141.6 | 180.6 / 141.7 | 0.6 % | yes |
| ff_n40C_1v95 | udvolt_isohi_1 | A->X (SLEEP=0) | 113.0 / 191.1 | 111.4 / 190.6 | 1.4 % | yes |
| ff_n40C_1v95 | udvolt_isohi_2 | A->X (SLEEP=0) | 128.8 / 246.6 | 127.2 / 246.7 | 1.2 % | yes |
| ff_n40C_1v95 | udvolt_lsdcvs_en_1 | A->X (EN=1) (VDDL 0.45 V, window 4051 ns) | 78182.0 / 1012300.0 | 78139.1 / 1012990.0 | 0.1 % | yes |
| ff_n40C_1v95 | udvolt_lsdcvs_en_2 | A->X (EN=1) (VDDL 0.45 V, window 3878 ns) | 74947.0 / 968980.0 | 74735.0 / 969518.0 | 0.3 % | yes |
| ff_n40C_1v95 | udvolt_lsdcvs_1 | A->X (VDDL 0.45 V, window 4073 ns) | 73709.0 / 1017800.0 | 73472.7 / 1018220.0 | 0.3 % | yes |
| ff_n40C_1v95 | udvolt_lsdcvs_2 | A->X (VDDL 0.45 V, window 4009 ns) | 75776.0 / 1001800.0 | 75809.8 / 1002250.0 | 0.0 % | yes |
| ff_n40C_1v95 | udvolt_lsdcvs_4 | A->X (VDDL 0.45 V, window 3954 ns) | 81790.0 / 987640.0 | 82122.1 / 988259.0 | 0.4 % | yes |

## Independent re-simulation (libcheck, src/udvolt/verify/libresim.py)

### Against the new characteriser (build/lib, the cells it writes today)

`UDVOLT_JOBS=3 python -m udvolt lib udvolt_buf_1 udvolt_buf_4 udvolt_inv_4 udvolt_inv_1 udvolt_mux2_1 udvolt_lsdcvs_1 && UDVOLT_JOBS=3 python -m udvolt libcheck udvolt_buf_1 udvolt_buf_4 udvolt_inv_4 udvolt_inv_1 udvolt_mux2_1 udvolt_lsdcvs_1` at 6e6ae20: the cells named, at every corner, the smallest slew with the smallest load and the largest with the largest, on a bench written apart from the characteriser (README 'Independent Liberty check'). Per entry kind the largest deviation found:

| corner | kind | tolerance | entries | failing | largest | where |
|---|---|---|---|---|---|---|
| ff_n40C_1v95 | delay | 3 % | 44 | 0 | 0.37 % | udvolt_lsdcvs_1 cell_rise A->X (max): Liberty 76.564, simulated 76.846 |
| ff_n40C_1v95 | transition | 5 % | 44 | 0 | 1.27 % | udvolt_mux2_1 fall_transition A0->X when !A1&!S (min): Liberty 0.0098763, simulated 0.0097522 |
| ff_n40C_1v95 | power | 10 % | 44 | 0 | 1.00 % | udvolt_lsdcvs_1 fall_power A->X (max): Liberty 2.4871, simulated 2.5121 |
| ff_n40C_1v95 | input_power | 15 % | 12 | 0 | 1.47 % | udvolt_mux2_1 fall_power pin A0 when !A1&S (min): Liberty 0.0011341, simulated 0.001151 |
| ff_n40C_1v95 | leakage | 10 % | 24 | 0 | 0.00 % | udvolt_mux2_1 leakage_power when !A0&A1&S (dc): Liberty 0.11193, simulated 0.11194 |
| ff_n40C_1v95 | capacitance | 15 % | 24 | 0 | 0.56 % | udvolt_lsdcvs_1 rise_capacitance pin A (range): Liberty 0.022034, simulated [0.021886, 0.021911] |
| ff_n40C_1v95 | findings (model, coverage, missing) | - | 0 | 0 | - | - |
| ss_100C_1v60 | delay | 3 % | 44 | 0 | 0.13 % | udvolt_lsdcvs_1 cell_fall A->X (min): Liberty 153.92, simulated 153.73 |
| ss_100C_1v60 | transition | 5 % | 44 | 0 | 1.34 % | udvolt_inv_4 fall_transition A->Y (min): Liberty 0.010017, simulated 0.010153 |
| ss_100C_1v60 | power | 10 % | 44 | 0 | 2.46 % | udvolt_inv_4 rise_power A->Y (max): Liberty 0.023054, simulated 0.0225 |
| ss_100C_1v60 | input_power | 15 % | 12 | 0 | 1.41 % | udvolt_mux2_1 fall_power pin A0 when !A1&S (min): Liberty 0.0009254, simulated 0.00093867 |
| ss_100C_1v60 | leakage | 10 % | 24 | 0 | 0.00 % | udvolt_buf_4 leakage_power when !A (dc): Liberty 11.29, simulated 11.29 |
| ss_100C_1v60 | capacitance | 15 % | 24 | 0 | 0.92 % | udvolt_lsdcvs_1 fall_capacitance pin A (range): Liberty 0.021244, simulated [0.021442, 0.02147] |
| ss_100C_1v60 | findings (model, coverage, missing) | - | 0 | 0 | - | - |
| tt_025C_1v80 | delay | 3 % | 44 | 0 | 0.15 % | udvolt_inv_1 cell_fall A->Y (min): Liberty 0.01402, simulated 0.01404 |
| tt_025C_1v80 | transition | 5 % | 44 | 0 | 1.12 % | udvolt_mux2_1 fall_transition A0->X when !A1&!S (min): Liberty 0.01373, simulated 0.013578 |
| tt_025C_1v80 | power | 10 % | 44 | 0 | 1.34 % | udvolt_lsdcvs_1 fall_power A->X (max): Liberty 0.55986, simulated 0.56748 |
| tt_025C_1v80 | input_power | 15 % | 12 | 0 | 4.70 % | udvolt_mux2_1 fall_power pin A0 when !A1&S (min): Liberty 0.0010305, simulated 0.0010813 |
| tt_025C_1v80 | leakage | 10 % | 24 | 0 | 0.00 % | udvolt_lsdcvs_1 leakage_power when A (dc): Liberty 0.11445, simulated 0.11445 |
| tt_025C_1v80 | capacitance | 15 % | 24 | 0 | 6.91 % | udvolt_lsdcvs_1 fall_capacitance pin A (range): Liberty 0.020507, simulated [0.022029, 0.022055] |
| tt_025C_1v80 | findings (model, coverage, missing) | - | 0 | 0 | - | - |

### The committed lib/ (the old format, bfb200c's)

`UDVOLT_JOBS=2 taskset -c 4,5 python -m udvolt libcheck` at 210702b: every cell at every corner, the smallest slew with the smallest load and the largest with the largest, on a bench written apart from the characteriser (README 'Independent Liberty check'). Per entry kind the largest deviation found:

| corner | kind | tolerance | entries | failing | largest | where |
|---|---|---|---|---|---|---|
| ff_n40C_1v95 | delay | 3 % | 36 | 6 | 3.89 % | udvolt_lsdcvs_2 cell_fall A->X (max): Liberty 1003.1, simulated 1043.7 |
| ff_n40C_1v95 | transition | 5 % | 36 | 12 | 47.75 % | udvolt_buf_1 fall_transition A->X (min): Liberty 0.01652, simulated 0.011181 |
| ff_n40C_1v95 | power | 10 % | 36 | 19 | 83.45 % | udvolt_lsdcvs_1 fall_power A->X (max): Liberty 0.41572, simulated 2.5121 |
| ff_n40C_1v95 | input_power | 15 % | 232 | 32 | 92.95 % | udvolt_lsdcvs_en_2 rise_power pin EN when !A (max): Liberty -0.0030036, simulated 0.0079724 |
| ff_n40C_1v95 | leakage | 10 % | 199 | 147 | 1522.03 % | udvolt_nand3_2 leakage_power when A&B&!C (dc): Liberty 0.030449, simulated 8.3485e-06 |
| ff_n40C_1v95 | capacitance | 15 % | 213 | 3 | 24.17 % | udvolt_lsdcvs_1 fall_capacitance pin A (range): Liberty 0.016135, simulated [0.021279, 0.021307] |
| ff_n40C_1v95 | findings (model, coverage, missing) | - | 290 | 290 | - | lib/udvolt__ff_n40C_1v95.lib:790: udvolt_nand2_1: timing A->Y: no when, where the other inputs (B) have 2 states |
| ss_100C_1v60 | delay | 3 % | 36 | 0 | 2.65 % | udvolt_inv_2 cell_rise A->Y (min): Liberty 0.021868, simulated 0.021304 |
| ss_100C_1v60 | transition | 5 % | 36 | 8 | 20.26 % | udvolt_inv_2 fall_transition A->Y (min): Liberty 0.012302, simulated 0.010229 |
| ss_100C_1v60 | power | 10 % | 36 | 20 | 52.23 % | udvolt_lsdcvs_1 fall_power A->X (max): Liberty 0.13581, simulated 0.28432 |
| ss_100C_1v60 | input_power | 15 % | 232 | 36 | 70.29 % | udvolt_nor3_2 fall_power pin A when !B&C (max): Liberty 0.0028093, simulated 0.0094572 |
| ss_100C_1v60 | leakage | 10 % | 199 | 45 | 140.16 % | udvolt_nand3_1 leakage_power when A&!B&!C (dc): Liberty 0.011519, simulated 0.0047964 |
| ss_100C_1v60 | capacitance | 15 % | 213 | 4 | 25.55 % | udvolt_lsdcvs_1 fall_capacitance pin A (range): Liberty 0.015963, simulated [0.021442, 0.02147] |
| ss_100C_1v60 | findings (model, coverage, missing) | - | 290 | 290 | - | lib/udvolt__ss_100C_1v60.lib:790: udvolt_nand2_1: timing A->Y: no when, where the other inputs (B) have 2 states |
| tt_025C_1v80 | delay | 3 % | 36 | 0 | 2.21 % | udvolt_buf_2 cell_rise A->X (min): Liberty 0.05399, simulated 0.052824 |
| tt_025C_1v80 | transition | 5 % | 36 | 11 | 20.75 % | udvolt_buf_2 fall_transition A->X (min): Liberty 0.019398, simulated 0.016065 |
| tt_025C_1v80 | power | 10 % | 36 | 21 | 69.54 % | udvolt_lsdcvs_1 fall_power A->X (max): Liberty 0.17288, simulated 0.56748 |
| tt_025C_1v80 | input_power | 15 % | 232 | 32 | 105.61 % | udvolt_lsdcvs_en_2 rise_power pin EN when !A (max): Liberty -0.0006576, simulated 0.011717 |
| tt_025C_1v80 | leakage | 10 % | 199 | 86 | 1313.26 % | udvolt_nand3_2 leakage_power when A&B&!C (dc): Liberty 0.02657, simulated 0.00030487 |
| tt_025C_1v80 | capacitance | 15 % | 213 | 6 | 33.27 % | udvolt_lsdcvs_1 fall_capacitance pin A (range): Liberty 0.014701, simulated [0.022029, 0.022055] |
| tt_025C_1v80 | findings (model, coverage, missing) | - | 290 | 290 | - | lib/udvolt__tt_025C_1v80.lib:790: udvolt_nand2_1: timing A->Y: no when, where the other inputs (B) have 2 states |

Cost of this run: 335 ngspice decks, 321.3 s wall, 560.2 s of ngspice CPU, 2 jobs on 2 cores (the machine's other cores busy, load about 6).
