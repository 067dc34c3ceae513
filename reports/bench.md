# Bench: synthesis per cell and the block's wall time

Made by `UDVOLT_BUILD=/tmp/hb_build UDVOLT_JOBS=2 .venv/bin/python -m udvolt bench` (`make bench`) at 6fc2bf4: 8 cores allowed, load average 1.4 when it ended (other jobs share the machine: the seconds move with them).

Synthesis: wall and CPU seconds of one cell (place, route, draw; imports warm, best of 3 runs), laygo2 and `UDVOLT_BACKEND=gdstk`, and the work counted against the limits of udvolt.limits (the same on both back ends: the drawing differs, not the search). The limits bound synthesis; the seconds are what it took here.

| limit | placements tried | routing attempts | maze nodes expanded |
|---|---|---|---|
| per cell (udvolt.limits) | 64 (MAX_PLACEMENTS) | 400 (MAX_ROUTE_ATTEMPTS) | 800000 (MAX_MAZE_NODES) |

| cell | sites | laygo2 wall s | laygo2 CPU s | gdstk wall s | gdstk CPU s | placements tried | routing attempts | maze nodes expanded |
|---|---|---|---|---|---|---|---|---|
| udvolt_inv_1 | 3 | 0.01 | 0.01 | 0.004 | 0.004 | 1 | 1 | 72 |
| udvolt_inv_2 | 3 | 0.011 | 0.011 | 0.005 | 0.005 | 1 | 1 | 68 |
| udvolt_inv_4 | 5 | 0.022 | 0.022 | 0.011 | 0.011 | 1 | 1 | 217 |
| udvolt_buf_1 | 3 | 0.025 | 0.025 | 0.022 | 0.022 | 2 | 2 | 364 |
| udvolt_buf_2 | 4 | 0.025 | 0.025 | 0.02 | 0.02 | 1 | 1 | 272 |
| udvolt_buf_4 | 6 | 0.045 | 0.045 | 0.031 | 0.031 | 1 | 1 | 449 |
| udvolt_nand2_1 | 3 | 0.021 | 0.021 | 0.01 | 0.01 | 1 | 1 | 108 |
| udvolt_nand2_2 | 5 | 0.031 | 0.031 | 0.015 | 0.015 | 1 | 1 | 200 |
| udvolt_nor2_1 | 3 | 0.02 | 0.02 | 0.007 | 0.007 | 1 | 1 | 111 |
| udvolt_nor2_2 | 5 | 0.028 | 0.028 | 0.012 | 0.012 | 1 | 1 | 199 |
| udvolt_mux2_1 | 9 | 0.111 | 0.111 | 0.058 | 0.058 | 1 | 1 | 1005 |
| udvolt_mux2_2 | 9 | 0.228 | 0.228 | 0.135 | 0.135 | 3 | 3 | 2835 |
| udvolt_nand3_1 | 4 | 0.028 | 0.028 | 0.019 | 0.019 | 1 | 1 | 175 |
| udvolt_nand3_2 | 7 | 0.057 | 0.057 | 0.048 | 0.048 | 1 | 1 | 453 |
| udvolt_nor3_1 | 4 | 0.021 | 0.021 | 0.016 | 0.016 | 1 | 1 | 168 |
| udvolt_nor3_2 | 7 | 0.05 | 0.05 | 0.043 | 0.043 | 1 | 1 | 458 |
| udvolt_a21oi_1 | 4 | 0.028 | 0.028 | 0.027 | 0.027 | 2 | 2 | 348 |
| udvolt_a21oi_2 | 7 | 0.057 | 0.057 | 0.046 | 0.046 | 1 | 1 | 527 |
| udvolt_o21ai_1 | 4 | 0.032 | 0.032 | 0.018 | 0.018 | 2 | 2 | 377 |
| udvolt_o21ai_2 | 7 | 0.078 | 0.078 | 0.034 | 0.034 | 1 | 1 | 523 |
| udvolt_and2_1 | 5 | 0.145 | 0.145 | 0.106 | 0.106 | 9 | 9 | 2217 |
| udvolt_and2_2 | 5 | 0.034 | 0.034 | 0.02 | 0.02 | 1 | 1 | 351 |
| udvolt_or2_1 | 5 | 0.172 | 0.172 | 0.122 | 0.122 | 9 | 9 | 2247 |
| udvolt_or2_2 | 5 | 0.033 | 0.033 | 0.017 | 0.017 | 1 | 1 | 346 |
| udvolt_xor2_1 | 7 | 0.275 | 0.275 | 0.278 | 0.278 | 9 | 9 | 5219 |
| udvolt_xnor2_1 | 7 | 0.277 | 0.277 | 0.298 | 0.298 | 9 | 9 | 4982 |
| udvolt_isolo_1 | 5 | 0.049 | 0.049 | 0.021 | 0.021 | 1 | 1 | 439 |
| udvolt_isolo_2 | 6 | 0.082 | 0.082 | 0.067 | 0.067 | 2 | 2 | 1071 |
| udvolt_isohi_1 | 5 | 0.037 | 0.037 | 0.019 | 0.019 | 1 | 1 | 278 |
| udvolt_isohi_2 | 5 | 0.038 | 0.038 | 0.024 | 0.024 | 1 | 1 | 331 |
| udvolt_lsdcvs_en_1 | 32 | 2.64 | 2.638 | 2.041 | 2.04 | 2 | 18 | 42232 |
| udvolt_lsdcvs_en_2 | 32 | 2.236 | 2.233 | 1.479 | 1.479 | 2 | 15 | 35095 |
| udvolt_tiehi | 3 | 0.007 | 0.007 | 0.001 | 0.001 | 1 | 1 | 0 |
| udvolt_tielo | 3 | 0.008 | 0.008 | 0.001 | 0.001 | 1 | 1 | 0 |
| udvolt_tap | 1 | 0.005 | 0.005 | 0.0 | 0.0 | 0 | 0 | 0 |
| udvolt_fill_1 | 1 | 0.003 | 0.003 | 0.0 | 0.0 | 0 | 0 | 0 |
| udvolt_fill_2 | 2 | 0.003 | 0.003 | 0.0 | 0.0 | 0 | 0 | 0 |
| udvolt_fill_4 | 4 | 0.003 | 0.003 | 0.0 | 0.0 | 0 | 0 | 0 |
| udvolt_lsdcvs_1 | 29 | 0.791 | 0.791 | 0.543 | 0.543 | 2 | 4 | 9317 |
| udvolt_lsdcvs_2 | 29 | 0.262 | 0.262 | 0.164 | 0.164 | 1 | 1 | 2582 |
| udvolt_lsdcvs_4 | 30 | 0.645 | 0.645 | 0.559 | 0.559 | 2 | 4 | 10460 |
| udvolt_lscc_1 | 29 | 0.203 | 0.203 | 0.112 | 0.112 | 1 | 1 | 1895 |
| udvolt_lsdiode_1 | 29 | 0.769 | 0.768 | 0.727 | 0.726 | 2 | 6 | 13250 |
| udvolt_lscc_2 | 29 | 0.247 | 0.247 | 0.154 | 0.154 | 1 | 1 | 1881 |
| udvolt_lsdiode_2 | 29 | 0.792 | 0.792 | 0.667 | 0.667 | 2 | 7 | 14998 |

laygo2: 45 cells in 10.7 s wall (10.7 s CPU); slowest udvolt_lsdcvs_en_1 2.64 s.

gdstk: 45 cells in 8.0 s wall (8.0 s CPU); slowest udvolt_lsdcvs_en_1 2.041 s.

Most work: placements tried 9 (udvolt_and2_1, limit 64); routing attempts 18 (udvolt_lsdcvs_en_1, limit 400); maze nodes expanded 42232 (udvolt_lsdcvs_en_1, limit 800000).

## The block

`udvolt.block.run.run_block` into /tmp/hb_build/bench/block (the cells of /tmp/hb_build/cells): **58.8 s wall** (the run's own total 58.8 s; sign-off passed). Steps: views 0.7 s, floorplan 0.8 s, place_route 40.7 s, merge 1.1 s, magic_drc 3.1 s, klayout_drc 6.0 s, lvs 2.5 s, sta 1.3 s, png 2.7 s.
