# Bench: synthesis per cell and the block's wall time

Made by `UDVOLT_JOBS=2 .venv/bin/python -m udvolt bench` (`make bench`) at 39b8ff9: 8 cores allowed, load average 9.6 when it ended (other jobs share the machine: the seconds move with them).

Synthesis: wall and CPU seconds of one cell (place, route, draw; imports warm, best of 3 runs), laygo2 and `UDVOLT_BACKEND=gdstk`, and the work counted against the limits of udvolt.limits (the same on both back ends: the drawing differs, not the search). The limits bound synthesis; the seconds are what it took here.

| limit | placements tried | routing attempts | maze nodes expanded |
|---|---|---|---|
| per cell (udvolt.limits) | 64 (MAX_PLACEMENTS) | 640 (MAX_ROUTE_ATTEMPTS) | 1300000 (MAX_MAZE_NODES) |

| cell | sites | laygo2 wall s | laygo2 CPU s | gdstk wall s | gdstk CPU s | placements tried | routing attempts | maze nodes expanded |
|---|---|---|---|---|---|---|---|---|
| udvolt_inv_1 | 3 | 0.017 | 0.017 | 0.017 | 0.01 | 1 | 1 | 72 |
| udvolt_inv_2 | 3 | 0.018 | 0.018 | 0.038 | 0.038 | 1 | 1 | 68 |
| udvolt_inv_4 | 5 | 0.042 | 0.042 | 0.037 | 0.037 | 1 | 1 | 217 |
| udvolt_buf_1 | 3 | 0.051 | 0.051 | 0.065 | 0.065 | 1 | 3 | 710 |
| udvolt_buf_2 | 4 | 0.041 | 0.041 | 0.048 | 0.045 | 1 | 1 | 272 |
| udvolt_buf_4 | 6 | 0.069 | 0.069 | 0.093 | 0.093 | 1 | 1 | 449 |
| udvolt_nand2_1 | 3 | 0.023 | 0.023 | 0.028 | 0.028 | 1 | 1 | 108 |
| udvolt_nand2_2 | 5 | 0.051 | 0.051 | 0.056 | 0.056 | 1 | 1 | 200 |
| udvolt_nor2_1 | 3 | 0.023 | 0.023 | 0.026 | 0.026 | 1 | 1 | 111 |
| udvolt_nor2_2 | 5 | 0.05 | 0.05 | 0.039 | 0.031 | 1 | 1 | 199 |
| udvolt_mux2_1 | 9 | 0.464 | 0.464 | 0.48 | 0.463 | 1 | 1 | 1005 |
| udvolt_mux2_2 | 9 | 0.667 | 0.667 | 0.751 | 0.692 | 1 | 8 | 4161 |
| udvolt_nand3_1 | 4 | 0.04 | 0.04 | 0.024 | 0.024 | 1 | 1 | 175 |
| udvolt_nand3_2 | 7 | 0.132 | 0.132 | 0.097 | 0.097 | 1 | 1 | 453 |
| udvolt_nor3_1 | 4 | 0.04 | 0.04 | 0.024 | 0.024 | 1 | 1 | 168 |
| udvolt_nor3_2 | 7 | 0.13 | 0.13 | 0.096 | 0.096 | 1 | 1 | 458 |
| udvolt_a21oi_1 | 4 | 0.059 | 0.059 | 0.039 | 0.039 | 1 | 3 | 345 |
| udvolt_a21oi_2 | 7 | 0.13 | 0.13 | 0.099 | 0.099 | 1 | 1 | 528 |
| udvolt_o21ai_1 | 4 | 0.055 | 0.055 | 0.086 | 0.044 | 1 | 3 | 375 |
| udvolt_o21ai_2 | 7 | 0.136 | 0.136 | 0.102 | 0.1 | 1 | 1 | 525 |
| udvolt_and2_1 | 4 | 0.251 | 0.251 | 0.286 | 0.286 | 1 | 18 | 5637 |
| udvolt_and2_2 | 5 | 0.058 | 0.058 | 0.039 | 0.039 | 1 | 1 | 351 |
| udvolt_or2_1 | 4 | 0.282 | 0.282 | 0.365 | 0.316 | 1 | 19 | 6250 |
| udvolt_or2_2 | 5 | 0.055 | 0.055 | 0.08 | 0.08 | 1 | 1 | 346 |
| udvolt_xor2_1 | 7 | 0.335 | 0.335 | 0.681 | 0.678 | 1 | 4 | 2508 |
| udvolt_xnor2_1 | 7 | 0.335 | 0.335 | 0.367 | 0.351 | 1 | 4 | 2552 |
| udvolt_isolo_1 | 5 | 0.061 | 0.061 | 0.043 | 0.043 | 1 | 1 | 439 |
| udvolt_isolo_2 | 6 | 0.106 | 0.106 | 0.091 | 0.09 | 1 | 3 | 1034 |
| udvolt_isohi_1 | 5 | 0.045 | 0.045 | 0.029 | 0.029 | 1 | 1 | 278 |
| udvolt_isohi_2 | 5 | 0.055 | 0.055 | 0.039 | 0.039 | 1 | 1 | 331 |
| udvolt_lsdcvs_en_1 | 41 | 20.037 | 19.79 | 23.363 | 23.359 | 2 | 80 | 357430 |
| udvolt_lsdcvs_en_2 | 43 | 2.802 | 2.481 | 2.448 | 2.434 | 1 | 9 | 30623 |
| udvolt_tiehi | 3 | 0.014 | 0.008 | 0.001 | 0.001 | 1 | 1 | 0 |
| udvolt_tielo | 3 | 0.008 | 0.008 | 0.001 | 0.001 | 1 | 1 | 0 |
| udvolt_tap | 1 | 0.005 | 0.005 | 0.0 | 0.0 | 0 | 0 | 0 |
| udvolt_fill_1 | 1 | 0.003 | 0.003 | 0.0 | 0.0 | 0 | 0 | 0 |
| udvolt_fill_2 | 2 | 0.003 | 0.003 | 0.0 | 0.0 | 0 | 0 | 0 |
| udvolt_fill_4 | 4 | 0.004 | 0.004 | 0.0 | 0.0 | 0 | 0 | 0 |
| udvolt_lsdcvs_1 | 38 | 2.6 | 2.531 | 2.591 | 2.549 | 1 | 10 | 36418 |
| udvolt_lsdcvs_2 | 40 | 2.35 | 2.118 | 2.462 | 2.27 | 1 | 11 | 27227 |
| udvolt_lsdcvs_4 | 42 | 1.871 | 1.738 | 2.28 | 1.895 | 1 | 6 | 19387 |
| udvolt_lscc_1 | 29 | 0.324 | 0.32 | 0.234 | 0.234 | 1 | 1 | 1895 |
| udvolt_lsdiode_1 | 29 | 1.263 | 1.093 | 1.185 | 0.997 | 1 | 7 | 13142 |
| udvolt_lscc_2 | 29 | 0.322 | 0.318 | 0.227 | 0.226 | 1 | 1 | 1881 |
| udvolt_lsdiode_2 | 29 | 0.935 | 0.928 | 0.986 | 0.901 | 1 | 6 | 11723 |
| udvolt_dlxtp_1 | 9 | 6.845 | 6.485 | 8.6 | 7.423 | 2 | 78 | 114008 |
| udvolt_dfxtp_1 | 18 | 31.116 | 29.346 | 30.565 | 26.332 | 3 | 121 | 417776 |

