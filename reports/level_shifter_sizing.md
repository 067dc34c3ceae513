Written by `make sizing` (then named `make sweep`; src/udvolt/characterise/shifter.py `sweep_sizes`, `probe_input_stage`): the hand-written schematic with every device folded as the layout draws it (binned models), VDDL 0.4 V, 54 fF, the shifter bench with the held step at every required corner at once. Ranking: required corners failing, worst settling time, then tt settling time and energy.

Labels: mn<MN1/MN2 W, lvt, 0.85 um fingers>_i<MNI flavour><MNI W>-<MPI W>_d<MP1/MP2 flavour><L>_pu<MP3/MP4 flavour><L>_b<MP5/MP7 flavour><MP6/MP8 flavour><W><switch gates: n = NL/NH, nn = NLL/NHH>_o<MP9>-<MN3>; flavours s = plain, h = hvt, l = lvt.

| candidate | tt/27C: ok, settle (X alone) us / fJ | sf/-25C: ok, settle (X alone) us / fJ | fs/-25C: ok, settle (X alone) us / fJ | sf/125C: ok, settle (X alone) us / fJ | tt standby nW |
|---|---|---|---|---|---|
| mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65 | ok 4.54 (0.42) / 314 | NO 19.05 (19.05) / 240 | NO 37.42 (21.34) / 162 | ok 0.11 (0.03) / 366 | 0.621 |
| mn6.8_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65 | ok 4.32 (0.27) / 342 | NO 21.57 (21.57) / 268 | NO 37.67 (23.34) / 204 | ok 0.11 (0.04) / 416 | 0.669 |
| mn5.1_il0.85-1.7_ds0.15_puh1_bss0.42n_o1.26-0.65 | ok 4.69 (0.46) / 341 | NO 31.82 (27.57) / 241 | NO 41.27 (25.72) / 162 | ok 0.12 (0.04) / 367 | 0.62 |
| mn3.4_il0.85-6.8_ds0.15_puh0.5_bss0.42n_o1.26-0.65 | ok 4.52 (0.73) / 337 | NO 30.65 (10.30) / 171 | NO 41.52 (26.29) / 120 | ok 0.08 (0.02) / 288 | 0.57 |
| mn5.1_il0.85-1.7_dh0.15_puh1_bsh0.84n_o1.26-0.65 | NO 5.47 (0.66) / 336 | ok 3.77 (3.77) / 185 | NO 42.32 (34.54) / 85 | ok 0.20 (0.05) / 478 | 0.593 |
| mn6.8_il0.85-1.7_ds0.15_puh1_bss0.42n_o1.26-0.65 | ok 4.52 (0.28) / 373 | NO 37.32 (31.72) / 269 | NO 42.57 (29.89) / 205 | ok 0.12 (0.05) / 421 | 0.668 |
| mn5.1_il1.7-3.4_dh0.15_puh1_bsh0.42n_o1.26-0.65 | NO 5.32 (0.36) / 303 | ok 4.92 (4.92) / 159 | NO 42.87 (27.24) / 136 | ok 0.17 (0.05) / 363 | 0.533 |
| mn6.8_il0.85-6.8_ds0.15_puh1_bss0.42n_o1.26-0.65 | ok 4.57 (0.28) / 392 | NO 42.37 (13.57) / 283 | NO 43.34 (38.09) / 209 | ok 0.10 (0.03) / 437 | 0.668 |
| mn5.1_il0.85-6.8_dh0.15_puh1_bsh0.42n_o1.26-0.65 | NO 5.52 (0.36) / 322 | ok 4.92 (4.92) / 159 | NO 44.82 (38.29) / 140 | ok 0.16 (0.04) / 373 | 0.533 |
| mn5.1_il0.85-6.8_ds0.15_puh1_bss0.42n_o1.26-0.65 | ok 4.74 (0.48) / 358 | NO 38.75 (12.05) / 265 | NO 44.84 (32.37) / 166 | ok 0.10 (0.03) / 381 | 0.62 |
| mn5.1_il0.85-1.7_dh0.15_puh1_bsh0.42n_o1.26-0.65 | NO 5.44 (0.36) / 312 | ok 4.95 (4.95) / 159 | NO 46.29 (33.29) / 136 | ok 0.18 (0.05) / 361 | 0.533 |
| mn5.1_il0.85-6.8_dh0.15_puh1_bss0.42n_o1.26-0.65 | NO 7.15 (0.35) / 648 | ok 4.87 (4.87) / 159 | NO never (never) / 140 | ok 0.22 (0.04) / 1042 | 5.09 |
| mn5.1_il1.7-3.4_dh0.15_puh1_bss0.42n_o1.26-0.65 | NO 7.20 (0.35) / 632 | ok 4.87 (4.87) / 159 | NO never (never) / 136 | ok 0.23 (0.04) / 1033 | 5.09 |
| mn5.1_il0.85-1.7_dh0.15_puh1_bss0.42n_o1.26-0.65 | NO 7.27 (0.35) / 634 | ok 4.87 (4.87) / 159 | NO never (never) / 136 | ok 0.23 (0.05) / 1028 | 5.09 |
| mn3.4_il0.85-6.8_dh0.15_puh1_bss0.42n_o1.26-0.65 | NO 8.12 (0.52) / 529 | ok 4.50 (4.50) / 158 | NO never (never) / 101 | ok 0.21 (0.03) / 865 | 4.31 |
| mn3.4_il1.7-3.4_dh0.15_puh1_bss0.42n_o1.26-0.65 | NO 8.15 (0.51) / 519 | ok 4.50 (4.50) / 158 | NO never (never) / 98 | ok 0.22 (0.04) / 860 | 4.31 |
| mn3.4_il0.85-1.7_dh0.15_puh1_bss0.42n_o1.26-0.65 | NO 8.20 (0.51) / 520 | ok 4.50 (4.50) / 158 | NO never (never) / 98 | ok 0.22 (0.04) / 856 | 4.31 |
| mn1.7_il0.85-6.8_dh0.15_puh1_bss0.42n_o1.26-0.65 | NO 11.02 (2.54) / 541 | ok 4.10 (4.10) / 149 | NO never (never) / 58 | ok 0.25 (0.03) / 667 | 3.27 |
| mn1.7_il1.7-3.4_dh0.15_puh1_bss0.42n_o1.26-0.65 | NO 11.05 (2.46) / 533 | ok 4.10 (4.10) / 149 | NO never (never) / 57 | ok 0.25 (0.03) / 663 | 3.27 |
| mn1.7_il0.85-1.7_dh0.15_puh1_bss0.42n_o1.26-0.65 | NO 11.07 (2.48) / 534 | ok 4.10 (4.10) / 149 | NO never (never) / 56 | ok 0.26 (0.04) / 662 | 3.27 |
| mn6.8_il1.7-3.4_ds0.15_puh1_bsh0.42n_o1.26-0.65 | NO 6.39 (0.31) / 248 | NO 30.62 (30.62) / 151 | NO 37.57 (21.64) / 21 | ok 0.10 (0.04) / 282 | 0.504 |
| mn1.7_il0.85-6.8_ds0.15_puh1_bss0.42n_o1.26-0.65 | NO 6.67 (0.79) / 417 | NO 38.37 (8.70) / 193 | NO 33.89 (24.77) / 68 | ok 0.13 (0.02) / 265 | 0.516 |
| mn3.4_il0.85-6.8_dh0.15_puh1_bsh0.42n_o1.26-0.65 | NO 6.12 (0.52) / 271 | NO 33.07 (4.75) / 158 | NO 41.22 (32.77) / 101 | ok 0.15 (0.04) / 318 | 0.504 |
| mn3.4_il0.85-1.7_ds0.15_puh1_bss0.42n_o1.26-0.65 | NO 5.17 (0.68) / 335 | NO 23.27 (22.82) / 216 | NO 41.69 (22.47) / 116 | ok 0.12 (0.04) / 315 | 0.57 |
| mn5.1_il0.85-1.7_ds0.15_puh1_bsh0.84n_o1.26-0.65 | NO 7.09 (0.54) / 260 | NO 41.00 (38.85) / 155 | NO 42.12 (27.09) / 17 | ok 0.12 (0.04) / 277 | 0.496 |
| mn5.1_il0.85-1.7_ds0.5_puh1_bsh0.42L0.5n_o1.26-0.65 | NO 7.77 (0.50) / 248 | NO 7.65 (7.65) / 87 | NO 42.14 (27.87) / 11 | ok 0.25 (0.08) / 304 | 0.476 |
| mn3.4_il0.85-6.8_ds0.15_puh1_bsh0.42n_o1.26-0.65 | NO 8.24 (0.49) / 238 | NO 30.92 (13.35) / 163 | NO 42.39 (34.29) / 11 | ok 0.12 (0.03) / 234 | 0.475 |
| mn5.1_il0.85-1.7_ds0.5_puh2_bss0.42L0.5n_o1.26-0.65 | NO 9.59 (0.48) / 369 | NO 7.82 (7.82) / 84 | NO 42.82 (33.97) / 108 | ok 0.48 (0.08) / 489 | 0.509 |
| mn1.7_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65 | NO 6.59 (0.72) / 384 | NO 42.85 (13.17) / 189 | NO 31.12 (19.54) / 68 | ok 0.13 (0.03) / 263 | 0.516 |
| mn3.4_il0.85-6.8_ds0.15_puh1_bss0.42n_o1.26-0.65 | NO 5.22 (0.74) / 354 | NO 36.20 (10.42) / 239 | NO 43.19 (27.34) / 120 | ok 0.10 (0.02) / 325 | 0.57 |
| mn5.1_il0.85-1.7_ds0.15_puh1_bsh0.42n_o1.26-0.65 | NO 7.17 (0.43) / 247 | NO 43.57 (41.30) / 140 | NO 42.69 (29.07) / 16 | ok 0.11 (0.05) / 259 | 0.489 |
| mn5.1_il0.85-1.7_ds0.15_puh2_bss0.42n_o1.26-0.65 | NO 5.72 (0.48) / 366 | NO 32.95 (28.60) / 270 | NO 43.92 (26.69) / 162 | ok 0.15 (0.04) / 414 | 0.62 |
| mn5.1_il0.85-1.7_ds0.5_puh2_bsh0.42L0.5n_o1.26-0.65 | NO 9.97 (0.51) / 266 | NO 7.82 (7.82) / 84 | NO 44.12 (28.49) / 11 | ok 0.34 (0.08) / 341 | 0.478 |
| mn5.1_il0.85-1.7_dh0.15_puh2_bsh0.42n_o1.26-0.65 | NO 6.77 (0.38) / 344 | NO 5.05 (5.05) / 157 | NO 44.19 (34.87) / 136 | ok 0.24 (0.06) / 421 | 0.533 |
| mn5.1_il0.85-1.7_ds0.5_puh1_bss0.42L0.5n_o1.26-0.65 | NO 7.74 (0.46) / 338 | NO 7.65 (7.65) / 86 | NO 44.22 (32.74) / 108 | ok 0.34 (0.07) / 416 | 0.508 |
| mn6.8_il1.7-3.4_dh0.15_puh1_bsh0.42n_o1.26-0.65 | NO 5.02 (0.29) / 353 | NO 5.27 (5.27) / 156 | NO 44.72 (30.87) / 172 | ok 0.18 (0.05) / 413 | 0.561 |
| mn6.8_il0.85-6.8_ds0.15_puh1_bsh0.42n_o1.26-0.65 | NO 6.62 (0.34) / 285 | NO 38.65 (18.12) / 173 | NO 44.72 (41.54) / 21 | ok 0.09 (0.03) / 297 | 0.503 |
| mn3.4_il0.85-6.8_ds0.15_puh2_bss0.42n_o1.26-0.65 | NO 6.59 (0.78) / 379 | NO 44.90 (10.75) / 243 | NO 36.92 (28.52) / 120 | ok 0.14 (0.03) / 364 | 0.57 |
| mn3.4_il0.85-1.7_ds0.15_puh1_bsh0.42n_o1.26-0.65 | NO 8.22 (0.46) / 231 | NO 33.30 (32.65) / 133 | NO 45.07 (35.29) / 11 | ok 0.12 (0.04) / 229 | 0.475 |
| mn5.1_il0.85-1.7_ds0.5_puh1_bss0.42L1n_o1.26-0.65 | NO 8.22 (0.55) / 294 | NO 9.00 (9.00) / 68 | NO 45.07 (29.07) / 12 | ok 0.30 (0.09) / 348 | 0.481 |
| mn3.4_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65 | NO 5.09 (0.61) / 313 | NO 45.30 (16.27) / 217 | NO 39.17 (19.54) / 117 | ok 0.11 (0.03) / 316 | 0.57 |
| mn3.4_il1.7-3.4_ds0.15_puh1_bsh0.42n_o1.26-0.65 | NO 8.19 (0.44) / 224 | NO 41.40 (21.75) / 133 | NO 45.39 (35.39) / 11 | ok 0.12 (0.03) / 228 | 0.475 |
| mn5.1_il0.85-1.7_ds0.15_puh2_bsh0.42n_o1.26-0.65 | NO 9.52 (0.44) / 259 | NO 44.22 (42.12) / 176 | NO 45.39 (31.32) / 16 | ok 0.14 (0.05) / 285 | 0.493 |
| mn6.8_il0.85-1.7_dh0.15_puh1_bsh0.42n_o1.26-0.65 | NO 5.19 (0.34) / 368 | NO 8.87 (5.27) / 156 | NO 45.64 (37.84) / 173 | ok 0.19 (0.06) / 412 | 0.561 |
| mn1.7_il0.85-1.7_dh0.15_puh1_bsh0.42n_o1.26-0.65 | NO 7.79 (0.97) / 248 | NO 46.12 (18.42) / 148 | NO 34.52 (25.59) / 54 | ok 0.17 (0.04) / 256 | 0.475 |
| mn1.7_il1.7-3.4_dh0.15_puh1_bsh0.42n_o1.26-0.65 | NO 7.77 (0.95) / 246 | NO 46.19 (14.95) / 148 | NO 34.67 (23.27) / 56 | ok 0.17 (0.04) / 258 | 0.475 |
| mn5.1_il0.85-1.7_ds0.5_puh2_bss0.42L1n_o1.26-0.65 | NO 10.37 (0.56) / 313 | NO 9.17 (9.17) / 66 | NO 46.24 (29.62) / 12 | ok 0.40 (0.09) / 393 | 0.483 |
| mn5.1_il0.85-6.8_ds0.15_puh1_bsh0.42n_o1.26-0.65 | NO 7.22 (0.45) / 257 | NO 34.62 (15.80) / 162 | NO 46.44 (35.62) / 16 | ok 0.10 (0.03) / 266 | 0.489 |
| mn3.4_il1.7-3.4_dh0.15_puh1_bsh0.42n_o1.26-0.65 | NO 5.99 (0.50) / 259 | NO 47.12 (8.00) / 157 | NO 42.77 (24.12) / 98 | ok 0.16 (0.04) / 312 | 0.505 |
| mn3.4_il0.85-1.7_dh0.15_puh1_bsh0.42n_o1.26-0.65 | NO 6.07 (0.52) / 265 | NO 47.14 (10.02) / 157 | NO 45.67 (28.92) / 98 | ok 0.17 (0.05) / 310 | 0.504 |
| mn5.1_il1.7-3.4_ds0.15_puh1_bsh0.42n_o1.26-0.65 | NO 7.07 (0.37) / 230 | NO 47.72 (26.32) / 140 | NO 38.79 (23.98) / 16 | ok 0.10 (0.04) / 254 | 0.49 |
| mn1.7_il0.85-1.7_ds0.15_puh1_bss0.42n_o1.26-0.65 | NO 6.62 (0.74) / 395 | NO 48.02 (17.22) / 189 | NO 31.62 (21.47) / 67 | ok 0.14 (0.03) / 262 | 0.516 |
| mn6.8_il0.85-6.8_dh0.15_puh1_bsh0.42n_o1.26-0.65 | NO 5.27 (0.29) / 381 | NO 5.27 (5.27) / 156 | NO 48.37 (44.54) / 176 | ok 0.17 (0.04) / 428 | 0.561 |
| mn1.7_il0.85-6.8_dh0.15_puh1_bsh0.42n_o1.26-0.65 | NO 7.82 (1.02) / 254 | NO 48.84 (10.67) / 149 | NO 37.57 (29.49) / 56 | ok 0.17 (0.03) / 259 | 0.475 |
| mn5.1_il0.85-1.7_dh0.15_puh1_bsh0.42L0.5n_o1.26-0.65 | NO 6.34 (0.70) / 240 | NO 44.84 (39.37) / 146 | NO never (never) / 13 | ok 0.14 (0.06) / 259 | 0.478 |
| mn5.1_il0.85-1.7_dh0.15_puh1_bss0.42L0.5n_o1.26-0.65 | NO 6.42 (0.39) / 246 | NO 5.62 (5.62) / 147 | NO never (never) / 13 | ok 0.17 (0.06) / 317 | 0.482 |
| mn5.1_il0.85-1.7_dh0.15_puh1_bss0.42L1n_o1.26-0.65 | NO 6.52 (0.62) / 250 | NO 6.67 (6.67) / 129 | NO never (never) / 13 | ok 0.16 (0.07) / 280 | 0.479 |
| mn6.8_il0.85-1.7_ds0.15_puh1_bsh0.42n_o1.26-0.65 | NO 6.57 (0.40) / 271 | NO never (never) / 152 | NO 45.04 (34.19) / 21 | ok 0.12 (0.05) / 290 | 0.503 |
| mn6.8_il0.85-6.8_dh0.15_puh1_bss0.42n_o1.26-0.65 | NO 6.70 (0.28) / 780 | NO 5.25 (5.25) / 156 | NO never (never) / 176 | ok 0.24 (0.04) / 1213 | 5.74 |
| mn6.8_il1.7-3.4_dh0.15_puh1_bss0.42n_o1.26-0.65 | NO 6.75 (0.28) / 755 | NO 5.25 (5.25) / 156 | NO never (never) / 172 | ok 0.25 (0.05) / 1197 | 5.74 |
| mn6.8_il0.85-1.7_dh0.15_puh1_bss0.42n_o1.26-0.65 | NO 6.85 (0.30) / 758 | NO 8.75 (5.25) / 156 | NO never (never) / 172 | ok 0.26 (0.05) / 1192 | 5.74 |
| mn3.4_il0.85-6.8_ds0.15_puh1_bhs0.42n_o1.26-0.65 | NO 7.07 (0.23) / 909 | NO 31.00 (15.90) / 3 | NO never (never) / 1000 | ok 0.11 (0.03) / 320 | 0.551 |
| mn5.1_il0.85-1.7_ds0.15_puh1_bss0.42L0.5n_o1.26-0.65 | NO 7.69 (1.47) / 428 | NO 45.40 (43.87) / 145 | NO never (never) / 15 | ok 0.11 (0.05) / 254 | 0.489 |
| mn5.1_il0.85-1.7_dh0.15_puh2_bsh0.42L0.5n_o1.26-0.65 | NO 8.27 (0.64) / 237 | NO 5.77 (5.77) / 144 | NO never (never) / 13 | ok 0.19 (0.07) / 287 | 0.48 |
| mn5.1_il0.85-1.7_dh0.15_puh2_bss0.42L0.5n_o1.26-0.65 | NO 8.34 (0.40) / 263 | NO 5.72 (5.72) / 144 | NO never (never) / 13 | ok 0.23 (0.06) / 362 | 0.484 |
| mn5.1_il0.85-1.7_dh0.15_puh2_bss0.42L1n_o1.26-0.65 | NO 8.44 (0.59) / 257 | NO 6.70 (6.70) / 126 | NO never (never) / 13 | ok 0.22 (0.07) / 313 | 0.481 |
| mn5.1_il0.85-1.7_dh0.15_puh2_bss0.42n_o1.26-0.65 | NO 8.62 (0.36) / 674 | NO 5.02 (5.02) / 157 | NO never (never) / 136 | ok 0.36 (0.05) / 1180 | 5.09 |
| mn5.1_il0.85-1.7_ds0.15_puh2_bss0.42L0.5n_o1.26-0.65 | NO 9.98 (1.42) / 410 | NO 45.95 (44.70) / 180 | NO never (never) / 15 | ok 0.15 (0.06) / 276 | 0.493 |
| mn5.1_il0.85-1.7_ds0.15_puh1_bss0.42L1n_o1.26-0.65 | NO 10.24 (5.88) / 1199 | NO never (never) / 144 | NO never (never) / 15 | ok 0.11 (0.06) / 249 | 0.49 |
| mn1.7_il0.85-6.8_ds0.15_puh1_bsh0.42n_o1.26-0.65 | NO 10.34 (0.70) / 255 | NO 29.07 (10.80) / 173 | NO never (never) / 6 | ok 0.19 (0.02) / 203 | 0.461 |
| mn1.7_il0.85-1.7_ds0.15_puh1_bsh0.42n_o1.26-0.65 | NO 10.36 (0.74) / 255 | NO 42.65 (23.10) / 129 | NO never (never) / 6 | ok 0.19 (0.03) / 202 | 0.461 |
| mn1.7_il1.7-3.4_ds0.15_puh1_bsh0.42n_o1.26-0.65 | NO 10.37 (0.72) / 255 | NO 35.15 (16.82) / 129 | NO never (never) / 6 | ok 0.19 (0.03) / 203 | 0.461 |
| mn5.1_il0.85-1.7_ds0.15_puh2_bss0.42L1n_o1.26-0.65 | NO 12.26 (5.34) / 1006 | NO never (never) / 164 | NO never (never) / 15 | ok 0.15 (0.06) / 266 | 0.494 |
| mn5.1_is0.42-0.42_ds0.15_puh1_bsh0.42n_o1.26-0.65 | NO 15.09 (0.83) / 1283 | NO never (never) / 153 | NO never (never) / 16 | ok 0.20 (0.11) / 316 | 0.489 |
| mn5.1_il0.85-1.7_ds0.15_puh1_bsh0.42L0.5n_o1.26-0.65 | NO 17.00 (15.14) / 701 | NO never (never) / 3 | NO never (never) / 15 | ok 0.11 (0.06) / 241 | 0.491 |
| mn5.1_il0.85-1.7_ds0.15_puh2_bsh0.42L0.5n_o1.26-0.65 | NO 17.51 (12.78) / 690 | NO never (never) / 140 | NO never (never) / 15 | ok 0.14 (0.06) / 254 | 0.496 |
| mn3.4_il0.85-6.8_ds0.5_puh1_bss0.42n_o1.26-0.65 | NO 20.25 (0.56) / 471 | NO 6.10 (6.10) / 111 | NO never (never) / 81 | ok 0.55 (0.05) / 1218 | 9.23 |
| mn3.4_il0.85-6.8_ds0.15_puh1_bss0.42nn_o1.26-0.65 | NO never (never) / 485 | NO never (never) / 487 | NO never (never) / 11 | ok 0.43 (0.39) / 1500 | 193 |

