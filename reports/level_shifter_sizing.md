Written by `make sizing` (src/udvolt/characterise/shifter.py `sweep_sizes`, `probe_input_stage`): the schematic written apart from the layout with every device folded as the layout draws it (binned models), VDDL 0.4 V, 54 fF, the shifter bench with the held step at every required corner at once. Ranking: required corners failing, worst settling time, then tt settling time and energy. Sites: the candidate's X1 cell as the synthesiser places and routes it (one 4.08 um row, 0.46 um sites).

Labels: mn<MN1/MN2 W, lvt, 0.85 um fingers>_i<MNI flavour><MNI W>-<MPI W>_d<MP1/MP2 flavour><L>_pu<MP3/MP4 flavour><L>_b<MP5/MP7 flavour><MP6/MP8 flavour><W><switch gates: n = NL/NH, nn = NLL/NHH>_o<MP9>-<MN3>; flavours s = plain, h = hvt, l = lvt.

| candidate | sites | tt/27C: ok, settle (X alone) us / fJ | sf/-25C: ok, settle (X alone) us / fJ | fs/-25C: ok, settle (X alone) us / fJ | sf/125C: ok, settle (X alone) us / fJ | tt standby nW |
|---|---|---|---|---|---|---|
| mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65 | 29 | ok 4.54 (0.42) / 314 | NO 38.10 (10.92) / 271 | NO 37.27 (21.27) / 162 | ok 0.10 (0.03) / 371 | 0.621 |
| mn3.4_il0.85-6.8_ds0.15_puh0.5_bss0.42n_o1.26-0.65 | 31 | ok 4.52 (0.73) / 337 | NO 23.82 (6.15) / 244 | NO 40.59 (24.72) / 119 | ok 0.08 (0.02) / 291 | 0.57 |
| mn5.1_il0.85-1.7_ds0.15_puh1_bss0.42n_o1.26-0.65 | 29 | ok 4.69 (0.46) / 341 | NO 31.82 (27.57) / 241 | NO 41.27 (25.72) / 162 | ok 0.12 (0.04) / 367 | 0.62 |
| mn6.8_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65 | 33 | ok 4.32 (0.27) / 342 | NO 41.85 (12.40) / 288 | NO 37.52 (23.29) / 204 | ok 0.10 (0.03) / 421 | 0.669 |
| mn3.4_il0.85-6.8_dh0.15_puh1_bsh0.42n_o1.26-0.65 | 31 | NO 6.12 (0.52) / 271 | ok 4.62 (4.62) / 160 | NO 41.94 (32.04) / 101 | ok 0.15 (0.03) / 321 | 0.504 |
| mn5.1_il0.85-1.7_dh0.15_puh1_bsh0.84n_o1.26-0.65 | 31 | NO 5.47 (0.66) / 336 | ok 3.77 (3.77) / 185 | NO 42.32 (34.54) / 85 | ok 0.20 (0.05) / 478 | 0.593 |
| mn5.1_il1.7-3.4_dh0.15_puh1_bsh0.42n_o1.26-0.65 | 29 | NO 5.32 (0.36) / 303 | ok 4.92 (4.92) / 159 | NO 42.44 (26.77) / 136 | ok 0.16 (0.04) / 367 | 0.533 |
| mn3.4_il1.7-3.4_dh0.15_puh1_bsh0.42n_o1.26-0.65 | 28 | NO 5.97 (0.50) / 259 | ok 4.65 (4.65) / 158 | NO 42.52 (23.79) / 98 | ok 0.15 (0.04) / 313 | 0.505 |
| mn6.8_il0.85-1.7_ds0.15_puh1_bss0.42n_o1.26-0.65 | 33 | ok 4.52 (0.28) / 373 | NO 37.32 (31.72) / 269 | NO 42.57 (29.89) / 205 | ok 0.12 (0.05) / 421 | 0.668 |
| mn5.1_il0.85-6.8_dh0.15_puh1_bsh0.42n_o1.26-0.65 | 35 | NO 5.49 (0.36) / 322 | ok 4.92 (4.92) / 161 | NO 43.64 (36.32) / 140 | ok 0.16 (0.04) / 375 | 0.533 |
| mn5.1_il0.85-6.8_ds0.15_puh1_bss0.42n_o1.26-0.65 | 35 | ok 4.74 (0.48) / 358 | NO 31.02 (7.20) / 280 | NO 43.72 (29.59) / 166 | ok 0.09 (0.02) / 386 | 0.62 |
| mn6.8_il0.85-6.8_ds0.15_puh1_bss0.42n_o1.26-0.65 | 39 | ok 4.57 (0.28) / 392 | NO 32.72 (8.10) / 301 | NO 45.47 (34.14) / 209 | ok 0.09 (0.02) / 442 | 0.668 |
| mn5.1_il0.85-1.7_dh0.15_puh1_bsh0.42n_o1.26-0.65 | 29 | NO 5.44 (0.36) / 312 | ok 4.95 (4.95) / 159 | NO 46.29 (33.29) / 136 | ok 0.18 (0.05) / 361 | 0.533 |
| mn5.1_il0.85-6.8_dh0.15_puh1_bss0.42n_o1.26-0.65 | 35 | NO 7.15 (0.35) / 648 | ok 4.90 (4.90) / 161 | NO never (never) / 140 | ok 0.22 (0.03) / 1050 | 5.09 |
| mn5.1_il1.7-3.4_dh0.15_puh1_bss0.42n_o1.26-0.65 | 29 | NO 7.20 (0.35) / 631 | ok 4.87 (4.87) / 160 | NO never (never) / 136 | ok 0.22 (0.04) / 1036 | 5.09 |
| mn5.1_il0.85-1.7_dh0.15_puh1_bss0.42n_o1.26-0.65 | 29 | NO 7.27 (0.35) / 634 | ok 4.87 (4.87) / 159 | NO never (never) / 136 | ok 0.23 (0.05) / 1028 | 5.09 |
| mn3.4_il0.85-6.8_dh0.15_puh1_bss0.42n_o1.26-0.65 | 31 | NO 8.12 (0.52) / 529 | ok 4.52 (4.52) / 160 | NO never (never) / 101 | ok 0.21 (0.03) / 869 | 4.31 |
| mn3.4_il1.7-3.4_dh0.15_puh1_bss0.42n_o1.26-0.65 | 25 | NO 8.15 (0.51) / 519 | ok 4.50 (4.50) / 158 | NO never (never) / 98 | ok 0.21 (0.03) / 863 | 4.31 |
| mn3.4_il0.85-1.7_dh0.15_puh1_bss0.42n_o1.26-0.65 | 25 | NO 8.20 (0.51) / 520 | ok 4.50 (4.50) / 158 | NO never (never) / 98 | ok 0.22 (0.04) / 856 | 4.31 |
| mn2.55_il0.85-6.8_dh0.15_puh1_bss0.42n_o1.26-0.65 | 29 | NO 9.12 (0.77) / 495 | ok 4.32 (4.32) / 158 | NO never (never) / 81 | ok 0.22 (0.03) / 775 | 3.83 |
| mn2.55_il1.7-3.4_dh0.15_puh1_bss0.42n_o1.26-0.65 | 25 | NO 9.15 (0.76) / 487 | ok 4.30 (4.30) / 156 | NO never (never) / 78 | ok 0.22 (0.03) / 769 | 3.83 |
| mn2.55_il0.85-1.7_dh0.15_puh1_bss0.42n_o1.26-0.65 | 25 | NO 9.17 (0.76) / 488 | ok 4.30 (4.30) / 155 | NO never (never) / 78 | ok 0.23 (0.04) / 764 | 3.83 |
| mn1.7_il0.85-6.8_dh0.15_puh1_bss0.42n_o1.26-0.65 | 27 | NO 11.02 (2.54) / 541 | ok 4.15 (4.15) / 153 | NO never (never) / 59 | ok 0.25 (0.03) / 671 | 3.27 |
| mn1.7_il1.7-3.4_dh0.15_puh1_bss0.42n_o1.26-0.65 | 25 | NO 11.05 (2.46) / 533 | ok 4.10 (4.10) / 149 | NO never (never) / 57 | ok 0.25 (0.03) / 667 | 3.27 |
| mn1.7_il0.85-1.7_dh0.15_puh1_bss0.42n_o1.26-0.65 | 25 | NO 11.07 (2.48) / 534 | ok 4.10 (4.10) / 149 | NO never (never) / 56 | ok 0.26 (0.04) / 662 | 3.27 |
| mn1.7_il0.85-6.8_ds0.15_puh1_bss0.42n_o1.26-0.65 | 27 | NO 6.64 (0.79) / 417 | NO 35.27 (5.22) / 198 | NO 33.69 (24.47) / 68 | ok 0.12 (0.02) / 268 | 0.516 |
| mn1.7_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65 | 25 | NO 6.59 (0.72) / 384 | NO 37.55 (7.50) / 193 | NO 31.12 (19.44) / 68 | ok 0.13 (0.02) / 265 | 0.516 |
| mn6.8_il1.7-3.4_ds0.15_puh1_bsh0.42n_o1.26-0.65 | 33 | NO 6.39 (0.32) / 247 | NO 38.07 (16.85) / 191 | NO 37.19 (21.09) / 21 | ok 0.09 (0.03) / 284 | 0.504 |
| mn5.1_il1.7-3.4_ds0.15_puh1_bsh0.42n_o1.26-0.65 | 32 | NO 7.07 (0.37) / 231 | NO 33.90 (14.55) / 189 | NO 38.72 (24.09) / 16 | ok 0.10 (0.03) / 258 | 0.49 |
| mn2.55_il0.85-6.8_dh0.15_puh1_bsh0.42n_o1.26-0.65 | 29 | NO 6.72 (0.70) / 253 | NO 28.14 (4.57) / 158 | NO 38.92 (30.42) / 80 | ok 0.15 (0.03) / 290 | 0.49 |
| mn3.4_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65 | 25 | NO 5.09 (0.61) / 313 | NO 35.37 (9.30) / 242 | NO 38.99 (19.39) / 117 | ok 0.10 (0.02) / 320 | 0.57 |
| mn2.55_il0.85-6.8_ds0.15_puh1_bss0.42n_o1.26-0.65 | 29 | NO 5.72 (0.76) / 374 | NO 32.10 (5.72) / 223 | NO 40.04 (24.54) / 95 | ok 0.11 (0.02) / 298 | 0.544 |
| mn2.55_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65 | 25 | NO 5.62 (0.65) / 333 | NO 35.35 (8.42) / 220 | NO 41.12 (18.87) / 93 | ok 0.11 (0.02) / 293 | 0.544 |
| mn3.4_il0.85-6.8_ds0.15_puh2_bss0.42n_o1.26-0.65 | 31 | NO 6.59 (0.78) / 378 | NO 41.30 (6.45) / 247 | NO 36.32 (27.07) / 119 | ok 0.14 (0.02) / 367 | 0.57 |
| mn3.4_il0.85-1.7_ds0.15_puh1_bss0.42n_o1.26-0.65 | 25 | NO 5.17 (0.68) / 335 | NO 23.27 (22.82) / 216 | NO 41.69 (22.47) / 116 | ok 0.12 (0.04) / 315 | 0.57 |
| mn5.1_il0.85-1.7_ds0.15_puh1_bsh0.84n_o1.26-0.65 | 31 | NO 7.09 (0.54) / 260 | NO 41.00 (38.85) / 155 | NO 42.12 (27.09) / 17 | ok 0.12 (0.04) / 277 | 0.496 |
| mn5.1_il0.85-1.7_ds0.5_puh1_bsh0.42L0.5n_o1.26-0.65 | 32 | NO 7.77 (0.50) / 248 | NO 7.65 (7.65) / 87 | NO 42.14 (27.87) / 11 | ok 0.25 (0.08) / 304 | 0.476 |
| mn2.55_il0.85-1.7_ds0.15_puh1_bss0.42n_o1.26-0.65 | 25 | NO 5.67 (0.70) / 352 | NO 20.15 (20.15) / 207 | NO 42.17 (21.54) / 92 | ok 0.12 (0.03) / 289 | 0.544 |
| mn3.4_il0.85-6.8_ds0.15_puh1_bsh0.42n_o1.26-0.65 | 31 | NO 8.24 (0.49) / 236 | NO 24.60 (7.75) / 243 | NO 42.62 (34.49) / 11 | ok 0.12 (0.02) / 236 | 0.475 |
| mn5.1_il0.85-1.7_ds0.5_puh2_bss0.42L0.5n_o1.26-0.65 | 33 | NO 9.59 (0.48) / 369 | NO 7.82 (7.82) / 84 | NO 42.82 (33.97) / 108 | ok 0.48 (0.08) / 489 | 0.509 |
| mn3.4_il0.85-6.8_ds0.15_puh1_bss0.42n_o1.26-0.65 | 31 | NO 5.22 (0.74) / 354 | NO 30.85 (6.22) / 245 | NO 43.42 (25.79) / 120 | ok 0.10 (0.02) / 328 | 0.57 |
| mn5.1_il0.85-1.7_ds0.15_puh1_bsh0.42n_o1.26-0.65 | 29 | NO 7.17 (0.43) / 247 | NO 43.57 (41.30) / 140 | NO 42.69 (29.07) / 16 | ok 0.11 (0.05) / 259 | 0.489 |
| mn5.1_il0.85-1.7_ds0.15_puh2_bss0.42n_o1.26-0.65 | 29 | NO 5.72 (0.48) / 366 | NO 32.95 (28.60) / 270 | NO 43.92 (26.69) / 162 | ok 0.15 (0.04) / 414 | 0.62 |
| mn5.1_il0.85-1.7_ds0.5_puh2_bsh0.42L0.5n_o1.26-0.65 | 36 | NO 9.97 (0.51) / 266 | NO 7.82 (7.82) / 84 | NO 44.12 (28.49) / 11 | ok 0.34 (0.08) / 341 | 0.478 |
| mn6.8_il1.7-3.4_dh0.15_puh1_bsh0.42n_o1.26-0.65 | 33 | NO 5.02 (0.29) / 352 | NO 5.27 (5.27) / 156 | NO 44.19 (30.29) / 172 | ok 0.17 (0.04) / 419 | 0.561 |
| mn5.1_il0.85-1.7_dh0.15_puh2_bsh0.42n_o1.26-0.65 | 32 | NO 6.77 (0.38) / 344 | NO 5.05 (5.05) / 157 | NO 44.19 (34.87) / 136 | ok 0.24 (0.06) / 421 | 0.533 |
| mn5.1_il0.85-1.7_ds0.5_puh1_bss0.42L0.5n_o1.26-0.65 | 29 | NO 7.74 (0.46) / 338 | NO 7.65 (7.65) / 86 | NO 44.22 (32.74) / 108 | ok 0.34 (0.07) / 416 | 0.508 |
| mn2.55_il1.7-3.4_dh0.15_puh1_bsh0.42n_o1.26-0.65 | 28 | NO 6.62 (0.66) / 244 | NO 44.62 (4.82) / 155 | NO 43.77 (22.89) / 78 | ok 0.16 (0.03) / 286 | 0.49 |
| mn5.1_il0.85-6.8_ds0.15_puh1_bsh0.42n_o1.26-0.65 | 35 | NO 7.22 (0.45) / 257 | NO 26.12 (9.10) / 274 | NO 44.69 (31.99) / 16 | ok 0.10 (0.02) / 270 | 0.489 |
| mn3.4_il0.85-1.7_ds0.15_puh1_bsh0.42n_o1.26-0.65 | 28 | NO 8.22 (0.46) / 231 | NO 33.30 (32.65) / 133 | NO 45.07 (35.29) / 11 | ok 0.12 (0.04) / 229 | 0.475 |
| mn5.1_il0.85-1.7_ds0.5_puh1_bss0.42L1n_o1.26-0.65 | 31 | NO 8.22 (0.55) / 294 | NO 9.00 (9.00) / 68 | NO 45.07 (29.07) / 12 | ok 0.30 (0.09) / 348 | 0.481 |
| mn3.4_il1.7-3.4_ds0.15_puh1_bsh0.42n_o1.26-0.65 | 28 | NO 8.19 (0.44) / 224 | NO 29.97 (12.07) / 200 | NO 45.37 (35.47) / 11 | ok 0.12 (0.03) / 230 | 0.475 |
| mn5.1_il0.85-1.7_ds0.15_puh2_bsh0.42n_o1.26-0.65 | 32 | NO 9.52 (0.44) / 259 | NO 44.22 (42.12) / 176 | NO 45.39 (31.32) / 16 | ok 0.14 (0.05) / 285 | 0.493 |
| mn1.7_il0.85-6.8_dh0.15_puh1_bsh0.42n_o1.26-0.65 | 28 | NO 7.82 (1.02) / 254 | NO 45.42 (4.82) / 153 | NO 37.52 (29.59) / 55 | ok 0.16 (0.03) / 262 | 0.475 |
| mn6.8_il0.85-1.7_dh0.15_puh1_bsh0.42n_o1.26-0.65 | 33 | NO 5.19 (0.34) / 368 | NO 8.87 (5.27) / 156 | NO 45.64 (37.84) / 173 | ok 0.19 (0.06) / 412 | 0.561 |
| mn1.7_il0.85-1.7_dh0.15_puh1_bsh0.42n_o1.26-0.65 | 28 | NO 7.79 (0.97) / 248 | NO 46.12 (18.42) / 148 | NO 34.52 (25.59) / 54 | ok 0.17 (0.04) / 256 | 0.475 |
| mn5.1_il0.85-1.7_ds0.5_puh2_bss0.42L1n_o1.26-0.65 | 35 | NO 10.37 (0.56) / 313 | NO 9.17 (9.17) / 66 | NO 46.24 (29.62) / 12 | ok 0.40 (0.09) / 393 | 0.483 |
| mn6.8_il0.85-6.8_ds0.15_puh1_bsh0.42n_o1.26-0.65 | 39 | NO 6.62 (0.34) / 285 | NO 28.22 (10.37) / 293 | NO 46.82 (37.57) / 21 | ok 0.09 (0.03) / 303 | 0.503 |
| mn2.55_il1.7-3.4_ds0.15_puh1_bsh0.42n_o1.26-0.65 | 32 | NO 9.08 (0.52) / 233 | NO 28.47 (10.77) / 206 | NO 47.09 (43.22) / 9 | ok 0.14 (0.02) / 217 | 0.468 |
| mn3.4_il0.85-1.7_dh0.15_puh1_bsh0.42n_o1.26-0.65 | 28 | NO 6.07 (0.52) / 265 | NO 47.14 (10.02) / 157 | NO 45.67 (28.92) / 98 | ok 0.17 (0.05) / 310 | 0.504 |
| mn1.7_il1.7-3.4_dh0.15_puh1_bsh0.42n_o1.26-0.65 | 32 | NO 7.77 (0.95) / 246 | NO 47.17 (6.50) / 149 | NO 34.77 (23.14) / 55 | ok 0.17 (0.03) / 259 | 0.475 |
| mn2.55_il0.85-1.7_dh0.15_puh1_bsh0.42n_o1.26-0.65 | 28 | NO 6.67 (0.68) / 248 | NO 47.57 (20.97) / 155 | NO 44.32 (26.82) / 77 | ok 0.17 (0.04) / 284 | 0.49 |
| mn6.8_il0.85-6.8_dh0.15_puh1_bsh0.42n_o1.26-0.65 | 39 | NO 5.27 (0.29) / 381 | NO 5.30 (5.30) / 157 | NO 47.87 (41.24) / 176 | ok 0.17 (0.04) / 433 | 0.561 |
| mn1.7_il0.85-1.7_ds0.15_puh1_bss0.42n_o1.26-0.65 | 25 | NO 6.62 (0.74) / 395 | NO 48.02 (17.22) / 189 | NO 31.62 (21.47) / 67 | ok 0.14 (0.03) / 262 | 0.516 |
| mn2.55_il0.85-6.8_ds0.15_puh1_bsh0.42n_o1.26-0.65 | 29 | NO 9.07 (0.54) / 238 | NO 24.35 (7.05) / 222 | NO 48.34 (44.79) / 9 | ok 0.15 (0.02) / 220 | 0.468 |
| mn2.55_il0.85-1.7_ds0.15_puh1_bsh0.42n_o1.26-0.65 | 28 | NO 9.09 (0.53) / 234 | NO 48.35 (28.02) / 131 | NO 47.34 (43.52) / 9 | ok 0.15 (0.04) / 215 | 0.468 |
| mn5.1_il0.85-1.7_dh0.15_puh1_bsh0.42L0.5n_o1.26-0.65 | 30 | NO 6.34 (0.70) / 240 | NO 44.84 (39.37) / 146 | NO never (never) / 13 | ok 0.14 (0.06) / 259 | 0.478 |
| mn5.1_il0.85-1.7_dh0.15_puh1_bss0.42L0.5n_o1.26-0.65 | 29 | NO 6.42 (0.39) / 246 | NO 5.62 (5.62) / 147 | NO never (never) / 13 | ok 0.17 (0.06) / 317 | 0.482 |
| mn5.1_il0.85-1.7_dh0.15_puh1_bss0.42L1n_o1.26-0.65 | 29 | NO 6.52 (0.62) / 250 | NO 6.67 (6.67) / 129 | NO never (never) / 13 | ok 0.16 (0.07) / 280 | 0.479 |
| mn6.8_il0.85-1.7_ds0.15_puh1_bsh0.42n_o1.26-0.65 | 33 | NO 6.57 (0.40) / 271 | NO never (never) / 152 | NO 45.04 (34.19) / 21 | ok 0.12 (0.05) / 290 | 0.503 |
| mn6.8_il0.85-6.8_dh0.15_puh1_bss0.42n_o1.26-0.65 | 39 | NO 6.70 (0.28) / 779 | NO 5.27 (5.27) / 157 | NO never (never) / 176 | ok 0.24 (0.04) / 1218 | 5.74 |
| mn6.8_il1.7-3.4_dh0.15_puh1_bss0.42n_o1.26-0.65 | 33 | NO 6.77 (0.28) / 754 | NO 5.25 (5.25) / 156 | NO never (never) / 172 | ok 0.24 (0.04) / 1204 | 5.74 |
| mn6.8_il0.85-1.7_dh0.15_puh1_bss0.42n_o1.26-0.65 | 33 | NO 6.85 (0.30) / 758 | NO 8.75 (5.25) / 156 | NO never (never) / 172 | ok 0.26 (0.05) / 1192 | 5.74 |
| mn3.4_il0.85-6.8_ds0.15_puh1_bhs0.42n_o1.26-0.65 | 31 | NO 7.07 (0.23) / 909 | NO 23.95 (10.12) / 66 | NO never (never) / 1000 | ok 0.10 (0.03) / 323 | 0.551 |
| mn5.1_il0.85-1.7_ds0.15_puh1_bss0.42L0.5n_o1.26-0.65 | 29 | NO 7.69 (1.47) / 428 | NO 45.40 (43.87) / 145 | NO never (never) / 15 | ok 0.11 (0.05) / 254 | 0.489 |
| mn5.1_il0.85-1.7_dh0.15_puh2_bsh0.42L0.5n_o1.26-0.65 | 34 | NO 8.27 (0.64) / 237 | NO 5.77 (5.77) / 144 | NO never (never) / 13 | ok 0.19 (0.07) / 287 | 0.48 |
| mn5.1_il0.85-1.7_dh0.15_puh2_bss0.42L0.5n_o1.26-0.65 | 31 | NO 8.34 (0.40) / 263 | NO 5.72 (5.72) / 144 | NO never (never) / 13 | ok 0.23 (0.06) / 362 | 0.484 |
| mn5.1_il0.85-1.7_dh0.15_puh2_bss0.42L1n_o1.26-0.65 | 33 | NO 8.44 (0.59) / 257 | NO 6.70 (6.70) / 126 | NO never (never) / 13 | ok 0.22 (0.07) / 313 | 0.481 |
| mn5.1_il0.85-1.7_dh0.15_puh2_bss0.42n_o1.26-0.65 | 29 | NO 8.62 (0.36) / 674 | NO 5.02 (5.02) / 157 | NO never (never) / 136 | ok 0.36 (0.05) / 1180 | 5.09 |
| mn5.1_il0.85-1.7_ds0.15_puh2_bss0.42L0.5n_o1.26-0.65 | 31 | NO 9.98 (1.42) / 410 | NO 45.95 (44.70) / 180 | NO never (never) / 15 | ok 0.15 (0.06) / 276 | 0.493 |
| mn5.1_il0.85-1.7_ds0.15_puh1_bss0.42L1n_o1.26-0.65 | 29 | NO 10.24 (5.88) / 1199 | NO never (never) / 144 | NO never (never) / 15 | ok 0.11 (0.06) / 249 | 0.49 |
| mn1.7_il0.85-6.8_ds0.15_puh1_bsh0.42n_o1.26-0.65 | 32 | NO 10.34 (0.70) / 255 | NO 24.85 (6.35) / 198 | NO never (never) / 6 | ok 0.19 (0.02) / 206 | 0.461 |
| mn1.7_il0.85-1.7_ds0.15_puh1_bsh0.42n_o1.26-0.65 | 32 | NO 10.36 (0.74) / 255 | NO 42.65 (23.10) / 129 | NO never (never) / 6 | ok 0.19 (0.03) / 202 | 0.461 |
| mn1.7_il1.7-3.4_ds0.15_puh1_bsh0.42n_o1.26-0.65 | 36 | NO 10.37 (0.72) / 255 | NO 27.90 (9.40) / 192 | NO never (never) / 6 | ok 0.19 (0.02) / 204 | 0.461 |
| mn5.1_il0.85-1.7_ds0.15_puh2_bss0.42L1n_o1.26-0.65 | 33 | NO 12.26 (5.34) / 1006 | NO never (never) / 164 | NO never (never) / 15 | ok 0.15 (0.06) / 266 | 0.494 |
| mn5.1_is0.42-0.42_ds0.15_puh1_bsh0.42n_o1.26-0.65 | 32 | NO 15.09 (0.83) / 1283 | NO never (never) / 153 | NO never (never) / 16 | ok 0.20 (0.11) / 316 | 0.489 |
| mn5.1_il0.85-1.7_ds0.15_puh1_bsh0.42L0.5n_o1.26-0.65 | 30 | NO 17.00 (15.14) / 701 | NO never (never) / 3 | NO never (never) / 15 | ok 0.11 (0.06) / 241 | 0.491 |
| mn5.1_il0.85-1.7_ds0.15_puh2_bsh0.42L0.5n_o1.26-0.65 | 34 | NO 17.51 (12.78) / 690 | NO never (never) / 140 | NO never (never) / 15 | ok 0.14 (0.06) / 254 | 0.496 |
| mn3.4_il0.85-6.8_ds0.5_puh1_bss0.42n_o1.26-0.65 | 31 | NO 20.25 (0.56) / 471 | NO 6.17 (6.17) / 112 | NO never (never) / 81 | ok 0.55 (0.04) / 1223 | 9.23 |
| mn3.4_il0.85-6.8_ds0.15_puh1_bss0.42nn_o1.26-0.65 | 31 | NO never (never) / 485 | NO never (never) / 488 | NO never (never) / 11 | ok 0.42 (0.38) / 1481 | 193 |

