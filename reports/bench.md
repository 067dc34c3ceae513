# Bench: synthesis per cell and the block's wall time

Made by `UDVOLT_JOBS=2 .venv/bin/python -m udvolt bench` (`make bench`) at ec8c857: 8 cores allowed, load average 0.9 when it ended (other jobs share the machine: the seconds move with them).

Synthesis: wall and CPU seconds of one cell (place, route, draw; imports warm, best of 3 runs), laygo2 and `UDVOLT_BACKEND=gdstk`, and the work counted against the limits of udvolt.limits (the same on both back ends: the drawing differs, not the search). The limits bound synthesis; the seconds are what it took here.

| limit | placements tried | routing attempts | maze nodes expanded |
|---|---|---|---|
| per cell (udvolt.limits) | 64 (MAX_PLACEMENTS) | 640 (MAX_ROUTE_ATTEMPTS) | 1300000 (MAX_MAZE_NODES) |

| cell | sites | laygo2 wall s | laygo2 CPU s | gdstk wall s | gdstk CPU s | placements tried | routing attempts | maze nodes expanded |
|---|---|---|---|---|---|---|---|---|
| udvolt_inv_1 | 3 | 0.009 | 0.009 | 0.004 | 0.004 | 1 | 1 | 72 |
| udvolt_inv_2 | 3 | 0.011 | 0.011 | 0.004 | 0.004 | 1 | 1 | 68 |
| udvolt_inv_4 | 5 | 0.037 | 0.037 | 0.009 | 0.009 | 1 | 1 | 217 |
| udvolt_buf_1 | 3 | 0.025 | 0.025 | 0.014 | 0.014 | 2 | 2 | 364 |
| udvolt_buf_2 | 4 | 0.024 | 0.024 | 0.011 | 0.011 | 1 | 1 | 272 |
| udvolt_buf_4 | 6 | 0.039 | 0.038 | 0.017 | 0.017 | 1 | 1 | 449 |
| udvolt_nand2_1 | 3 | 0.013 | 0.013 | 0.006 | 0.006 | 1 | 1 | 108 |
| udvolt_nand2_2 | 5 | 0.025 | 0.025 | 0.011 | 0.011 | 1 | 1 | 200 |
| udvolt_nor2_1 | 3 | 0.014 | 0.014 | 0.006 | 0.006 | 1 | 1 | 111 |
| udvolt_nor2_2 | 5 | 0.027 | 0.027 | 0.011 | 0.011 | 1 | 1 | 199 |
| udvolt_mux2_1 | 9 | 0.081 | 0.081 | 0.052 | 0.052 | 1 | 1 | 1005 |
| udvolt_mux2_2 | 9 | 0.173 | 0.173 | 0.115 | 0.115 | 3 | 3 | 2835 |
| udvolt_nand3_1 | 4 | 0.02 | 0.02 | 0.009 | 0.009 | 1 | 1 | 175 |
| udvolt_nand3_2 | 7 | 0.053 | 0.053 | 0.024 | 0.024 | 1 | 1 | 453 |
| udvolt_nor3_1 | 4 | 0.021 | 0.021 | 0.009 | 0.009 | 1 | 1 | 168 |
| udvolt_nor3_2 | 7 | 0.052 | 0.051 | 0.024 | 0.024 | 1 | 1 | 458 |
| udvolt_a21oi_1 | 4 | 0.028 | 0.028 | 0.016 | 0.016 | 2 | 2 | 348 |
| udvolt_a21oi_2 | 7 | 0.058 | 0.058 | 0.026 | 0.026 | 1 | 1 | 527 |
| udvolt_o21ai_1 | 4 | 0.032 | 0.032 | 0.016 | 0.016 | 2 | 2 | 377 |
| udvolt_o21ai_2 | 7 | 0.054 | 0.054 | 0.026 | 0.026 | 1 | 1 | 523 |
| udvolt_and2_1 | 5 | 0.1 | 0.1 | 0.079 | 0.079 | 9 | 9 | 2217 |
| udvolt_and2_2 | 5 | 0.035 | 0.035 | 0.014 | 0.014 | 1 | 1 | 351 |
| udvolt_or2_1 | 5 | 0.108 | 0.108 | 0.079 | 0.079 | 9 | 9 | 2247 |
| udvolt_or2_2 | 5 | 0.03 | 0.03 | 0.014 | 0.014 | 1 | 1 | 346 |
| udvolt_xor2_1 | 7 | 0.264 | 0.264 | 0.221 | 0.221 | 9 | 9 | 5219 |
| udvolt_xnor2_1 | 7 | 0.263 | 0.262 | 0.218 | 0.218 | 9 | 9 | 4982 |
| udvolt_isolo_1 | 5 | 0.035 | 0.035 | 0.017 | 0.017 | 1 | 1 | 439 |
| udvolt_isolo_2 | 6 | 0.114 | 0.114 | 0.042 | 0.042 | 2 | 2 | 1071 |
| udvolt_isohi_1 | 5 | 0.023 | 0.023 | 0.011 | 0.011 | 1 | 1 | 278 |
| udvolt_isohi_2 | 5 | 0.025 | 0.025 | 0.013 | 0.013 | 1 | 1 | 331 |
| udvolt_lsdcvs_en_1 | 32 | 1.83 | 1.829 | 1.419 | 1.419 | 2 | 18 | 42232 |
| udvolt_lsdcvs_en_2 | 32 | 1.479 | 1.479 | 1.226 | 1.226 | 2 | 15 | 35095 |
| udvolt_tiehi | 3 | 0.004 | 0.004 | 0.0 | 0.0 | 1 | 1 | 0 |
| udvolt_tielo | 3 | 0.006 | 0.006 | 0.0 | 0.0 | 1 | 1 | 0 |
| udvolt_tap | 1 | 0.002 | 0.002 | 0.0 | 0.0 | 0 | 0 | 0 |
| udvolt_fill_1 | 1 | 0.001 | 0.001 | 0.0 | 0.0 | 0 | 0 | 0 |
| udvolt_fill_2 | 2 | 0.002 | 0.002 | 0.0 | 0.0 | 0 | 0 | 0 |
| udvolt_fill_4 | 4 | 0.002 | 0.002 | 0.0 | 0.0 | 0 | 0 | 0 |
| udvolt_lsdcvs_1 | 29 | 0.482 | 0.482 | 0.372 | 0.372 | 2 | 4 | 9317 |
| udvolt_lsdcvs_2 | 29 | 0.22 | 0.219 | 0.141 | 0.141 | 1 | 1 | 2582 |
| udvolt_lsdcvs_4 | 30 | 0.498 | 0.498 | 0.443 | 0.443 | 2 | 4 | 10460 |
| udvolt_lscc_1 | 29 | 0.148 | 0.148 | 0.091 | 0.091 | 1 | 1 | 1895 |
| udvolt_lsdiode_1 | 29 | 0.524 | 0.524 | 0.467 | 0.466 | 2 | 6 | 13250 |
| udvolt_lscc_2 | 29 | 0.147 | 0.147 | 0.094 | 0.094 | 1 | 1 | 1881 |
| udvolt_lsdiode_2 | 29 | 0.558 | 0.558 | 0.515 | 0.515 | 2 | 7 | 14998 |

laygo2: 45 cells in 7.7 s wall (7.7 s CPU); slowest udvolt_lsdcvs_en_1 1.83 s.

gdstk: 45 cells in 5.9 s wall (5.9 s CPU); slowest udvolt_lsdcvs_en_1 1.419 s.

Most work: placements tried 9 (udvolt_and2_1, limit 64); routing attempts 18 (udvolt_lsdcvs_en_1, limit 640); maze nodes expanded 42232 (udvolt_lsdcvs_en_1, limit 1300000).

## The block

`udvolt.block.run.run_block` into build/bench/block (the cells of build/cells): **44.2 s wall** (the run's own total 44.2 s; sign-off passed). Steps: views 0.5 s, floorplan 0.9 s, place_route 28.8 s, merge 0.8 s, magic_drc 2.4 s, klayout_drc 5.6 s, lvs 2.1 s, sta 1.2 s, png 1.8 s.