laygo2: 47 cells in 74.3 s wall (71.0 s CPU); slowest udvolt_dfxtp_1 31.116 s.

gdstk: 47 cells in 79.2 s wall (72.7 s CPU); slowest udvolt_dfxtp_1 30.565 s.

Most work: placements tried 3 (udvolt_dfxtp_1, limit 64); routing attempts 121 (udvolt_dfxtp_1, limit 640); maze nodes expanded 417776 (udvolt_dfxtp_1, limit 1300000).

## The block

`udvolt.block.run.run_block` into build/bench/block (the cells of build/cells): **112.3 s wall** (the run's own total 112.3 s; sign-off passed). Steps: views 1.1 s, floorplan 1.1 s, place_route 84.9 s, merge 1.4 s, magic_drc 5.0 s, klayout_drc 9.5 s, lvs 3.4 s, sta 2.0 s, png 3.9 s.

## CI from an empty cache on two cores

`rm -rf /work/x2 && git clone -q /work/main /work/x2 && cd /work/x2 && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`
at 3fea521 (the issue-19 characteriser of bfd489a and its lib/), HOME an empty folder so every cache is
empty, `.venv` made by the run: **green (ci: 1659 passed, 0 failed), 2649 s = 44.1 minutes** from the
clone to the last line (22:15:27 to 22:59:36 UTC), within the specification's 60 minutes on 2 cores
([ci] max_minutes_on_2_cores). Steps (scripts/ci_steps.sh): cells 71 s, drc 298 s, lvs 22 s, sim 52 s,
shifter-accept 463 s, lib 580 s (udvolt_inv_1 and udvolt_lsdcvs_1, characterised on every run, at three
corners; every other entry kept by its key), libcheck 348 s (lint, OpenSTA and the independent
re-simulation of every cell at every corner), pytest 794 s; the venv install the rest. Cores 0 and 1 were
the run's alone, but the other six ran `python -m udvolt bench step` and a second clean-clone CI (below)
at the same time, sharing memory and caches: the figure is what the run took under that load (not
measured on an idle machine).

This is the keys mode, what CI runs on a commit: the committed Liberty keys hold, so only the two cells
above are characterised. reports/ci_cost.md (`python -m udvolt bench ci --from /work/x3 --from /work/x2`)
holds the project's own bound for it, half the specification's (30 minutes): this run is over it
(UNMET.md `ci-minutes keys`).

A commit that changes every cell characterises all of them (UDVOLT_LIB_KEYS=ignore, the every-cell mode):
`HOME=$(mktemp -d) UDVOLT_LIB_KEYS=ignore taskset -c 2,3 bash .ci/run` in a clean clone at the same commit
(/work/x3, beside the run above, the rest of the machine as busy): green, 1659 passed, **9918 s = 165.3
minutes**, over the specification's 60 and over the CI service's 120 (UNMET.md `ci-minutes every-cell`).
The lib step alone took 8227 s: 2827 ngspice decks, 16025 CPU s, of which the level shifters' 281 decks
8104 CPU s (their EN to X and A to X decks at ff/-40 and tt, 110-210 s each) and the logic cells' 2546
decks 7921 CPU s. Before issue 19 (reports/ci_cost.md at 53889a6) the same mode took 35.0 minutes; the
issue-19 characteriser (every side state its own arc, one deck per input slew, settled windows, fine steps)
made it five times longer.