Variants of the best three, reported apart and never chosen (issue 6): pfet_01v8_lvt limiter and boost diodes (_dl/_bl), and an ideal VDDL inverter (_idealin: AN = VDDL - A, which tells the core's limits from the inverter's):

| candidate | sites | tt/27C: ok, settle (X alone) us / fJ | sf/-25C: ok, settle (X alone) us / fJ | fs/-25C: ok, settle (X alone) us / fJ | sf/125C: ok, settle (X alone) us / fJ | tt standby nW |
|---|---|---|---|---|---|---|
| mn5.1_il1.7-3.4_dl0.35_puh1_bls0.42n_o1.26-0.65 | 31 | ok 3.84 (1.55) / 678 | NO 25.75 (17.07) / 1 | NO never (never) / 24 | ok 0.05 (0.02) / 223 | 0.513 |
| mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65_idealin | 29 | ok 4.42 (0.36) / 290 | NO 24.10 (1.55) / 427 | NO 27.02 (10.82) / 203 | ok 0.09 (0.02) / 368 | 0.62 |
| mn3.4_il0.85-6.8_dl0.35_puh0.5_bls0.42n_o1.26-0.65 | 31 | ok 3.89 (2.29) / 812 | NO 14.18 (9.04) / 10 | NO never (never) / 16 | ok 0.05 (0.01) / 202 | 0.496 |
| mn3.4_il0.85-6.8_ds0.15_puh0.5_bss0.42n_o1.26-0.65_idealin | 31 | ok 4.29 (0.51) / 274 | NO 17.75 (1.37) / 352 | NO 27.37 (10.74) / 153 | ok 0.07 (0.02) / 279 | 0.57 |
| mn5.1_il0.85-1.7_dl0.35_puh1_bls0.42n_o1.26-0.65 | 31 | ok 3.84 (1.61) / 685 | NO never (never) / 1 | NO never (never) / 24 | ok 0.07 (0.04) / 233 | 0.513 |
| mn5.1_il0.85-1.7_ds0.15_puh1_bss0.42n_o1.26-0.65_idealin | 29 | ok 4.42 (0.36) / 290 | NO 24.10 (1.55) / 427 | NO 27.02 (10.82) / 203 | ok 0.09 (0.02) / 368 | 0.62 |