Variants of the best three, reported apart and never chosen (issue 6): pfet_01v8_lvt limiter and boost diodes (_dl/_bl), and an ideal VDDL inverter (_idealin: AN = VDDL - A, which tells the core's limits from the inverter's):

| candidate | tt/27C: ok, settle (X alone) us / fJ | sf/-25C: ok, settle (X alone) us / fJ | fs/-25C: ok, settle (X alone) us / fJ | sf/125C: ok, settle (X alone) us / fJ | tt standby nW |
|---|---|---|---|---|---|
| mn5.1_il1.7-3.4_dl0.35_puh1_bls0.42n_o1.26-0.65 | ok 3.82 (1.54) / 676 | NO 42.20 (31.03) / 1 | NO never (never) / 24 | ok 0.06 (0.02) / 222 | 0.513 |
| mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65_idealin | ok 4.42 (0.36) / 290 | NO 24.10 (1.55) / 427 | NO 27.02 (10.82) / 203 | ok 0.09 (0.02) / 368 | 0.62 |
| mn6.8_il1.7-3.4_dl0.35_puh1_bls0.42n_o1.26-0.65 | ok 3.20 (1.18) / 626 | NO 45.89 (36.36) / 1 | NO never (never) / 31 | ok 0.06 (0.03) / 252 | 0.53 |
| mn6.8_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65_idealin | ok 4.14 (0.26) / 311 | NO 23.95 (1.66) / 470 | NO 24.62 (10.67) / 260 | ok 0.09 (0.02) / 418 | 0.668 |
| mn5.1_il0.85-1.7_dl0.35_puh1_bls0.42n_o1.26-0.65 | ok 3.84 (1.61) / 685 | NO never (never) / 1 | NO never (never) / 24 | ok 0.07 (0.04) / 233 | 0.513 |
| mn5.1_il0.85-1.7_ds0.15_puh1_bss0.42n_o1.26-0.65_idealin | ok 4.42 (0.36) / 290 | NO 24.10 (1.55) / 427 | NO 27.02 (10.82) / 203 | ok 0.09 (0.02) / 368 | 0.62 |

