# VDDL sweep of the shifter topologies (issue 9)

Written by `make sweep` from commit 0f4b280, command `make sweep`. 108 points, 54 s on 6 jobs (12 read from the bench cache).

Bench: characterise/shifter.py `shifter_bench` (the acceptance's), Magic-extracted netlists with parasitic C, VDDH 1.8 V, load 51.84 fF (20 x C_in of udvolt_inv_1), A a 100 kHz square wave 0..VDDL with 1 ns edges, then a 50 us held step each way; max step 20 ps at the edges. Corners (tt/27C, fs/-25C, sf/125C, sf/-25C) from udvolt.corners.SWEEP.

- **conv**: X ends both held states on its correct rail (within 5 % of VDDH); **100k**: X within 5 % of its rail at the end of every 5 us half period, i.e. converts within the half period (the acceptance's test); **settles**: X and the VDDH current settled within the half period after the held edges.
- **rise / fall**: 50 % VDDL to 50 % VDDH at the 100 kHz edges (- : X did not cross within the half period); **E**: energy per transition at 100 kHz, both supplies, static current of the half period included; **leak**: standby power of the worse held state, both supplies.
- **winner**: among the topologies that convert at 100 kHz, the lowest energy x delay; if none does, among those that convert at all, the lowest energy; '-' if none converts.

## tt/27C (tt)

| VDDL V | udvolt_lsdcvs_1 | udvolt_lscc_1 | udvolt_lsdiode_1 | winner |
|---|---|---|---|---|
| 0.20 | n/n/n, - / -, 20 fJ, 25.4 nW | n/n/n, - / -, 11 fJ, 4.44 nW | n/n/n, - / -, 14 fJ, 2.97 nW | - |
| 0.25 | y/n/n, - / -, 129 fJ, 0.288 nW | n/n/n, - / -, 39 fJ, 15.2 nW | n/n/n, - / -, 32 fJ, 9.39 nW | udvolt_lsdcvs_1 |
| 0.30 | y/n/n, - / -, 350 fJ, 0.262 nW | n/n/n, - / -, 131 fJ, 52.3 nW | n/n/n, - / -, 78 fJ, 29.5 nW | udvolt_lsdcvs_1 |
| 0.35 | y/y/n, 3.03 us / 521.6 ns, 744 fJ, 0.258 nW | n/n/n, - / -, 443 fJ, 177 nW | n/n/n, - / -, 228 fJ, 91.7 nW | udvolt_lsdcvs_1 |
| 0.40 | y/y/n, 333.1 ns / 307.3 ns, 460 fJ, 0.257 nW | n/n/n, - / -, 1449 fJ, 579 nW | n/n/n, - / -, 688 fJ, 280 nW | udvolt_lsdcvs_1 |
| 0.45 | y/y/n, 115.2 ns / 195.6 ns, 550 fJ, 0.257 nW | n/n/n, - / -, 4483 fJ, 1.79e+03 nW | n/n/n, - / -, 2014 fJ, 818 nW | udvolt_lsdcvs_1 |
| 0.50 | y/y/n, 44.9 ns / 139.9 ns, 716 fJ, 0.257 nW | n/n/n, - / -, 12570 fJ, 5e+03 nW | n/n/n, - / -, 5437 fJ, 2.22e+03 nW | udvolt_lsdcvs_1 |
| 0.55 | y/y/n, 18.9 ns / 110.4 ns, 845 fJ, 0.257 nW | n/n/n, - / -, 29817 fJ, 1.17e+04 nW | y/y/n, 4.7 ns / 2.7 ns, 24950 fJ, 9.78e+03 nW | udvolt_lsdcvs_1 |
| 0.60 | y/y/n, 10.8 ns / 93.4 ns, 882 fJ, 0.257 nW | y/y/y, 411.3 ns / 1.66 us, 23510 fJ, 0.113 nW | y/y/n, 2.1 ns / 3.3 ns, 25299 fJ, 9.8e+03 nW | udvolt_lsdcvs_1 |

![delay-energy tt](sweep_tt.png)

## fs/-25C (fs_m25)

| VDDL V | udvolt_lsdcvs_1 | udvolt_lscc_1 | udvolt_lsdiode_1 | winner |
|---|---|---|---|---|
| 0.20 | n/n/n, - / -, 1 fJ, 0.359 nW | n/n/n, - / -, 0 fJ, 0.0942 nW | n/n/n, - / -, 1 fJ, 0.43 nW | - |
| 0.25 | n/n/n, - / -, 2 fJ, 0.824 nW | n/n/n, - / -, 1 fJ, 0.174 nW | n/n/n, - / -, 2 fJ, 1.06 nW | - |
| 0.30 | n/n/n, - / -, 4 fJ, 2.74 nW | n/n/n, - / -, 2 fJ, 0.537 nW | n/n/n, - / -, 8 fJ, 3.27 nW | - |
| 0.35 | n/n/n, - / -, 8 fJ, 8.03 nW | n/n/n, - / -, 6 fJ, 2.19 nW | n/n/n, - / -, 32 fJ, 11.5 nW | - |
| 0.40 | y/n/n, - / -, 80 fJ, 9.38 nW | n/n/n, - / -, 24 fJ, 9.63 nW | n/n/n, - / -, 28 fJ, 5.57 nW | udvolt_lsdcvs_1 |
| 0.45 | y/n/n, - / -, 265 fJ, 0.198 nW | n/n/n, - / -, 108 fJ, 42.8 nW | n/n/n, - / -, 70 fJ, 22.2 nW | udvolt_lsdcvs_1 |
| 0.50 | y/y/n, 1.39 us / 241.6 ns, 507 fJ, 0.18 nW | n/n/n, - / -, 468 fJ, 187 nW | n/n/n, - / -, 232 fJ, 87.8 nW | udvolt_lsdcvs_1 |
| 0.55 | y/y/n, 256.9 ns / 244.1 ns, 601 fJ, 0.175 nW | n/n/n, - / -, 1935 fJ, 773 nW | n/n/n, - / -, 848 fJ, 336 nW | udvolt_lsdcvs_1 |
| 0.60 | y/y/n, 79.9 ns / 191.5 ns, 927 fJ, 0.173 nW | n/n/n, - / -, 7233 fJ, 2.89e+03 nW | n/n/n, - / -, 19652 fJ, 7.78e+03 nW | udvolt_lsdcvs_1 |

![delay-energy fs_m25](sweep_fs_m25.png)

## sf/125C (sf_125)

| VDDL V | udvolt_lsdcvs_1 | udvolt_lscc_1 | udvolt_lsdiode_1 | winner |
|---|---|---|---|---|
| 0.20 | n/n/n, - / -, 3687 fJ, 1.3e+03 nW | n/n/n, - / -, 1217 fJ, 474 nW | n/n/n, - / -, 736 fJ, 286 nW | - |
| 0.25 | y/y/y, 330.9 ns / 105.3 ns, 817 fJ, 24.8 nW | n/n/n, - / -, 2851 fJ, 1.13e+03 nW | n/n/n, - / -, 1640 fJ, 651 nW | udvolt_lsdcvs_1 |
| 0.30 | y/y/y, 59.5 ns / 71.1 ns, 499 fJ, 24.6 nW | n/n/n, - / -, 6470 fJ, 2.57e+03 nW | n/n/n, - / -, 3566 fJ, 1.43e+03 nW | udvolt_lsdcvs_1 |
| 0.35 | y/y/y, 28.1 ns / 51.1 ns, 483 fJ, 24.7 nW | n/n/n, - / -, 13829 fJ, 5.52e+03 nW | n/n/n, - / -, 62473 fJ, 2.55e+04 nW | udvolt_lsdcvs_1 |
| 0.40 | y/y/y, 14.8 ns / 38.9 ns, 489 fJ, 24.7 nW | n/n/n, - / -, 26845 fJ, 1.07e+04 nW | n/n/n, 5.0 ns / 1.7 ns, 59247 fJ, 2.13e+04 nW | udvolt_lsdcvs_1 |
| 0.45 | y/y/y, 9.7 ns / 30.9 ns, 496 fJ, 24.8 nW | y/y/y, 46.3 ns / 107.3 ns, 1680 fJ, 13.1 nW | y/n/n, 2.2 ns / 2.6 ns, 23315 fJ, 63.3 nW | udvolt_lsdcvs_1 |
| 0.50 | y/y/y, 8.1 ns / 26.1 ns, 495 fJ, 24.9 nW | y/y/y, 1.9 ns / 13.5 ns, 272 fJ, 13.3 nW | y/y/y, 1.4 ns / 364.9 ns, 2808 fJ, 63.3 nW | udvolt_lscc_1 |
| 0.55 | y/y/y, 7.4 ns / 23.3 ns, 501 fJ, 25.1 nW | y/y/y, 1.2 ns / 7.6 ns, 231 fJ, 13.5 nW | y/y/y, 1.1 ns / 274.9 ns, 2134 fJ, 63.4 nW | udvolt_lscc_1 |
| 0.60 | y/y/y, 7.2 ns / 21.7 ns, 503 fJ, 25.4 nW | y/y/y, 1.0 ns / 5.2 ns, 218 fJ, 13.7 nW | y/y/y, 0.9 ns / 247.8 ns, 1938 fJ, 63.4 nW | udvolt_lscc_1 |

![delay-energy sf_125](sweep_sf_125.png)

## sf/-25C (sf_m25)

| VDDL V | udvolt_lsdcvs_1 | udvolt_lscc_1 | udvolt_lsdiode_1 | winner |
|---|---|---|---|---|
| 0.20 | n/n/n, - / -, 6 fJ, 3.51 nW | n/n/n, 3.46 us / -, 34006 fJ, 0.124 nW | n/n/n, - / -, 8 fJ, 0.0597 nW | - |
| 0.25 | n/n/n, - / -, 33 fJ, 10.8 nW | n/n/n, - / -, 2 fJ, 0.0339 nW | n/n/n, - / -, 78 fJ, 29.8 nW | - |
| 0.30 | y/n/n, - / -, 76 fJ, 6.7 nW | n/n/n, - / -, 140 fJ, 56 nW | n/n/n, - / -, 288 fJ, 113 nW | udvolt_lsdcvs_1 |
| 0.35 | y/y/n, 1.58 us / 2.03 us, 152 fJ, 20 nW | n/n/n, - / -, 605 fJ, 242 nW | n/n/n, - / -, 1119 fJ, 445 nW | udvolt_lsdcvs_1 |
| 0.40 | y/n/n, 544.3 ns / 2.05 us, 251 fJ, 56.1 nW | n/n/n, - / -, 2456 fJ, 982 nW | n/n/n, - / -, 4994 fJ, 1.99e+03 nW | udvolt_lsdcvs_1 |
| 0.45 | y/n/n, 357.5 ns / 2.02 us, 318 fJ, 0.171 nW | n/n/n, - / -, 8798 fJ, 3.51e+03 nW | n/n/n, 90.5 ns / 2.7 ns, 21475 fJ, 8.56e+03 nW | udvolt_lsdcvs_1 |
| 0.50 | y/n/n, 325.9 ns / 1.97 us, 379 fJ, 0.13 nW | n/n/n, - / -, 25227 fJ, 9.97e+03 nW | y/y/n, 5.5 ns / 11.7 ns, 4590 fJ, 1.78e+03 nW | udvolt_lsdiode_1 |
| 0.55 | y/y/n, 317.7 ns / 2.14 us, 499 fJ, 0.121 nW | y/n/n, - / -, 46667 fJ, 0.0416 nW | y/y/n, 2.4 ns / 13.9 ns, 5181 fJ, 1.84e+03 nW | udvolt_lsdiode_1 |
| 0.60 | y/y/n, 315.8 ns / 2.03 us, 548 fJ, 0.118 nW | y/y/y, 1.9 ns / 1.21 us, 5288 fJ, 0.0418 nW | y/y/n, 1.4 ns / 14.0 ns, 5250 fJ, 1.82e+03 nW | udvolt_lsdiode_1 |

![delay-energy sf_m25](sweep_sf_m25.png)

## Wins

Points won (of 36): udvolt_lsdcvs_1 22, none 8, udvolt_lscc_1 3, udvolt_lsdiode_1 3.

Cell entries: conv / 100k / settles, rise / fall, E, leak. Every figure: reports/sweep.csv.
