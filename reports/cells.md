# Udvolt row cells

Written by `make report` from `make cells drc lvs sim` (build/results/*.json). Each cell is checked between two tap cells; the abutment array puts every cell beside every other in both orientations, in rows alternately flipped. 'kit sites': the sky130_fd_sc_hd peer's SIZE width over the width of its SITE, read from the kit's LEF and tech LEF (src/udvolt/kit.py); our site is 0.46 um, our row 4.08 um.

Delay: 50%-50%, A to output, 100 ps input ramp, 10 fF load, on the Magic-extracted netlist with parasitic capacitance for our cells and on the kit's SPICE netlist (no parasitics) for sky130_fd_sc_hd. Corners: tt/25C 1.8 V, ss/100C 1.6 V.

| cell | sites | kit sites | widened | synth s | area um2 | devices (fingers) | Magic DRC | KLayout DRC | LVS | logic tt/ss | delay tt rise/fall ps | delay ss rise/fall ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| udvolt_inv_1 | 3 | 3 | 0 | 0.023 | 5.63 | 2 (2) | 0 | 0 | match | pass/pass | 92 / 64 | 114 / 89 |
| udvolt_inv_2 | 3 | 3 | 0 | 0.03 | 5.63 | 2 (4) | 0 | 0 | match | pass/pass | 62 / 46 | 74 / 61 |
| udvolt_inv_4 | 5 | 5 | 0 | 0.094 | 9.38 | 2 (8) | 0 | 0 | match | pass/pass | 47 / 35 | 56 / 48 |
| udvolt_buf_1 | 3 | 3 | 0 | 0.083 | 5.63 | 4 (4) | 0 | 0 | match | pass/pass | 117 / 111 | 157 / 152 |
| udvolt_buf_2 | 4 | 4 | 0 | 0.068 | 7.51 | 4 (6) | 0 | 0 | match | pass/pass | 99 / 111 | 135 / 149 |
| udvolt_buf_4 | 6 | 6 | 0 | 0.133 | 11.26 | 4 (10) | 0 | 0 | match | pass/pass | 105 / 133 | 147 / 178 |
| udvolt_nand2_1 | 3 | 3 | 0 | 0.039 | 5.63 | 4 (4) | 0 | 0 | match | pass/pass | 95 / 91 | 117 / 140 |
| udvolt_nand2_2 | 5 | 5 | 0 | 0.079 | 9.38 | 4 (8) | 0 | 0 | match | pass/pass | 65 / 62 | 78 / 92 |
| udvolt_nor2_1 | 3 | 3 | 0 | 0.039 | 5.63 | 4 (4) | 0 | 0 | match | pass/pass | 166 / 66 | 215 / 92 |
| udvolt_nor2_2 | 5 | 5 | 0 | 0.081 | 9.38 | 4 (8) | 0 | 0 | match | pass/pass | 103 / 48 | 132 / 65 |
| udvolt_mux2_1 | 9 | 9 | 0 | 0.925 | 16.89 | 10 (12) | 0 | 0 | match | pass/pass | 157 / 140 | 225 / 203 |
| udvolt_mux2_2 | 9 | 9 | 0 | 0.873 | 16.89 | 10 (12) | 0 | 0 | match | pass/pass | 156 / 162 | 231 / 233 |
| udvolt_nand3_1 | 4 | 4 | 0 | 0.079 | 7.51 | 6 (6) | 0 | 0 | match | pass/pass | 99 / 123 | 122 / 201 |
| udvolt_nand3_2 | 7 | 8 | 0 | 0.248 | 13.14 | 6 (12) | 0 | 0 | match | pass/pass | 68 / 80 | 82 / 126 |
| udvolt_nor3_1 | 4 | 4 | 0 | 0.093 | 7.51 | 6 (6) | 0 | 0 | match | pass/pass | 248 / 68 | 329 / 95 |
| udvolt_nor3_2 | 7 | 8 | 0 | 0.191 | 13.14 | 6 (12) | 0 | 0 | match | pass/pass | 146 / 50 | 193 / 67 |
| udvolt_a21oi_1 | 4 | 4 | 0 | 0.121 | 7.51 | 6 (6) | 0 | 0 | match | pass/pass | 190 / 105 | 248 / 166 |
| udvolt_a21oi_2 | 7 | 7 | 0 | 0.266 | 13.14 | 6 (12) | 0 | 0 | match | pass/pass | 122 / 73 | 158 / 111 |
| udvolt_o21ai_1 | 4 | 4 | 0 | 0.12 | 7.51 | 6 (6) | 0 | 0 | match | pass/pass | 194 / 102 | 253 / 160 |
| udvolt_o21ai_2 | 7 | 7 | 0 | 0.265 | 13.14 | 6 (12) | 0 | 0 | match | pass/pass | 125 / 70 | 160 / 107 |
| udvolt_and2_1 | 4 | 5 | 0 | 0.325 | 7.51 | 6 (6) | 0 | 0 | match | pass/pass | 138 / 115 | 194 / 157 |
| udvolt_and2_2 | 5 | 6 | 0 | 0.134 | 9.38 | 6 (8) | 0 | 0 | match | pass/pass | 124 / 113 | 181 / 152 |
| udvolt_or2_1 | 4 | 5 | 0 | 0.505 | 7.51 | 6 (6) | 0 | 0 | match | pass/pass | 121 / 157 | 161 / 222 |
| udvolt_or2_2 | 5 | 5 | 0 | 0.073 | 9.38 | 6 (8) | 0 | 0 | match | pass/pass | 101 / 168 | 138 / 235 |
| udvolt_xor2_1 | 7 | 7 | 0 | 0.805 | 13.14 | 10 (10) | 0 | 0 | match | pass/pass | 213 / 165 | 287 / 233 |
| udvolt_xnor2_1 | 7 | 7 | 0 | 0.764 | 13.14 | 10 (10) | 0 | 0 | match | pass/pass | 196 / 106 | 255 / 166 |
| udvolt_isolo_1 | 5 | 6 | 0 | 0.131 | 9.38 | 6 (6) | 0 | 0 | match | pass/pass | 203 / 157 | 278 / 225 |
| udvolt_isolo_2 | 6 | - | 0 | 0.162 | 11.26 | 6 (10) | 0 | 0 | match | pass/pass | 157 / 137 | 223 / 191 |
| udvolt_isohi_1 | 5 | 5 | 0 | 0.098 | 9.38 | 6 (6) | 0 | 0 | match | pass/pass | 128 / 236 | 177 / 352 |
| udvolt_isohi_2 | 5 | - | 0 | 0.201 | 9.38 | 6 (8) | 0 | 0 | match | pass/pass | 115 / 285 | 166 / 426 |
| udvolt_lsdcvs_en_1 | 45 | - | 0 | 32.035 | 84.46 | 28 (47) | 0 | 0 | match | pass/pass | - | - |
| udvolt_lsdcvs_en_2 | 43 | - | 0 | 20.095 | 80.70 | 25 (47) | 0 | 0 | match | pass/pass | - | - |
| udvolt_tiehi | 3 | - | 0 | 0.022 | 5.63 | 2 (2) | 0 | 0 | match | pass/pass (1.800 V, 1.600 V) | - | - |
| udvolt_tielo | 3 | - | 0 | 0.009 | 5.63 | 2 (2) | 0 | 0 | match | pass/pass (0.000 V, 0.000 V) | - | - |
| udvolt_tap | 1 | - | 0 | 0.009 | 1.88 | 0 (0) | 0 | 0 | match | 0 devices, 0.0e+00 A | - | - |
| udvolt_fill_1 | 1 | - | 0 | 0.004 | 1.88 | 0 (0) | 0 | 0 | match | 0 devices, 0.0e+00 A | - | - |
| udvolt_fill_2 | 2 | - | 0 | 0.007 | 3.75 | 0 (0) | 0 | 0 | match | 0 devices, 0.0e+00 A | - | - |
| udvolt_fill_4 | 4 | - | 0 | 0.006 | 7.51 | 0 (0) | 0 | 0 | match | 0 devices, 0.0e+00 A | - | - |
| udvolt_dlxtp_1 | 9 | 12 | 0 | 9.238 | 16.89 | 12 (12) | 0 | 0 | match | clocked pass/pass | - | - |
| udvolt_dfxtp_1 | 18 | 16 | 0 | 36.492 | 33.78 | 22 (22) | 0 | 0 | match | clocked pass/pass | - | - |

Abutment array (47 rows): Magic DRC 0 errors, KLayout sky130A_mr.drc 0 items. Tap-pitch array (each logic cell midway between tap cells 65 sites apart, README 'Taps'): Magic DRC 0 errors (latch-up LU.2/LU.3 included), KLayout 0 items.

Cells the router had to widen: 0 of 47 ('widened': sites added; 'synth s': synthesis time in `make cells`).

## Beside the kit (sky130_fd_sc_hd, 2.72 um rows)

The kit's hd inverters and buffers pull up with sky130_fd_pr__pfet_01v8_hvt, ours with sky130_fd_pr__pfet_01v8 (read from the kit's SPICE netlist): that, not the layout, is why our rising edges are the faster ones at the same W. Our rows are 4.08 um against hd's 2.72 um, so every cell is larger in area, though no wider in sites.

| cell | area um2 | kit cell (output pin) | kit area um2 | ours tt rise/fall ps | kit tt rise/fall ps | ours ss | kit ss |
|---|---|---|---|---|---|---|---|
| udvolt_inv_1 | 5.63 | sky130_fd_sc_hd__inv_1 (Y) | 3.75 | 92 / 64 | 112 / 61 | 114 / 89 | 147 / 83 |
| udvolt_inv_2 | 5.63 | sky130_fd_sc_hd__inv_2 (Y) | 3.75 | 62 / 46 | 74 / 44 | 74 / 61 | 95 / 58 |
| udvolt_inv_4 | 9.38 | sky130_fd_sc_hd__inv_4 (Y) | 6.26 | 47 / 35 | 56 / 32 | 56 / 48 | 69 / 45 |
| udvolt_buf_1 | 5.63 | sky130_fd_sc_hd__buf_1 (X) | 3.75 | 117 / 111 | 142 / 112 | 157 / 152 | 201 / 158 |
| udvolt_buf_2 | 7.51 | sky130_fd_sc_hd__buf_2 (X) | 5.00 | 99 / 111 | 109 / 130 | 135 / 149 | 159 / 184 |
| udvolt_buf_4 | 11.26 | sky130_fd_sc_hd__buf_4 (X) | 7.51 | 105 / 133 | 97 / 134 | 147 / 178 | 138 / 185 |
| udvolt_nand2_1 | 5.63 | sky130_fd_sc_hd__nand2_1 (Y) | 3.75 | 95 / 91 | 115 / 85 | 117 / 140 | 151 / 130 |
| udvolt_nand2_2 | 9.38 | sky130_fd_sc_hd__nand2_2 (Y) | 6.26 | 65 / 62 | 77 / 58 | 78 / 92 | 99 / 85 |
| udvolt_nor2_1 | 5.63 | sky130_fd_sc_hd__nor2_1 (Y) | 3.75 | 166 / 66 | 212 / 66 | 215 / 92 | 301 / 91 |
| udvolt_nor2_2 | 9.38 | sky130_fd_sc_hd__nor2_2 (Y) | 6.26 | 103 / 48 | 136 / 49 | 132 / 65 | 189 / 66 |
| udvolt_mux2_1 | 16.89 | sky130_fd_sc_hd__mux2_1 (X) | 11.26 | 157 / 140 | 157 / 228 | 225 / 203 | 235 / 372 |
| udvolt_mux2_2 | 16.89 | sky130_fd_sc_hd__mux2_2 (X) | 11.26 | 156 / 162 | 152 / 217 | 231 / 233 | 243 / 328 |
| udvolt_nand3_1 | 7.51 | sky130_fd_sc_hd__nand3_1 (Y) | 5.00 | 99 / 123 | 117 / 111 | 122 / 201 | 154 / 180 |
| udvolt_nand3_2 | 13.14 | sky130_fd_sc_hd__nand3_2 (Y) | 10.01 | 68 / 80 | 79 / 73 | 82 / 126 | 102 / 114 |
| udvolt_nor3_1 | 7.51 | sky130_fd_sc_hd__nor3_1 (Y) | 5.00 | 248 / 68 | 328 / 68 | 329 / 95 | 476 / 95 |
| udvolt_nor3_2 | 13.14 | sky130_fd_sc_hd__nor3_2 (Y) | 10.01 | 146 / 50 | 210 / 52 | 193 / 67 | 303 / 69 |
| udvolt_a21oi_1 | 7.51 | sky130_fd_sc_hd__a21oi_1 (Y) | 5.00 | 190 / 105 | 217 / 94 | 248 / 166 | 307 / 144 |
| udvolt_a21oi_2 | 13.14 | sky130_fd_sc_hd__a21oi_2 (Y) | 8.76 | 122 / 73 | 139 / 66 | 158 / 111 | 195 / 98 |
| udvolt_o21ai_1 | 7.51 | sky130_fd_sc_hd__o21ai_1 (Y) | 5.00 | 194 / 102 | 233 / 95 | 253 / 160 | 330 / 148 |
| udvolt_o21ai_2 | 13.14 | sky130_fd_sc_hd__o21ai_2 (Y) | 8.76 | 125 / 70 | 157 / 68 | 160 / 107 | 220 / 104 |
| udvolt_and2_1 | 7.51 | sky130_fd_sc_hd__and2_1 (X) | 6.26 | 138 / 115 | 147 / 141 | 194 / 157 | 218 / 213 |
| udvolt_and2_2 | 9.38 | sky130_fd_sc_hd__and2_2 (X) | 7.51 | 124 / 113 | 136 / 169 | 181 / 152 | 213 / 261 |
| udvolt_or2_1 | 7.51 | sky130_fd_sc_hd__or2_1 (X) | 6.26 | 121 / 157 | 134 / 224 | 161 / 222 | 191 / 363 |
| udvolt_or2_2 | 9.38 | sky130_fd_sc_hd__or2_2 (X) | 6.26 | 101 / 168 | 113 / 289 | 138 / 235 | 165 / 479 |
| udvolt_xor2_1 | 13.14 | sky130_fd_sc_hd__xor2_1 (X) | 8.76 | 213 / 165 | 220 / 156 | 287 / 233 | 319 / 225 |
| udvolt_xnor2_1 | 13.14 | sky130_fd_sc_hd__xnor2_1 (Y) | 8.76 | 196 / 106 | 234 / 97 | 255 / 166 | 331 / 152 |
| udvolt_isolo_1 | 9.38 | sky130_fd_sc_hd__lpflow_inputiso0p_1 (X) | 7.51 | 203 / 157 | 151 / 155 | 278 / 225 | 230 / 234 |
| udvolt_isohi_1 | 9.38 | sky130_fd_sc_hd__lpflow_inputiso1p_1 (X) | 6.26 | 128 / 236 | 131 / 212 | 177 / 352 | 186 / 343 |

## Level shifters beside the kit's lpflow_lsbuf cells

Issue 7 asks for at most 20 sites per udvolt_lsdcvs drive. Ours are one 4.08 um row high; the kit's lpflow_lsbuf_lh_isowell_tap cells are double-height sky130_fd_sc_hd cells (their SIZE and SITE from the kit's LEF). 'ratio': our area over the kit's.

| cell | sites | widened | synth s | area um2 | Magic DRC | KLayout DRC | LVS | kit cell | kit sites x height um | kit area um2 | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| udvolt_lsdcvs_en_1 | 45 | 0 | 32.035 | 84.46 | 0 | 0 | match | - | - | - | - |
| udvolt_lsdcvs_en_2 | 43 | 0 | 20.095 | 80.70 | 0 | 0 | match | - | - | - | - |
| udvolt_lsdcvs_1 | 38 | 0 | 5.652 | 71.32 | 0 | 0 | match | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | 14 x 5.44 | 35.03 | 2.04 |
| udvolt_lsdcvs_2 | 40 | 0 | 3.136 | 75.07 | 0 | 0 | match | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 | 14 x 5.44 | 35.03 | 2.14 |
| udvolt_lsdcvs_4 | 42 | 0 | 2.287 | 78.83 | 0 | 0 | match | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 | 16 x 5.44 | 40.04 | 1.97 |
| udvolt_lscc_1 | 29 | 0 | 0.823 | 54.43 | 0 | 0 | match | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | 14 x 5.44 | 35.03 | 1.55 |
| udvolt_lsdiode_1 | 29 | 0 | 1.668 | 54.43 | 0 | 0 | match | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | 14 x 5.44 | 35.03 | 1.55 |
| udvolt_lscc_2 | 29 | 0 | 0.633 | 54.43 | 0 | 0 | match | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 | 14 x 5.44 | 35.03 | 1.55 |
| udvolt_lsdiode_2 | 29 | 0 | 1.787 | 54.43 | 0 | 0 | match | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 | 14 x 5.44 | 35.03 | 1.55 |

Figures not yet met are in UNMET.md.

## Every arc (delay bench)

Each input to each output, the other inputs at the first values that let it through, 10 fF, rise / fall ps (the table above shows the first arc).

| cell | arc | tt/25C | ss/100C |
|---|---|---|---|
| udvolt_inv_1 | A->Y | 92 / 64 | 114 / 89 |
| udvolt_inv_2 | A->Y | 62 / 46 | 74 / 61 |
| udvolt_inv_4 | A->Y | 47 / 35 | 56 / 48 |
| udvolt_buf_1 | A->X | 117 / 111 | 157 / 152 |
| udvolt_buf_2 | A->X | 99 / 111 | 135 / 149 |
| udvolt_buf_4 | A->X | 105 / 133 | 147 / 178 |
| udvolt_nand2_1 | A->Y (B=1) | 95 / 91 | 117 / 140 |
| udvolt_nand2_1 | B->Y (A=1) | 101 / 94 | 125 / 147 |
| udvolt_nand2_2 | A->Y (B=1) | 65 / 62 | 78 / 92 |
| udvolt_nand2_2 | B->Y (A=1) | 73 / 67 | 88 / 102 |
| udvolt_nor2_1 | A->Y (B=0) | 166 / 66 | 215 / 92 |
| udvolt_nor2_1 | B->Y (A=0) | 178 / 70 | 232 / 99 |
| udvolt_nor2_2 | A->Y (B=0) | 103 / 48 | 132 / 65 |
| udvolt_nor2_2 | B->Y (A=0) | 118 / 53 | 152 / 72 |
| udvolt_mux2_1 | A0->X (A1=0,S=0) | 157 / 140 | 225 / 203 |
| udvolt_mux2_1 | A1->X (A0=0,S=1) | 162 / 135 | 233 / 194 |
| udvolt_mux2_1 | S->X (A0=0,A1=1) | 200 / 195 | 296 / 281 |
| udvolt_mux2_2 | A0->X (A1=0,S=0) | 156 / 162 | 231 / 233 |
| udvolt_mux2_2 | A1->X (A0=0,S=1) | 158 / 157 | 236 / 225 |
| udvolt_mux2_2 | S->X (A0=0,A1=1) | 196 / 217 | 300 / 311 |
| udvolt_nand3_1 | A->Y (B=1,C=1) | 99 / 123 | 122 / 201 |
| udvolt_nand3_1 | B->Y (A=1,C=1) | 106 / 132 | 131 / 217 |
| udvolt_nand3_1 | C->Y (A=1,B=1) | 112 / 135 | 138 / 224 |
| udvolt_nand3_2 | A->Y (B=1,C=1) | 68 / 80 | 82 / 126 |
| udvolt_nand3_2 | B->Y (A=1,C=1) | 77 / 92 | 94 / 149 |
| udvolt_nand3_2 | C->Y (A=1,B=1) | 82 / 95 | 99 / 155 |
| udvolt_nor3_1 | A->Y (B=0,C=0) | 248 / 68 | 329 / 95 |
| udvolt_nor3_1 | B->Y (A=0,C=0) | 275 / 73 | 366 / 103 |
| udvolt_nor3_1 | C->Y (A=0,B=0) | 285 / 75 | 379 / 107 |
| udvolt_nor3_2 | A->Y (B=0,C=0) | 146 / 50 | 193 / 67 |
| udvolt_nor3_2 | B->Y (A=0,C=0) | 181 / 55 | 240 / 76 |
| udvolt_nor3_2 | C->Y (A=0,B=0) | 189 / 56 | 252 / 78 |
| udvolt_a21oi_1 | A1->Y (A2=1,B1=0) | 190 / 105 | 248 / 166 |
| udvolt_a21oi_1 | A2->Y (A1=1,B1=0) | 205 / 108 | 267 / 173 |
| udvolt_a21oi_1 | B1->Y (A1=0,A2=0) | 132 / 67 | 170 / 93 |
| udvolt_a21oi_2 | A1->Y (A2=1,B1=0) | 122 / 73 | 158 / 111 |
| udvolt_a21oi_2 | A2->Y (A1=1,B1=0) | 140 / 78 | 181 / 122 |
| udvolt_a21oi_2 | B1->Y (A1=0,A2=0) | 84 / 48 | 106 / 65 |
| udvolt_o21ai_1 | A1->Y (A2=0,B1=1) | 194 / 102 | 253 / 160 |
| udvolt_o21ai_1 | A2->Y (A1=0,B1=1) | 207 / 110 | 269 / 175 |
| udvolt_o21ai_1 | B1->Y (A1=0,A2=1) | 98 / 104 | 121 / 162 |
| udvolt_o21ai_2 | A1->Y (A2=0,B1=1) | 125 / 70 | 160 / 107 |
| udvolt_o21ai_2 | A2->Y (A1=0,B1=1) | 140 / 79 | 181 / 122 |
| udvolt_o21ai_2 | B1->Y (A1=0,A2=1) | 66 / 72 | 80 / 110 |
| udvolt_and2_1 | A->X (B=1) | 138 / 115 | 194 / 157 |
| udvolt_and2_1 | B->X (A=1) | 142 / 123 | 203 / 169 |
| udvolt_and2_2 | A->X (B=1) | 124 / 113 | 181 / 152 |
| udvolt_and2_2 | B->X (A=1) | 129 / 122 | 191 / 164 |
| udvolt_or2_1 | A->X (B=0) | 121 / 157 | 161 / 222 |
| udvolt_or2_1 | B->X (A=0) | 127 / 172 | 171 / 243 |
| udvolt_or2_2 | A->X (B=0) | 101 / 168 | 138 / 235 |
| udvolt_or2_2 | B->X (A=0) | 107 / 183 | 147 / 256 |
| udvolt_xor2_1 | A->X (B=0) | 213 / 165 | 287 / 233 |
| udvolt_xor2_1 | B->X (A=0) | 210 / 180 | 284 / 254 |
| udvolt_xnor2_1 | A->Y (B=0) | 196 / 106 | 255 / 166 |
| udvolt_xnor2_1 | B->Y (A=0) | 210 / 113 | 274 / 180 |
| udvolt_isolo_1 | A->X (SLEEP=0) | 203 / 157 | 278 / 225 |
| udvolt_isolo_1 | SLEEP->X (A=1) | 183 / 71 | 240 / 101 |
| udvolt_isolo_2 | A->X (SLEEP=0) | 157 / 137 | 223 / 191 |
| udvolt_isolo_2 | SLEEP->X (A=1) | 119 / 52 | 156 / 71 |
| udvolt_isohi_1 | A->X (SLEEP=0) | 128 / 236 | 177 / 352 |
| udvolt_isohi_1 | SLEEP->X (A=0) | 132 / 251 | 185 / 375 |
| udvolt_isohi_2 | A->X (SLEEP=0) | 115 / 285 | 166 / 426 |
| udvolt_isohi_2 | SLEEP->X (A=0) | 120 / 304 | 175 / 455 |

Pin access: every signal pin is li1 centred on met1 tracks; access points (track crossings where an mcon fits inside the pin) per pin: udvolt_inv_1 {'A': 2, 'Y': 2}, udvolt_inv_2 {'A': 2, 'Y': 2}, udvolt_inv_4 {'A': 2, 'Y': 2}, udvolt_buf_1 {'A': 2, 'X': 2}, udvolt_buf_2 {'A': 2, 'X': 2}, udvolt_buf_4 {'A': 2, 'X': 2}, udvolt_nand2_1 {'A': 2, 'B': 2, 'Y': 2}, udvolt_nand2_2 {'A': 2, 'B': 2, 'Y': 2}, udvolt_nor2_1 {'A': 2, 'B': 2, 'Y': 2}, udvolt_nor2_2 {'A': 2, 'B': 2, 'Y': 2}, udvolt_mux2_1 {'A0': 2, 'A1': 2, 'S': 2, 'X': 2}, udvolt_mux2_2 {'A0': 2, 'A1': 2, 'S': 2, 'X': 2}, udvolt_nand3_1 {'A': 2, 'B': 2, 'C': 2, 'Y': 2}, udvolt_nand3_2 {'A': 2, 'B': 2, 'C': 2, 'Y': 2}, udvolt_nor3_1 {'A': 2, 'B': 2, 'C': 2, 'Y': 2}, udvolt_nor3_2 {'A': 2, 'B': 2, 'C': 2, 'Y': 2}, udvolt_a21oi_1 {'A1': 2, 'A2': 2, 'B1': 2, 'Y': 2}, udvolt_a21oi_2 {'A1': 2, 'A2': 2, 'B1': 2, 'Y': 2}, udvolt_o21ai_1 {'A1': 2, 'A2': 2, 'B1': 2, 'Y': 2}, udvolt_o21ai_2 {'A1': 2, 'A2': 2, 'B1': 2, 'Y': 2}, udvolt_and2_1 {'A': 2, 'B': 2, 'X': 2}, udvolt_and2_2 {'A': 2, 'B': 2, 'X': 2}, udvolt_or2_1 {'A': 2, 'B': 2, 'X': 2}, udvolt_or2_2 {'A': 2, 'B': 2, 'X': 2}, udvolt_xor2_1 {'A': 2, 'B': 2, 'X': 2}, udvolt_xnor2_1 {'A': 2, 'B': 2, 'Y': 2}, udvolt_isolo_1 {'A': 2, 'SLEEP': 2, 'X': 2}, udvolt_isolo_2 {'A': 2, 'SLEEP': 2, 'X': 2}, udvolt_isohi_1 {'A': 2, 'SLEEP': 2, 'X': 2}, udvolt_isohi_2 {'A': 2, 'SLEEP': 2, 'X': 2}, udvolt_lsdcvs_en_1 {'A': 2, 'EN': 2, 'X': 2}, udvolt_lsdcvs_en_2 {'A': 2, 'EN': 2, 'X': 2}, udvolt_tiehi {'HI': 2}, udvolt_tielo {'LO': 2}, udvolt_lsdcvs_1 {'A': 2, 'X': 2}, udvolt_lsdcvs_2 {'A': 2, 'X': 2}, udvolt_lsdcvs_4 {'A': 2, 'X': 2}, udvolt_lscc_1 {'A': 2, 'X': 2}, udvolt_lsdiode_1 {'A': 2, 'X': 2}, udvolt_lscc_2 {'A': 2, 'X': 2}, udvolt_lsdiode_2 {'A': 2, 'X': 2}, udvolt_dlxtp_1 {'D': 2, 'GATE': 2, 'Q': 2}, udvolt_dfxtp_1 {'CLK': 2, 'D': 2, 'Q': 2}