Output buffer per drive (load n x):

| drive | candidate | tt/27C: ok, settle (X alone) us / fJ | sf/-25C: ok, settle (X alone) us / fJ | fs/-25C: ok, settle (X alone) us / fJ | sf/125C: ok, settle (X alone) us / fJ | tt standby nW |
|---|---|---|---|---|---|---|
| X1 | mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o0.84-0.42 | ok 4.39 (0.58) / 244 | NO 18.55 (18.55) / 209 | NO 35.99 (19.89) / 83 | ok 0.10 (0.03) / 318 | 0.252 |
| X1 | mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65 | ok 4.54 (0.42) / 314 | NO 19.05 (19.05) / 240 | NO 37.42 (21.34) / 162 | ok 0.11 (0.03) / 366 | 0.621 |
| X2 | mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.68-0.84 | ok 4.72 (0.52) / 424 | NO 19.67 (19.67) / 327 | NO 38.72 (21.87) / 191 | ok 0.12 (0.04) / 461 | 0.602 |
| X2 | mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o2.52-1.3 | NO 5.02 (0.43) / 549 | NO 20.17 (20.17) / 380 | NO 40.89 (22.54) / 302 | ok 0.13 (0.04) / 549 | 1.05 |
| X4 | mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o2.52-1.3 | NO 5.02 (0.60) / 704 | NO 20.50 (20.50) / 547 | NO 40.89 (22.59) / 302 | ok 0.13 (0.04) / 718 | 1.05 |
| X4 | mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o3.36-1.68 | NO 5.34 (0.54) / 782 | NO 21.15 (21.15) / 552 | NO 42.64 (23.42) / 361 | ok 0.14 (0.04) / 744 | 1.01 |

