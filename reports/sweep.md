# VDDL sweep of the shifter topologies (issue 9)

Written by `make sweep` from commit 67cb1a3 (+ uncommitted changes in src/ or cells/), command `make sweep`. 108 points, 153 s on 2 jobs (0 read from the bench cache).

Bench: characterise/shifter.py `shifter_bench` (the acceptance's), Magic-extracted netlists with parasitic C, VDDH 1.8 V, load 51.84 fF (20 x C_in of udvolt_inv_1), A a 100 kHz square wave 0..VDDL with 1 ns edges, then a 50 us held step each way; max step 20 ps at the edges. Corners (tt/27C, fs/-25C, sf/125C, sf/-25C) from udvolt.corners.SWEEP.

- **conv**: X ends both held states on its correct rail (within 5 % of VDDH); **100k**: X within 5 % of its rail at the end of every 5 us half period, i.e. converts within the half period (the acceptance's test); **settles**: X and the VDDH current settled within the half period after the held edges.
- **rise / fall**: 50 % VDDL to 50 % VDDH at the 100 kHz edges (- : X did not cross within the half period); **E**: energy per transition at 100 kHz, both supplies, static current of the half period included; **leak**: standby power of the worse held state, both supplies.
- **winner**: among the topologies that convert at 100 kHz, the lowest energy x delay; if none does, among those that convert at all, the lowest energy; '-' if none converts.

## tt/27C (tt)

| VDDL V | udvolt_lsdcvs_1 | udvolt_lscc_1 | udvolt_lsdiode_1 | winner |
|---|---|---|---|---|
| 0.20 | n/n/n, - / -, 19 fJ, 43.2 nW | n/n/n, - / -, 22 fJ, 4.38 nW | n/n/n, - / -, 58 fJ, 21.5 nW | - |
| 0.25 | y/n/n, - / -, 129 fJ, 0.292 nW | n/n/n, - / -, 54 fJ, 15.2 nW | n/n/n, - / -, 162 fJ, 62.5 nW | udvolt_lsdcvs_1 |
| 0.30 | y/n/n, - / -, 363 fJ, 0.263 nW | n/n/n, - / -, 141 fJ, 52.2 nW | n/n/n, - / -, 469 fJ, 184 nW | udvolt_lsdcvs_1 |
| 0.35 | y/y/n, 2.85 us / 488.9 ns, 715 fJ, 0.258 nW | n/n/n, - / -, 444 fJ, 177 nW | n/n/n, - / -, 1385 fJ, 550 nW | udvolt_lsdcvs_1 |
| 0.40 | y/y/n, 327.9 ns / 282.9 ns, 457 fJ, 0.257 nW | n/n/n, - / -, 1433 fJ, 579 nW | n/n/n, - / -, 4171 fJ, 1.66e+03 nW | udvolt_lsdcvs_1 |
| 0.45 | y/y/n, 114.2 ns / 179.8 ns, 548 fJ, 0.257 nW | n/n/n, - / -, 4437 fJ, 1.79e+03 nW | n/n/n, - / -, 13016 fJ, 5.19e+03 nW | udvolt_lsdcvs_1 |
| 0.50 | y/y/n, 44.6 ns / 128.9 ns, 710 fJ, 0.257 nW | n/n/n, - / -, 12479 fJ, 5e+03 nW | n/n/n, - / -, 41688 fJ, 1.67e+04 nW | udvolt_lsdcvs_1 |
| 0.55 | y/y/n, 18.8 ns / 102.2 ns, 825 fJ, 0.257 nW | n/n/n, - / -, 29912 fJ, 1.17e+04 nW | y/y/n, 4.6 ns / 2.7 ns, 21461 fJ, 8.98e+03 nW | udvolt_lsdcvs_1 |
| 0.60 | y/y/n, 10.7 ns / 87.0 ns, 852 fJ, 0.257 nW | y/y/y, 483.2 ns / 791.4 ns, 14932 fJ, 0.113 nW | y/y/n, 2.1 ns / 3.7 ns, 22401 fJ, 8.79e+03 nW | udvolt_lsdcvs_1 |

![delay-energy tt](sweep_tt.png)

## fs/-25C (fs_m25)

| VDDL V | udvolt_lsdcvs_1 | udvolt_lscc_1 | udvolt_lsdiode_1 | winner |
|---|---|---|---|---|
| 0.20 | n/n/n, - / -, 1 fJ, 0.361 nW | n/n/n, - / -, 0 fJ, 0.0578 nW | n/n/n, - / -, 1 fJ, 0.434 nW | - |
| 0.25 | n/n/n, - / -, 2 fJ, 0.807 nW | n/n/n, - / -, 1 fJ, 0.158 nW | n/n/n, - / -, 58861 fJ, 1.17e+04 nW | - |
| 0.30 | n/n/n, - / -, 5 fJ, 2.67 nW | n/n/n, - / -, 5 fJ, 0.488 nW | n/n/n, - / -, 8 fJ, 3.27 nW | - |
| 0.35 | n/n/n, - / -, 8 fJ, 8.06 nW | n/n/n, - / -, 21 fJ, 2.13 nW | n/n/n, - / -, 32 fJ, 11.5 nW | - |
| 0.40 | y/n/n, - / -, 82 fJ, 1.17 nW | n/n/n, - / -, 59 fJ, 9.58 nW | n/n/n, - / -, 111 fJ, 42.5 nW | udvolt_lsdcvs_1 |
| 0.45 | y/n/n, - / -, 266 fJ, 0.2 nW | n/n/n, - / -, 149 fJ, 42.8 nW | n/n/n, - / -, 404 fJ, 158 nW | udvolt_lsdcvs_1 |
| 0.50 | y/y/n, 1.30 us / 224.9 ns, 487 fJ, 0.181 nW | n/n/n, - / -, 508 fJ, 187 nW | n/n/n, - / -, 1483 fJ, 588 nW | udvolt_lsdcvs_1 |
| 0.55 | y/y/n, 254.1 ns / 225.2 ns, 593 fJ, 0.175 nW | n/n/n, - / -, 1965 fJ, 773 nW | n/n/n, - / -, 5415 fJ, 2.15e+03 nW | udvolt_lsdcvs_1 |
| 0.60 | y/y/n, 79.0 ns / 175.6 ns, 925 fJ, 0.173 nW | n/n/n, - / -, 7233 fJ, 2.88e+03 nW | n/n/n, - / -, 19756 fJ, 7.81e+03 nW | udvolt_lsdcvs_1 |

![delay-energy fs_m25](sweep_fs_m25.png)

## sf/125C (sf_125)

| VDDL V | udvolt_lsdcvs_1 | udvolt_lscc_1 | udvolt_lsdiode_1 | winner |
|---|---|---|---|---|
| 0.20 | n/n/n, - / -, 3694 fJ, 1.3e+03 nW | n/n/n, - / -, 1191 fJ, 466 nW | n/n/n, - / -, 4198 fJ, 1.62e+03 nW | - |
| 0.25 | y/y/y, 310.3 ns / 97.9 ns, 799 fJ, 24.8 nW | n/n/n, - / -, 2809 fJ, 1.12e+03 nW | n/n/n, - / -, 1641 fJ, 651 nW | udvolt_lsdcvs_1 |
| 0.30 | y/y/y, 58.7 ns / 66.2 ns, 495 fJ, 24.6 nW | n/n/n, - / -, 6404 fJ, 2.56e+03 nW | n/n/n, - / -, 3575 fJ, 1.43e+03 nW | udvolt_lsdcvs_1 |
| 0.35 | y/y/y, 27.9 ns / 47.7 ns, 481 fJ, 24.7 nW | n/n/n, - / -, 13830 fJ, 5.52e+03 nW | n/n/n, - / -, 7404 fJ, 2.95e+03 nW | udvolt_lsdcvs_1 |
| 0.40 | y/y/y, 14.7 ns / 36.4 ns, 485 fJ, 24.7 nW | n/n/n, - / -, 26845 fJ, 1.07e+04 nW | n/n/n, - / -, 14135 fJ, 5.59e+03 nW | udvolt_lsdcvs_1 |
| 0.45 | y/y/y, 9.7 ns / 29.1 ns, 486 fJ, 24.8 nW | y/y/y, 43.7 ns / 93.7 ns, 1507 fJ, 13.1 nW | y/n/n, - / -, 23602 fJ, 63.2 nW | udvolt_lsdcvs_1 |
| 0.50 | y/y/y, 8.0 ns / 24.8 ns, 488 fJ, 24.9 nW | y/y/y, 1.9 ns / 13.6 ns, 264 fJ, 13.3 nW | y/y/y, 1.4 ns / 457.1 ns, 2711 fJ, 63.3 nW | udvolt_lscc_1 |
| 0.55 | y/y/y, 7.4 ns / 22.2 ns, 494 fJ, 25.1 nW | y/y/y, 1.2 ns / 7.7 ns, 227 fJ, 13.5 nW | y/y/y, 1.1 ns / 324.0 ns, 1997 fJ, 63.3 nW | udvolt_lscc_1 |
| 0.60 | y/y/y, 7.1 ns / 20.8 ns, 496 fJ, 25.4 nW | y/y/y, 1.0 ns / 5.2 ns, 215 fJ, 13.7 nW | y/y/y, 0.9 ns / 287.8 ns, 1797 fJ, 63.4 nW | udvolt_lscc_1 |

![delay-energy sf_125](sweep_sf_125.png)

## sf/-25C (sf_m25)

| VDDL V | udvolt_lsdcvs_1 | udvolt_lscc_1 | udvolt_lsdiode_1 | winner |
|---|---|---|---|---|
| 0.20 | n/n/n, - / -, 6 fJ, 3.51 nW | n/n/n, - / -, 5 fJ, 0.0439 nW | n/n/n, - / -, 22 fJ, 8.04 nW | - |
| 0.25 | n/n/n, - / -, 32 fJ, 10.8 nW | n/n/n, - / -, 2 fJ, 0.0339 nW | n/n/n, - / -, 78 fJ, 29.8 nW | - |
| 0.30 | y/n/n, - / -, 76 fJ, 6.7 nW | n/n/n, - / -, 0 fJ, 0.0681 nW | n/n/n, - / -, 288 fJ, 113 nW | udvolt_lsdcvs_1 |
| 0.35 | y/y/n, 1.57 us / 1.81 us, 151 fJ, 20 nW | n/n/n, - / -, 0 fJ, 16.1 nW | n/n/n, - / -, 1125 fJ, 447 nW | udvolt_lsdcvs_1 |
| 0.40 | y/n/n, 542.9 ns / 1.83 us, 250 fJ, 53.9 nW | n/n/n, - / -, 0 fJ, 977 nW | n/n/n, - / -, 5107 fJ, 2.04e+03 nW | udvolt_lsdcvs_1 |
| 0.45 | y/n/n, 357.9 ns / 1.79 us, 319 fJ, 0.167 nW | n/n/n, - / -, 6 fJ, 3.51e+03 nW | y/y/n, 40.7 ns / 14.1 ns, 2882 fJ, 5.11e+03 nW | udvolt_lsdiode_1 |
| 0.50 | y/n/n, 324.5 ns / 1.73 us, 401 fJ, 0.131 nW | n/n/n, - / -, 25346 fJ, 9.98e+03 nW | y/y/n, 5.5 ns / 21.8 ns, 2941 fJ, 1.34e+03 nW | udvolt_lsdiode_1 |
| 0.55 | y/y/n, 316.1 ns / 1.90 us, 507 fJ, 0.123 nW | y/n/n, - / -, 47321 fJ, 0.0416 nW | y/y/n, 2.4 ns / 21.3 ns, 3202 fJ, 1.32e+03 nW | udvolt_lsdiode_1 |
| 0.60 | y/y/n, 314.0 ns / 1.79 us, 550 fJ, 0.12 nW | y/y/y, 1.9 ns / 1.27 us, 4973 fJ, 0.0418 nW | y/y/n, 1.4 ns / 20.1 ns, 3371 fJ, 1.34e+03 nW | udvolt_lsdiode_1 |

![delay-energy sf_m25](sweep_sf_m25.png)

## Wins

Points won (of 36): udvolt_lsdcvs_1 21, none 8, udvolt_lsdiode_1 4, udvolt_lscc_1 3.

Cell entries: conv / 100k / settles, rise / fall, E, leak. Every figure: reports/sweep.csv.
