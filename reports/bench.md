# Bench: synthesis per cell and the block's wall time

Made by `UDVOLT_JOBS=2 .venv/bin/python -m udvolt bench` (`make bench`) at a44373b: 8 cores allowed, load average 2.3 when it ended (other jobs share the machine: the seconds move with them).

Synthesis: wall and CPU seconds of one cell (place, route, draw; imports warm, best of 3 runs), laygo2 and `UDVOLT_BACKEND=gdstk`, and the work counted against the limits of udvolt.limits (the same on both back ends: the drawing differs, not the search). The limits bound synthesis; the seconds are what it took here.

| limit | placements tried | routing attempts | maze nodes expanded |
|---|---|---|---|
| per cell (udvolt.limits) | 64 (MAX_PLACEMENTS) | 640 (MAX_ROUTE_ATTEMPTS) | 1300000 (MAX_MAZE_NODES) |

| cell | sites | laygo2 wall s | laygo2 CPU s | gdstk wall s | gdstk CPU s | placements tried | routing attempts | maze nodes expanded |
|---|---|---|---|---|---|---|---|---|
| udvolt_inv_1 | 3 | 0.009 | 0.009 | 0.004 | 0.004 | 1 | 1 | 72 |
| udvolt_inv_2 | 3 | 0.012 | 0.012 | 0.004 | 0.004 | 1 | 1 | 68 |
| udvolt_inv_4 | 5 | 0.027 | 0.027 | 0.012 | 0.012 | 1 | 1 | 217 |
| udvolt_buf_1 | 3 | 0.033 | 0.033 | 0.015 | 0.015 | 2 | 2 | 364 |
| udvolt_buf_2 | 4 | 0.034 | 0.034 | 0.012 | 0.012 | 1 | 1 | 272 |
| udvolt_buf_4 | 6 | 0.045 | 0.045 | 0.02 | 0.02 | 1 | 1 | 449 |
| udvolt_nand2_1 | 3 | 0.023 | 0.023 | 0.006 | 0.006 | 1 | 1 | 108 |
| udvolt_nand2_2 | 5 | 0.035 | 0.035 | 0.013 | 0.013 | 1 | 1 | 200 |
| udvolt_nor2_1 | 3 | 0.018 | 0.018 | 0.007 | 0.007 | 1 | 1 | 111 |
| udvolt_nor2_2 | 5 | 0.037 | 0.037 | 0.013 | 0.013 | 1 | 1 | 199 |
| udvolt_mux2_1 | 9 | 0.127 | 0.127 | 0.087 | 0.087 | 1 | 1 | 1005 |
| udvolt_mux2_2 | 9 | 0.27 | 0.27 | 0.193 | 0.193 | 3 | 3 | 2835 |
| udvolt_nand3_1 | 4 | 0.036 | 0.036 | 0.015 | 0.015 | 1 | 1 | 175 |
| udvolt_nand3_2 | 7 | 0.106 | 0.105 | 0.058 | 0.058 | 1 | 1 | 453 |
| udvolt_nor3_1 | 4 | 0.028 | 0.028 | 0.014 | 0.014 | 1 | 1 | 168 |
| udvolt_nor3_2 | 7 | 0.079 | 0.079 | 0.049 | 0.049 | 1 | 1 | 458 |
| udvolt_a21oi_1 | 4 | 0.042 | 0.042 | 0.023 | 0.023 | 2 | 2 | 348 |
| udvolt_a21oi_2 | 7 | 0.106 | 0.106 | 0.053 | 0.053 | 1 | 1 | 527 |
| udvolt_o21ai_1 | 4 | 0.036 | 0.036 | 0.023 | 0.023 | 2 | 2 | 377 |
| udvolt_o21ai_2 | 7 | 0.072 | 0.072 | 0.052 | 0.052 | 1 | 1 | 523 |
| udvolt_and2_1 | 5 | 0.129 | 0.129 | 0.081 | 0.081 | 9 | 9 | 2217 |
| udvolt_and2_2 | 5 | 0.033 | 0.033 | 0.023 | 0.023 | 1 | 1 | 351 |
| udvolt_or2_1 | 5 | 0.129 | 0.129 | 0.117 | 0.117 | 9 | 9 | 2247 |
| udvolt_or2_2 | 5 | 0.029 | 0.029 | 0.022 | 0.022 | 1 | 1 | 346 |
| udvolt_xor2_1 | 7 | 0.299 | 0.299 | 0.241 | 0.241 | 9 | 9 | 5219 |
| udvolt_xnor2_1 | 7 | 0.281 | 0.281 | 0.226 | 0.226 | 9 | 9 | 4982 |
| udvolt_isolo_1 | 5 | 0.04 | 0.04 | 0.019 | 0.019 | 1 | 1 | 439 |
| udvolt_isolo_2 | 6 | 0.095 | 0.095 | 0.056 | 0.056 | 2 | 2 | 1071 |
| udvolt_isohi_1 | 5 | 0.028 | 0.028 | 0.021 | 0.021 | 1 | 1 | 278 |
| udvolt_isohi_2 | 5 | 0.036 | 0.036 | 0.015 | 0.015 | 1 | 1 | 331 |
| udvolt_lsdcvs_en_1 | 44 | 22.244 | 22.234 | 18.431 | 18.425 | 4 | 145 | 444526 |
| udvolt_lsdcvs_en_2 | 43 | 26.15 | 26.12 | 20.265 | 20.256 | 6 | 136 | 431316 |
| udvolt_tiehi | 3 | 0.006 | 0.006 | 0.001 | 0.001 | 1 | 1 | 0 |
| udvolt_tielo | 3 | 0.007 | 0.007 | 0.001 | 0.001 | 1 | 1 | 0 |
| udvolt_tap | 1 | 0.005 | 0.005 | 0.0 | 0.0 | 0 | 0 | 0 |
| udvolt_fill_1 | 1 | 0.003 | 0.003 | 0.0 | 0.0 | 0 | 0 | 0 |
| udvolt_fill_2 | 2 | 0.003 | 0.003 | 0.0 | 0.0 | 0 | 0 | 0 |
| udvolt_fill_4 | 4 | 0.004 | 0.004 | 0.0 | 0.0 | 0 | 0 | 0 |
| udvolt_lsdcvs_1 | 38 | 2.336 | 2.335 | 2.534 | 2.533 | 2 | 13 | 42534 |
| udvolt_lsdcvs_2 | 40 | 0.839 | 0.838 | 0.876 | 0.876 | 2 | 3 | 10067 |
| udvolt_lsdcvs_4 | 42 | 0.474 | 0.474 | 0.49 | 0.49 | 1 | 1 | 4536 |
| udvolt_lscc_1 | 29 | 0.236 | 0.236 | 0.119 | 0.119 | 1 | 1 | 1895 |
| udvolt_lsdiode_1 | 29 | 0.55 | 0.55 | 0.713 | 0.712 | 2 | 6 | 13250 |
| udvolt_lscc_2 | 29 | 0.164 | 0.164 | 0.123 | 0.123 | 1 | 1 | 1881 |
| udvolt_lsdiode_2 | 29 | 0.649 | 0.649 | 0.714 | 0.713 | 2 | 7 | 14998 |

laygo2: 45 cells in 55.9 s wall (55.9 s CPU); slowest udvolt_lsdcvs_en_2 26.15 s.

gdstk: 45 cells in 45.8 s wall (45.7 s CPU); slowest udvolt_lsdcvs_en_2 20.265 s.

Most work: placements tried 9 (udvolt_and2_1, limit 64); routing attempts 145 (udvolt_lsdcvs_en_1, limit 640); maze nodes expanded 444526 (udvolt_lsdcvs_en_1, limit 1300000).

## The block

`udvolt.block.run.run_block` into build/bench/block (the cells of build/cells): **67.3 s wall** (the run's own total 67.3 s; sign-off passed). Steps: views 0.7 s, floorplan 0.3 s, place_route 49.8 s, merge 0.9 s, magic_drc 3.4 s, klayout_drc 5.9 s, lvs 2.6 s, sta 1.2 s, png 2.3 s.