Result: none of the 78 candidates converted and settled at every required corner (tt, sf_m25, fs_m25, sf_125); the best (mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65) fails at 2 of them, worst settling 37.42 us.

Input stage of the best candidate (mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65), per corner: the VDDL inverter's currents (MPI charging AN, MNI discharging it, at |Vgs| = VDDL, |Vds| = VDDL/2), the charge AN takes (C(AN)), the time the inverter needs to move AN by VDDL/2, MN1 at Vgs = VDDL, Vds = 0.9 V, and AN 5 us after the held rise / fall (A high: AN should be 0; A low: VDDL).

| corner | I(MPI) A | I(MNI) A | C(AN) fF | AN rise needs us | AN fall needs us | I(MN1) A | AN 5 us after rise / fall V | NH, NHH, NL, NLL 5 us after rise V |
|---|---|---|---|---|---|---|---|---|
| fs/-25C | 2.74e-08 | 1.49e-10 | 3.31 | 0.0242 | 4.43 | 1.44e-09 | 0.322 / 0.400 | 1.04, 1.45, 1.23, 1.54 |
| sf/125C | 1.76e-07 | 6.33e-07 | 7.63 | 0.00866 | 0.00241 | 3.83e-06 | 0.000 / 0.400 | 0.00, 0.53, 1.52, 1.80 |
| sf/-25C | 9.13e-11 | 1.79e-08 | 4.04 | 8.85 | 0.045 | 1.64e-07 | 0.001 / 0.061 | 0.00, 0.80, 1.18, 1.79 |
| tt/27C | 3.36e-08 | 1.45e-08 | 3.99 | 0.0237 | 0.055 | 1.14e-07 | 0.000 / 0.400 | 0.00, 0.40, 1.67, 1.80 |

