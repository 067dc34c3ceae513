# VDDL sweep of the shifter topologies (issue 9)

Written by `make sweep` from commit 3286eae, command `make sweep`. 108 points, 141 s on 2 jobs (12 read from the bench cache).

Bench: characterise/shifter.py `shifter_bench` (the acceptance's), Magic-extracted netlists with parasitic C, VDDH 1.8 V, load 51.84 fF (20 x C_in of udvolt_inv_1), A a 100 kHz square wave 0..VDDL with 1 ns edges, then a 50 us held step each way; max step 20 ps at the edges. Corners (tt/27C, fs/-25C, sf/125C, sf/-25C) from udvolt.corners.SWEEP.

- **conv**: X ends both held states on its correct rail (within 5 % of VDDH); **100k**: X within 5 % of its rail at the end of every 5 us half period, i.e. converts within the half period (the acceptance's test); **settles**: X and the VDDH current settled within the half period after the held edges.
- **rise / fall**: 50 % VDDL to 50 % VDDH at the 100 kHz edges (- : X did not cross within the half period); **E**: energy per transition at 100 kHz, both supplies, static current of the half period included; **leak**: standby power of the worse held state, both supplies.
- **winner**: among the topologies that convert at 100 kHz, the lowest energy x delay; if none does, among those that convert at all, the lowest energy; '-' if none converts.

## tt/27C (tt)

| VDDL V | udvolt_lsdcvs_1 | udvolt_lscc_1 | udvolt_lsdiode_1 | winner |
|---|---|---|---|---|
| 0.20 | n/n/n, - / -, 17 fJ, 27.8 nW | n/n/n, - / -, 11 fJ, 4.41 nW | n/n/n, - / -, 14 fJ, 2.95 nW | - |
| 0.25 | y/n/n, - / -, 130 fJ, 0.483 nW | n/n/n, - / -, 38 fJ, 15.2 nW | n/n/n, - / -, 32 fJ, 9.37 nW | udvolt_lsdcvs_1 |
| 0.30 | y/n/n, - / -, 348 fJ, 0.374 nW | n/n/n, - / -, 131 fJ, 52.2 nW | n/n/n, - / -, 78 fJ, 29.5 nW | udvolt_lsdcvs_1 |
| 0.35 | y/y/n, 3.37 us / 388.4 ns, 898 fJ, 0.36 nW | n/n/n, - / -, 443 fJ, 177 nW | n/n/n, - / -, 228 fJ, 91.8 nW | udvolt_lsdcvs_1 |
| 0.40 | y/y/n, 198.9 ns / 292.2 ns, 637 fJ, 0.356 nW | n/n/n, - / -, 1449 fJ, 579 nW | n/n/n, - / -, 690 fJ, 280 nW | udvolt_lsdcvs_1 |
| 0.45 | y/y/n, 63.5 ns / 182.2 ns, 715 fJ, 0.354 nW | n/n/n, - / -, 4483 fJ, 1.79e+03 nW | n/n/n, - / -, 2029 fJ, 821 nW | udvolt_lsdcvs_1 |
| 0.50 | y/y/n, 25.3 ns / 128.8 ns, 914 fJ, 0.353 nW | n/n/n, - / -, 12570 fJ, 5e+03 nW | n/n/n, - / -, 5544 fJ, 2.23e+03 nW | udvolt_lsdcvs_1 |
| 0.55 | y/y/n, 11.0 ns / 101.0 ns, 1040 fJ, 0.353 nW | n/n/n, - / -, 29822 fJ, 1.17e+04 nW | n/n/n, - / -, 13375 fJ, 5.38e+03 nW | udvolt_lsdcvs_1 |
| 0.60 | y/y/n, 5.6 ns / 85.4 ns, 1057 fJ, 0.353 nW | y/y/y, 411.5 ns / 1.66 us, 23573 fJ, 0.083 nW | y/y/n, 2.1 ns / 3.0 ns, 26353 fJ, 1.05e+04 nW | udvolt_lsdcvs_1 |

![delay-energy tt](sweep_tt.png)

## fs/-25C (fs_m25)

| VDDL V | udvolt_lsdcvs_1 | udvolt_lscc_1 | udvolt_lsdiode_1 | winner |
|---|---|---|---|---|
| 0.20 | n/n/n, - / -, 1 fJ, 0.144 nW | n/n/n, - / -, 7251 fJ, 2.72e+03 nW | n/n/n, - / -, 0 fJ, 0.12 nW | - |
| 0.25 | n/n/n, - / -, 1 fJ, 0.283 nW | n/n/n, - / -, 4 fJ, 0.442 nW | n/n/n, - / -, 0 fJ, 0.877 nW | - |
| 0.30 | n/n/n, - / -, 1 fJ, 0.821 nW | n/n/n, - / -, 1 fJ, 0.508 nW | n/n/n, - / -, 4 fJ, 3.13 nW | - |
| 0.35 | n/n/n, - / -, 8 fJ, 7.99 nW | n/n/n, - / -, 6 fJ, 2.16 nW | n/n/n, - / -, 31 fJ, 11.4 nW | - |
| 0.40 | y/n/n, - / -, 67 fJ, 5.38 nW | n/n/n, - / -, 24 fJ, 9.6 nW | n/n/n, - / -, 111 fJ, 42.4 nW | udvolt_lsdcvs_1 |
| 0.45 | y/n/n, - / -, 266 fJ, 0.271 nW | n/n/n, - / -, 108 fJ, 42.8 nW | n/n/n, - / -, 403 fJ, 158 nW | udvolt_lsdcvs_1 |
| 0.50 | y/y/n, 2.53 us / 198.1 ns, 893 fJ, 0.227 nW | n/n/n, - / -, 468 fJ, 187 nW | n/n/n, - / -, 1476 fJ, 586 nW | udvolt_lsdcvs_1 |
| 0.55 | y/y/n, 124.9 ns / 228.0 ns, 776 fJ, 0.216 nW | n/n/n, - / -, 1935 fJ, 773 nW | n/n/n, - / -, 5345 fJ, 2.13e+03 nW | udvolt_lsdcvs_1 |
| 0.60 | y/y/n, 44.4 ns / 172.6 ns, 1199 fJ, 0.211 nW | n/n/n, - / -, 7233 fJ, 2.89e+03 nW | n/n/n, - / -, 19157 fJ, 7.59e+03 nW | udvolt_lsdcvs_1 |

![delay-energy fs_m25](sweep_fs_m25.png)

## sf/125C (sf_125)

| VDDL V | udvolt_lsdcvs_1 | udvolt_lscc_1 | udvolt_lsdiode_1 | winner |
|---|---|---|---|---|
| 0.20 | n/n/n, - / -, 3703 fJ, 1.31e+03 nW | n/n/n, - / -, 1216 fJ, 474 nW | n/n/n, - / -, 736 fJ, 286 nW | - |
| 0.25 | y/y/y, 404.4 ns / 103.9 ns, 1144 fJ, 27.4 nW | n/n/n, - / -, 2851 fJ, 1.13e+03 nW | n/n/n, - / -, 1640 fJ, 651 nW | udvolt_lsdcvs_1 |
| 0.30 | y/y/y, 37.3 ns / 68.7 ns, 636 fJ, 27.4 nW | n/n/n, - / -, 6469 fJ, 2.57e+03 nW | n/n/n, - / -, 3567 fJ, 1.43e+03 nW | udvolt_lsdcvs_1 |
| 0.35 | y/y/y, 16.8 ns / 48.9 ns, 604 fJ, 27.5 nW | n/n/n, - / -, 13829 fJ, 5.52e+03 nW | n/n/n, - / -, 7402 fJ, 2.96e+03 nW | udvolt_lsdcvs_1 |
| 0.40 | y/y/y, 9.0 ns / 37.0 ns, 597 fJ, 27.5 nW | n/n/n, - / -, 26846 fJ, 1.07e+04 nW | n/n/n, 4.9 ns / 1.7 ns, 55633 fJ, 2.18e+04 nW | udvolt_lsdcvs_1 |
| 0.45 | y/y/y, 5.4 ns / 29.3 ns, 597 fJ, 27.5 nW | y/y/y, 46.3 ns / 107.3 ns, 1677 fJ, 13.1 nW | y/n/n, 2.2 ns / 2.8 ns, 14573 fJ, 63.2 nW | udvolt_lsdcvs_1 |
| 0.50 | y/y/y, 3.8 ns / 24.7 ns, 599 fJ, 27.6 nW | y/y/y, 1.9 ns / 13.5 ns, 272 fJ, 13.3 nW | y/y/y, 1.4 ns / 429.3 ns, 2993 fJ, 63.2 nW | udvolt_lscc_1 |
| 0.55 | y/y/y, 3.1 ns / 22.0 ns, 600 fJ, 27.6 nW | y/y/y, 1.2 ns / 7.6 ns, 231 fJ, 13.5 nW | y/y/y, 1.1 ns / 309.8 ns, 2239 fJ, 63.3 nW | udvolt_lscc_1 |
| 0.60 | y/y/y, 2.9 ns / 20.5 ns, 601 fJ, 27.7 nW | y/y/y, 1.0 ns / 5.2 ns, 218 fJ, 13.7 nW | y/y/y, 0.9 ns / 275.4 ns, 2019 fJ, 63.3 nW | udvolt_lscc_1 |

![delay-energy sf_125](sweep_sf_125.png)

## sf/-25C (sf_m25)

| VDDL V | udvolt_lsdcvs_1 | udvolt_lscc_1 | udvolt_lsdiode_1 | winner |
|---|---|---|---|---|
| 0.20 | n/n/n, - / -, 3 fJ, 3.48 nW | n/n/n, 3.00 us / -, 36025 fJ, 0.102 nW | n/n/n, - / -, 3 fJ, 0.0306 nW | - |
| 0.25 | n/n/n, - / -, 29 fJ, 11.3 nW | n/n/n, - / -, 21 fJ, 0.00766 nW | n/n/n, - / -, 2 fJ, 0.00845 nW | - |
| 0.30 | y/y/n, 1.56 us / 1.70 us, 345 fJ, 6.71 nW | n/n/n, - / -, 140 fJ, 56 nW | n/n/n, - / -, 0 fJ, 0.0162 nW | udvolt_lsdcvs_1 |
| 0.35 | y/y/n, 506.3 ns / 1.89 us, 292 fJ, 20.3 nW | n/n/n, - / -, 605 fJ, 242 nW | n/n/n, - / -, 0 fJ, 3.37 nW | udvolt_lsdcvs_1 |
| 0.40 | y/n/n, 177.5 ns / 1.93 us, 362 fJ, 58.3 nW | n/n/n, - / -, 2456 fJ, 982 nW | n/n/n, - / -, 0 fJ, 284 nW | udvolt_lsdcvs_1 |
| 0.45 | y/n/n, 77.3 ns / 1.91 us, 422 fJ, 0.332 nW | n/n/n, - / -, 8798 fJ, 3.51e+03 nW | n/n/n, - / -, 3 fJ, 985 nW | udvolt_lsdcvs_1 |
| 0.50 | y/n/n, 55.3 ns / 1.91 us, 508 fJ, 0.173 nW | n/n/n, - / -, 25233 fJ, 1e+04 nW | n/n/n, - / -, 700 fJ, 2.78e+03 nW | udvolt_lsdcvs_1 |
| 0.55 | y/y/n, 50.1 ns / 2.24 us, 615 fJ, 0.15 nW | y/n/n, - / -, 46720 fJ, 0.0119 nW | y/y/n, 2.5 ns / 8.8 ns, 9085 fJ, 3.58e+03 nW | udvolt_lsdiode_1 |
| 0.60 | y/y/n, 48.8 ns / 2.06 us, 660 fJ, 0.142 nW | y/y/y, 1.9 ns / 1.21 us, 5290 fJ, 0.0119 nW | y/y/n, 1.4 ns / 9.1 ns, 9294 fJ, 3.64e+03 nW | udvolt_lsdiode_1 |

![delay-energy sf_m25](sweep_sf_m25.png)

## Wins

Points won (of 36): udvolt_lsdcvs_1 23, none 8, udvolt_lscc_1 3, udvolt_lsdiode_1 2.

Cell entries: conv / 100k / settles, rise / fall, E, leak. Every figure: reports/sweep.csv.
