# Udvolt row cells

Written by `make report` from `make cells drc lvs sim` (build/results/*.json). Each cell is checked between two tap cells; the abutment array puts every cell beside every other in both orientations, in rows alternately flipped.

Delay: 50%-50%, A to output, 100 ps input ramp, 10 fF load, on the Magic-extracted netlist with parasitic capacitance for our cells and on the kit's SPICE netlist (no parasitics) for sky130_fd_sc_hd. Corners: tt 25 C 1.8 V, ss 100 C 1.6 V.

| cell | sites | area um2 | devices (fingers) | Magic DRC | KLayout DRC | LVS | logic tt/ss | delay tt rise/fall ps | delay ss rise/fall ps |
|---|---|---|---|---|---|---|---|---|---|
| udvolt_inv_1 | 3 | 5.63 | 2 (2) | 0 | 0 | match | pass/pass | 92 / 64 | 113 / 89 |
| udvolt_inv_2 | 4 | 7.51 | 2 (4) | 0 | 0 | match | pass/pass | 62 / 46 | 74 / 61 |
| udvolt_inv_4 | 6 | 11.26 | 2 (8) | 0 | 0 | match | pass/pass | 47 / 35 | 56 / 48 |
| udvolt_buf_1 | 6 | 11.26 | 4 (4) | 0 | 0 | match | pass/pass | 124 / 122 | 172 / 170 |
| udvolt_buf_2 | 7 | 13.14 | 4 (6) | 0 | 0 | match | pass/pass | 112 / 130 | 162 / 179 |
| udvolt_buf_4 | 9 | 16.89 | 4 (10) | 0 | 0 | match | pass/pass | 103 / 130 | 144 / 174 |
| udvolt_tiehi | 3 | 5.63 | 2 (2) | 0 | 0 | match | pass/pass (1.800 V, 1.600 V) | - | - |
| udvolt_tielo | 3 | 5.63 | 2 (2) | 0 | 0 | match | pass/pass (0.000 V, 0.000 V) | - | - |
| udvolt_tap | 2 | 3.75 | 0 (0) | 0 | 0 | match | 0 devices, 0.0e+00 A | - | - |
| udvolt_fill_1 | 1 | 1.88 | 0 (0) | 0 | 0 | match | 0 devices, 0.0e+00 A | - | - |
| udvolt_fill_2 | 2 | 3.75 | 0 (0) | 0 | 0 | match | 0 devices, 0.0e+00 A | - | - |
| udvolt_fill_4 | 4 | 7.51 | 0 (0) | 0 | 0 | match | 0 devices, 0.0e+00 A | - | - |

Abutment array (15 rows): Magic DRC 0 errors, KLayout sky130A_mr.drc 0 items.

## Beside the kit (sky130_fd_sc_hd, 2.72 um rows)

The kit's hd inverters and buffers pull up with sky130_fd_pr__pfet_01v8_hvt, ours with sky130_fd_pr__pfet_01v8 (read from the kit's SPICE netlist): that, not the layout, is why our rising edges are the faster ones at the same W. Our rows are 4.08 um against hd's 2.72 um, so every cell is larger; the buffers also keep their two stages on separate diffusions.

| cell | area um2 | kit cell | kit area um2 | ours tt rise/fall ps | kit tt rise/fall ps | ours ss | kit ss |
|---|---|---|---|---|---|---|---|
| udvolt_inv_1 | 5.63 | sky130_fd_sc_hd__inv_1 | 3.75 | 92 / 64 | 112 / 61 | 113 / 89 | 147 / 83 |
| udvolt_inv_2 | 7.51 | sky130_fd_sc_hd__inv_2 | 3.75 | 62 / 46 | 74 / 44 | 74 / 61 | 95 / 58 |
| udvolt_inv_4 | 11.26 | sky130_fd_sc_hd__inv_4 | 6.26 | 47 / 35 | 56 / 32 | 56 / 48 | 69 / 45 |
| udvolt_buf_1 | 11.26 | sky130_fd_sc_hd__buf_1 | 3.75 | 124 / 122 | 142 / 112 | 172 / 170 | 201 / 158 |
| udvolt_buf_2 | 13.14 | sky130_fd_sc_hd__buf_2 | 5.00 | 112 / 130 | 109 / 130 | 162 / 179 | 159 / 184 |
| udvolt_buf_4 | 16.89 | sky130_fd_sc_hd__buf_4 | 7.51 | 103 / 130 | 97 / 134 | 144 / 174 | 138 / 185 |

Pin access: every signal pin is li1 centred on met1 tracks; access points (track crossings where an mcon fits inside the pin) per pin: udvolt_inv_1 {'A': 3, 'Y': 3}, udvolt_inv_2 {'A': 3, 'Y': 3}, udvolt_inv_4 {'A': 3, 'Y': 2}, udvolt_buf_1 {'A': 3, 'X': 3}, udvolt_buf_2 {'A': 3, 'X': 3}, udvolt_buf_4 {'A': 3, 'X': 2}, udvolt_tiehi {'HI': 2}, udvolt_tielo {'LO': 2}, udvolt_lsdcvs_1 {'A': 2, 'X': 2}, udvolt_lsdcvs_2 {'A': 2, 'X': 2}, udvolt_lsdcvs_4 {'A': 2, 'X': 2}