## The physics the levers follow

- A rising: MN1 (nfet_01v8_lvt, Vgs = VDDL) sinks current from NH; the left pull-up is MP3 (gate NLL, held a diode drop of MP2 above NL) and the left boost MP6 + diode MP5 (MP6 gated by NL). NH can only fall by MP1's diode drop while MP3 holds NHH; that drop is what turns the right boost MP8 on (MP1 and MP8 form a mirror: an hvt MP8 against a plain MP1 passes a small fraction of MN1's current, a plain one about as much). The right side then rises, NLL cuts MP3 and NL cuts MP6; NL rises through MP2 as a diode, so its last part is a logarithmic tail and the left boost's current with it.
- Settling includes the supply current falling within 2x of its final (picoampere) value: a node charged through a diode approaches its end with a current of about C x n kT/q / t, so the tail lasts C x n kT/q / I_final, longest at the cold corners.
- The VDDL inverter (MPI/MNI at 0.4 V) drives AN, MN2's gate: at sf/-25 its pfet, at fs/-25 its nfet, sit deep in subthreshold; AN's charge comes mostly from MN2's gate, so a wide input pair slows AN while a narrow one cannot discharge NH in time at fs/-25.
- Levers searched: input pair W (whole 0.85 um fingers), the inverter's nfet flavour and both its widths, the limiter diodes' flavour and L, the boost switches' flavour and L, the keepers' L, the boost diodes' flavour, the boost switches' gate node (NL/NH as the text says 'As NH discharges ... the pull-up boost of right branch turns ON', or NLL/NHH, which Fig. 1 would also allow).