Output buffer per drive (load n x):

| drive | candidate | sites | tt/27C: ok, settle (X alone) us / fJ | sf/-25C: ok, settle (X alone) us / fJ | fs/-25C: ok, settle (X alone) us / fJ | sf/125C: ok, settle (X alone) us / fJ | tt standby nW |
|---|---|---|---|---|---|---|---|
| X1 | mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o0.84-0.42 | 29 | ok 4.39 (0.58) / 244 | NO 36.65 (10.52) / 240 | NO 35.84 (19.87) / 83 | ok 0.10 (0.03) / 324 | 0.252 |
| X1 | mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65 | 29 | ok 4.54 (0.42) / 314 | NO 38.10 (10.92) / 271 | NO 37.27 (21.27) / 162 | ok 0.10 (0.03) / 371 | 0.621 |
| X2 | mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.68-0.84 | 29 | ok 4.72 (0.52) / 424 | NO 39.05 (11.47) / 358 | NO 38.54 (21.77) / 191 | ok 0.11 (0.03) / 465 | 0.602 |
| X2 | mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o2.52-1.3 | 30 | NO 5.02 (0.43) / 549 | NO 41.45 (11.77) / 410 | NO 40.74 (22.44) / 302 | ok 0.12 (0.03) / 551 | 1.05 |
| X4 | mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o2.52-1.3 | 30 | NO 5.02 (0.60) / 704 | NO 41.52 (12.10) / 577 | NO 40.74 (22.47) / 302 | ok 0.12 (0.04) / 722 | 1.05 |
| X4 | mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o3.36-1.68 | 30 | NO 5.34 (0.54) / 782 | NO 43.37 (12.62) / 582 | NO 42.52 (23.27) / 361 | ok 0.14 (0.04) / 748 | 1.01 |