## What the search shows

- Candidates meeting each required corner (of 78): tt/27C 7, sf/-25C 13, fs/-25C 0, sf/125C 78.
- By limiter diodes MP1/MP2: pfet_01v8: tt/27C 7/45, sf/-25C 0/45, fs/-25C 0/45, sf/125C 45/45; pfet_01v8_hvt: tt/27C 0/33, sf/-25C 13/33, fs/-25C 0/33, sf/125C 33/33.
- By boost switches MP6/MP8: pfet_01v8: tt/27C 7/43, sf/-25C 9/43, fs/-25C 0/43, sf/125C 43/43; pfet_01v8_hvt: tt/27C 0/35, sf/-25C 4/35, fs/-25C 0/35, sf/125C 35/35.
- By input inverter nfet MNI: nfet_01v8: tt/27C 0/1, sf/-25C 0/1, fs/-25C 0/1, sf/125C 1/1; nfet_01v8_lvt: tt/27C 7/77, sf/-25C 13/77, fs/-25C 0/77, sf/125C 77/77.
- tt/27C: shortest settling over all candidates 4.32 us.
- sf/-25C: shortest settling over all candidates 3.77 us.
- fs/-25C: shortest settling over all candidates 31.12 us.
- sf/125C: shortest settling over all candidates 0.08 us.
- With an ideal VDDL inverter (mn5.1_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65_idealin): tt/27C ok 4.42 us, sf/-25C NO 24.10 us, fs/-25C NO 27.02 us, sf/125C ok 0.09 us: what the core alone reaches.
- With an ideal VDDL inverter (mn6.8_il1.7-3.4_ds0.15_puh1_bss0.42n_o1.26-0.65_idealin): tt/27C ok 4.14 us, sf/-25C NO 23.95 us, fs/-25C NO 24.62 us, sf/125C ok 0.09 us: what the core alone reaches.
- With an ideal VDDL inverter (mn5.1_il0.85-1.7_ds0.15_puh1_bss0.42n_o1.26-0.65_idealin): tt/27C ok 4.42 us, sf/-25C NO 24.10 us, fs/-25C NO 27.02 us, sf/125C ok 0.09 us: what the core alone reaches.
- fs/-25C, the best candidate's VDDL inverter: MPI 2.74e-08 A, MNI 1.49e-10 A into C(AN) 3.31 fF: AN needs 0.0242 us to rise and 4.43 us to fall by VDDL/2 (the bound is 5 us for the whole cell); MN1 sinks 1.44e-09 A.
- sf/125C, the best candidate's VDDL inverter: MPI 1.76e-07 A, MNI 6.33e-07 A into C(AN) 7.63 fF: AN needs 0.00866 us to rise and 0.00241 us to fall by VDDL/2 (the bound is 5 us for the whole cell); MN1 sinks 3.83e-06 A.
- sf/-25C, the best candidate's VDDL inverter: MPI 9.13e-11 A, MNI 1.79e-08 A into C(AN) 4.04 fF: AN needs 8.85 us to rise and 0.045 us to fall by VDDL/2 (the bound is 5 us for the whole cell); MN1 sinks 1.64e-07 A.
- tt/27C, the best candidate's VDDL inverter: MPI 3.36e-08 A, MNI 1.45e-08 A into C(AN) 3.99 fF: AN needs 0.0237 us to rise and 0.055 us to fall by VDDL/2 (the bound is 5 us for the whole cell); MN1 sinks 1.14e-07 A.

## Chosen (cells/udvolt_lsdcvs_*.cdl)

- X1: bdiode_model=pfet_01v8, boost_w=0.42, diode_l=0.15, diode_model=pfet_01v8, ideal_input=False, mn3_w=0.42, mn_w=5.1, mni_model=nfet_01v8_lvt, mni_w=1.7, mp9_w=0.84, mpi_w=3.4, pu_l=1.0, pu_model=pfet_01v8_hvt, pu_w=0.42, sw_gate=n, sw_l=0.15, sw_model=pfet_01v8
- X2: bdiode_model=pfet_01v8, boost_w=0.42, diode_l=0.15, diode_model=pfet_01v8, ideal_input=False, mn3_w=0.84, mn_w=5.1, mni_model=nfet_01v8_lvt, mni_w=1.7, mp9_w=1.68, mpi_w=3.4, pu_l=1.0, pu_model=pfet_01v8_hvt, pu_w=0.42, sw_gate=n, sw_l=0.15, sw_model=pfet_01v8
- X4: bdiode_model=pfet_01v8, boost_w=0.42, diode_l=0.15, diode_model=pfet_01v8, ideal_input=False, mn3_w=1.3, mn_w=5.1, mni_model=nfet_01v8_lvt, mni_w=1.7, mp9_w=2.52, mpi_w=3.4, pu_l=1.0, pu_model=pfet_01v8_hvt, pu_w=0.42, sw_gate=n, sw_l=0.15, sw_model=pfet_01v8