## Area against the corners (issue 7: at most 20 sites)

- Widths over the 90 candidates: 25 to 39 sites; 0 fit within 20.
- 0 candidates meet issue 6's gate (conversion within every half period and settling within 5 us at every required corner: `shifter.meets_gate`) on the schematic, which is optimistic (the extracted cells settle later); the narrowest of them is none.
- Closest: 25 candidates miss the gate at 2 of the 4 required corners (the chosen core's count, the fewest); the narrowest of them is 25 sites:
- mn3.4_il1.7-3.4_dh0.15_puh1_bss0.42n_o1.26-0.65: 25 sites, tt/27C converts 8.15 us, sf/-25C converts 4.50 us, fs/-25C no never us, sf/125C converts 0.21 us.
- mn3.4_il0.85-1.7_dh0.15_puh1_bss0.42n_o1.26-0.65: 25 sites, tt/27C converts 8.20 us, sf/-25C converts 4.50 us, fs/-25C no never us, sf/125C converts 0.22 us.
- mn2.55_il1.7-3.4_dh0.15_puh1_bss0.42n_o1.26-0.65: 25 sites, tt/27C converts 9.15 us, sf/-25C converts 4.30 us, fs/-25C no never us, sf/125C converts 0.22 us.
- mn2.55_il0.85-1.7_dh0.15_puh1_bss0.42n_o1.26-0.65: 25 sites, tt/27C converts 9.17 us, sf/-25C converts 4.30 us, fs/-25C no never us, sf/125C converts 0.23 us.
- mn1.7_il1.7-3.4_dh0.15_puh1_bss0.42n_o1.26-0.65: 25 sites, tt/27C converts 11.05 us, sf/-25C converts 4.10 us, fs/-25C no never us, sf/125C converts 0.25 us.

Extracted (Magic, parasitic C; 51.84 fF, the acceptance's load): the chosen core first, then the narrowest cores that miss issue 6's gate on the schematic at no more required corners than it does, each with the chosen X1 output buffer. Per corner: converts at 100 kHz, settling us, delay ns, energy fJ, standby nW.

| X1 cell | sites | tt/27C | sf/-25C | fs/-25C | sf/125C |
|---|---|---|---|---|---|
| mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o0.84-0.42 | 29 | yes, 10.31, 320, 460, 0.257 | no, 29.59, 1297, 251, 56.1 | no, 48.39, -, 80, 9.38 | yes, 0.22, 27, 489, 24.7 |
| mn3.4_il1.7-3.4_dh0.15_puh1_bss0.42n_o0.84-0.42 | 25 | yes, 19.25, 285, 526, 4.19 | no, 6.92, 2474, 118, 22.8 | no, never, -, 53, 16.5 | yes, 0.44, 34, 1122, 104 |
| mn3.4_il0.85-1.7_dh0.15_puh1_bss0.42n_o0.84-0.42 | 25 | yes, 19.62, 280, 525, 4.2 | no, 6.72, 2463, 121, 22.5 | no, never, -, 53, 16.2 | yes, 0.46, 43, 1112, 104 |
| mn2.55_il1.7-3.4_dh0.15_puh1_bss0.42n_o0.84-0.42 | 24 | yes, 21.70, 341, 479, 3.83 | no, 6.70, 2459, 118, 21.4 | no, never, -, 42, 13.2 | yes, 0.47, 34, 1014, 89.3 |
| mn2.55_il0.85-1.7_dh0.15_puh1_bss0.42n_o0.84-0.42 | 24 | yes, 20.44, 334, 477, 3.73 | no, 6.87, 2424, 117, 21.2 | no, never, -, 44, 13 | yes, 0.45, 42, 987, 89.2 |
| mn1.7_il1.7-3.4_dh0.15_puh1_bss0.42n_o0.84-0.42 | 24 | no, 27.14, 524, 483, 3.64 | no, 6.20, 2518, 120, 18.8 | no, never, -, 29, 9.41 | yes, 0.57, 38, 902, 71.9 |
| mn1.7_il0.85-1.7_dh0.15_puh1_bss0.42n_o0.84-0.42 | 24 | no, 26.80, 520, 482, 3.61 | no, 6.30, 2517, 118, 18.6 | no, never, -, 29, 9.33 | yes, 0.57, 45, 891, 71.8 |

- Extracted, the chosen X1 is 29 sites and misses issue 6's gate at 3 of 4 required corners; of the 6 narrower cells, mn3.4_il1.7-3.4_dh0.15_puh1_bss0.42n_o0.84-0.42 (25 sites), mn3.4_il0.85-1.7_dh0.15_puh1_bss0.42n_o0.84-0.42 (25 sites), mn2.55_il1.7-3.4_dh0.15_puh1_bss0.42n_o0.84-0.42 (24 sites), mn2.55_il0.85-1.7_dh0.15_puh1_bss0.42n_o0.84-0.42 (24 sites), mn1.7_il1.7-3.4_dh0.15_puh1_bss0.42n_o0.84-0.42 (24 sites), mn1.7_il0.85-1.7_dh0.15_puh1_bss0.42n_o0.84-0.42 (24 sites) miss(es) it at no more; the narrowest extracted cell is 24 sites, against issue 7's 20.

Result: none of the 90 candidates converted and settled at every required corner (tt, sf_m25, fs_m25, sf_125); the best (mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65) fails at 2 of them, worst settling 38.10 us.

Input stage of the best candidate (mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65), per corner: the VDDL inverter's currents (MPI charging AN, MNI discharging it, at |Vgs| = VDDL, |Vds| = VDDL/2), the charge AN takes (C(AN)), the time the inverter needs to move AN by VDDL/2, MN1 at Vgs = VDDL, Vds = 0.9 V, and AN 5 us after the held rise / fall (A high: AN should be 0; A low: VDDL).

| corner | I(MPI) A | I(MNI) A | C(AN) fF | AN rise needs us | AN fall needs us | I(MN1) A | AN 5 us after rise / fall V | NH, NHH, NL, NLL 5 us after rise V |
|---|---|---|---|---|---|---|---|---|
| fs/-25C | 1.32e-08 | 1.49e-10 | 3.31 | 0.0501 | 4.43 | 1.44e-09 | 0.319 / 0.400 | 1.04, 1.45, 1.23, 1.54 |
| sf/125C | 3.02e-07 | 6.33e-07 | 7.63 | 0.00505 | 0.00241 | 3.83e-06 | 0.000 / 0.400 | 0.00, 0.53, 1.52, 1.80 |
| sf/-25C | 1.8e-10 | 1.79e-08 | 4.04 | 4.49 | 0.045 | 1.64e-07 | 0.000 / 0.156 | 0.04, 0.96, 0.91, 1.45 |
| tt/27C | 3.22e-08 | 1.45e-08 | 3.99 | 0.0248 | 0.055 | 1.14e-07 | 0.000 / 0.400 | 0.00, 0.40, 1.67, 1.80 |

## The physics the levers follow

- A rising: MN1 (nfet_01v8_lvt, Vgs = VDDL) sinks current from NH; the left pull-up is MP3 (gate NLL, held a diode drop of MP2 above NL) and the left boost MP6 + diode MP5 (MP6 gated by NL). NH can only fall by MP1's diode drop while MP3 holds NHH; that drop is what turns the right boost MP8 on (MP1 and MP8 form a mirror: an hvt MP8 against a plain MP1 passes a small fraction of MN1's current, a plain one about as much). The right side then rises, NLL cuts MP3 and NL cuts MP6; NL rises through MP2 as a diode, so its last part is a logarithmic tail and the left boost's current with it.
- Settling includes the supply current falling within 2x of its final (picoampere) value: a node charged through a diode approaches its end with a current of about C x n kT/q / t, so the tail lasts C x n kT/q / I_final, longest at the cold corners.
- The VDDL inverter (MPI/MNI at 0.4 V) drives AN, MN2's gate: at sf/-25 its pfet, at fs/-25 its nfet, sit deep in subthreshold; AN's charge comes mostly from MN2's gate, so a wide input pair slows AN while a narrow one cannot discharge NH in time at fs/-25.
- Levers searched: input pair W (whole 0.85 um fingers), the inverter's nfet flavour and both its widths, the limiter diodes' flavour and L, the boost switches' flavour and L, the keepers' L, the boost diodes' flavour, the boost switches' gate node (NL/NH as the text says 'As NH discharges ... the pull-up boost of right branch turns ON', or NLL/NHH, which Fig. 1 would also allow).

## What the search shows

- Candidates meeting each required corner (of 90): tt/27C 7, sf/-25C 18, fs/-25C 0, sf/125C 90.
- By limiter diodes MP1/MP2: pfet_01v8: tt/27C 7/51, sf/-25C 0/51, fs/-25C 0/51, sf/125C 51/51; pfet_01v8_hvt: tt/27C 0/39, sf/-25C 18/39, fs/-25C 0/39, sf/125C 39/39.
- By boost switches MP6/MP8: pfet_01v8: tt/27C 7/49, sf/-25C 12/49, fs/-25C 0/49, sf/125C 49/49; pfet_01v8_hvt: tt/27C 0/41, sf/-25C 6/41, fs/-25C 0/41, sf/125C 41/41.
- By input inverter nfet MNI: nfet_01v8: tt/27C 0/1, sf/-25C 0/1, fs/-25C 0/1, sf/125C 1/1; nfet_01v8_lvt: tt/27C 7/89, sf/-25C 18/89, fs/-25C 0/89, sf/125C 89/89.
- tt/27C: shortest settling over all candidates 4.32 us.
- sf/-25C: shortest settling over all candidates 3.77 us.
- fs/-25C: shortest settling over all candidates 31.12 us.
- sf/125C: shortest settling over all candidates 0.08 us.
- With an ideal VDDL inverter (mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65_idealin): tt/27C ok 4.42 us, sf/-25C NO 24.10 us, fs/-25C NO 27.02 us, sf/125C ok 0.09 us: what the core alone reaches.
- With an ideal VDDL inverter (mn3.4_il0.85-6.8_ds0.15_puh0.5_bss0.42n_o1.26-0.65_idealin): tt/27C ok 4.29 us, sf/-25C NO 17.75 us, fs/-25C NO 27.37 us, sf/125C ok 0.07 us: what the core alone reaches.
- With an ideal VDDL inverter (mn5.1_il0.85-1.7_ds0.15_puh1_bss0.42n_o1.26-0.65_idealin): tt/27C ok 4.42 us, sf/-25C NO 24.10 us, fs/-25C NO 27.02 us, sf/125C ok 0.09 us: what the core alone reaches.
- fs/-25C, the best candidate's VDDL inverter: MPI 1.32e-08 A, MNI 1.49e-10 A into C(AN) 3.31 fF: AN needs 0.0501 us to rise and 4.43 us to fall by VDDL/2 (the bound is 5 us for the whole cell); MN1 sinks 1.44e-09 A.
- sf/125C, the best candidate's VDDL inverter: MPI 3.02e-07 A, MNI 6.33e-07 A into C(AN) 7.63 fF: AN needs 0.00505 us to rise and 0.00241 us to fall by VDDL/2 (the bound is 5 us for the whole cell); MN1 sinks 3.83e-06 A.
- sf/-25C, the best candidate's VDDL inverter: MPI 1.8e-10 A, MNI 1.79e-08 A into C(AN) 4.04 fF: AN needs 4.49 us to rise and 0.045 us to fall by VDDL/2 (the bound is 5 us for the whole cell); MN1 sinks 1.64e-07 A.
- tt/27C, the best candidate's VDDL inverter: MPI 3.22e-08 A, MNI 1.45e-08 A into C(AN) 3.99 fF: AN needs 0.0248 us to rise and 0.055 us to fall by VDDL/2 (the bound is 5 us for the whole cell); MN1 sinks 1.14e-07 A.

## Chosen (cells/udvolt_lsdcvs_*.cdl)

- X1: bdiode_model=pfet_01v8, boost_w=0.42, diode_l=0.15, diode_model=pfet_01v8, ideal_input=False, mn3_w=0.42, mn_w=5.1, mni_model=nfet_01v8_lvt, mni_w=1.7, mp9_w=0.84, mpi_w=3.4, pu_l=1.0, pu_model=pfet_01v8_hvt, pu_w=0.42, sw_gate=n, sw_l=0.15, sw_model=pfet_01v8
- X2: bdiode_model=pfet_01v8, boost_w=0.42, diode_l=0.15, diode_model=pfet_01v8, ideal_input=False, mn3_w=0.84, mn_w=5.1, mni_model=nfet_01v8_lvt, mni_w=1.7, mp9_w=1.68, mpi_w=3.4, pu_l=1.0, pu_model=pfet_01v8_hvt, pu_w=0.42, sw_gate=n, sw_l=0.15, sw_model=pfet_01v8
- X4: bdiode_model=pfet_01v8, boost_w=0.42, diode_l=0.15, diode_model=pfet_01v8, ideal_input=False, mn3_w=1.3, mn_w=5.1, mni_model=nfet_01v8_lvt, mni_w=1.7, mp9_w=2.52, mpi_w=3.4, pu_l=1.0, pu_model=pfet_01v8_hvt, pu_w=0.42, sw_gate=n, sw_l=0.15, sw_model=pfet_01v8
