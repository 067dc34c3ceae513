# CI cost: `.ci/run` measured and projected to the catalogue

Written by `.venv/bin/python -m udvolt bench ci --from build/bench/ci/clean/udvolt --from build/bench/ci/ignore/udvolt` from 2 runs (each below names how it was made and its commit). Per step: wall and CPU seconds (user and system of the step's whole process tree), the cores it could use, its exit status (scripts/ci_steps.sh through udvolt.ledger: build/ci/steps.json); the work from the ledger every ngspice and sign-off tool run appends to (build/ci/ledger) and from pytest.xml.

## Summary

Each run's whole `.ci/run` on its cores (venv install included) against its bound: the specification, [ci] max_minutes_on_2_cores (60 min), for a run that characterises every cell; [ci] max_minutes_on_2_cores_keys (30 min) for a commit that changes no cell (the Liberty keys reused). A run over its bound is a row of UNMET.md (`ci-minutes <mode>`, tests/test_unmet.py).

| run | mode | commit | cores | .ci/run wall s | minutes | bound, minutes | within |
|---|---|---|---|---|---|---|---|
| A | keys | 9719393bb6d0 | 2 | 1515 | 25.3 | 30 | yes |
| B | every-cell | 9719393bb6d0 | 2 | 3092 | 51.5 | 60 | yes |

## Run A: keys reused (UDVOLT_LIB_KEYS unset)

`taskset -c 0,1 bash .ci/run` in a clone of 9719393bb6d0 (/work/main/build/bench/ci/clean/udvolt; HOME an empty folder, UDVOLT_* unset but what is shown): .ci/run 1515 s wall, venv install included, exit status 2. Recorded in /work/main/build/bench/ci/clean/udvolt/build/ci; 2 cores allowed; the environment that changes the work: none.

| step | exit | wall s | CPU s | CPU / wall | cores | the work behind it |
|---|---|---|---|---|---|---|
| cells | 0 | 40 | 67 | 1.66 | 2 | 47 cells; magic 47 runs, 15 s (14 CPU s) |
| drc | 0 | 177 | 325 | 1.83 | 2 | 47 cells; klayout 1 run, 41 s (53 CPU s); magic 56 runs, 272 s (272 CPU s) |
| lvs | 0 | 14 | 28 | 1.94 | 2 | 47 cells; magic 93 runs, 27 s (26 CPU s); netgen 43 runs, 1 s (1 CPU s) |
| sim | 0 | 41 | 79 | 1.92 | 2 | 47 cells; ngspice 260 decks, 58 CPU s, 458223 time points; magic 40 runs, 13 s (12 CPU s) |
| shifter-accept | 0 | 323 | 629 | 1.95 | 2 | 9 shifters; ngspice 149 decks, 592 CPU s, 2865136 time points; magic 14 runs, 4 s (4 CPU s) |
| lib | 0 | 113 | 191 | 1.69 | 2 | 41 Liberty cells x 3 corners; simulated here: 3 of 108 other cell-corners (logic, isolation, tie; tap and fill have no deck) (9 decks, 7 CPU s), 3 of 15 shifter cell-corners (6 decks, 158 CPU s); ngspice 15 decks, 165 CPU s, 868622 time points; magic 41 runs, 15 s (14 CPU s) |
| libcheck | 0 | 433 | 861 | 1.99 | 2 | ngspice 323 decks, 784 CPU s, 559954 time points |
| pytest | 1 | 355 | 700 | 1.97 | 2 | 1767 tests (1 failed, 1766 passed); ngspice 169 decks, 189 CPU s, 2925201 time points (1 of the decks printed none: missing, not counted); klayout 30 runs, 101 s (89 CPU s); magic 132 runs, 80 s (66 CPU s); netgen 34 runs, 2 s (2 CPU s); openroad 12 runs, 73 s (71 CPU s); python3 3 runs, 1 s (1 CPU s); sleep 1 run, 0 s (0 CPU s); sta 3 runs, 0 s (0 CPU s) |

Steps together: **1497 s wall (25.0 min)**, 2879 CPU s; the specification, [ci] max_minutes_on_2_cores: 60 min; the CI service's hard limit 120 min.

Tests that did not pass in this run (1): tests.test_unmet::test_lib_cpu_row_is_the_every_cell_run_over_its_bound.

Heaviest 15 tests (seconds from pytest.xml: setup, call and teardown):

| test | s | outcome |
|---|---|---|
| tests.test_block::test_block_routes_and_signs_off | 62.2 | passed |
| tests.test_fanout::test_split_buffer_on_x_makes_its_fanout_burn[tt] | 45.6 | passed |
| tests.test_pin_access::test_openroad_agrees | 24.2 | passed |
| tests.test_engine::test_lib_on_an_existing_cluster_matches_the_embedded_one | 23.2 | passed |
| tests.test_libresim::test_correct_library_passes | 21.3 | passed |
| tests.test_engine::test_a_worker_killed_mid_run_loses_nothing | 15.8 | passed |
| tests.test_synth::test_laygo2_and_gdstk_paths_draw_the_same[udvolt_dfxtp_1] | 14.4 | passed |
| tests.test_synth::test_signal_pins_offer_two_access_points[udvolt_dfxtp_1] | 13.6 | passed |
| tests.test_sweep_mc::test_reduced_sweep | 13.2 | passed |
| tests.test_sweep_mc::test_reduced_mc | 13.1 | passed |
| tests.test_newuser_cells::test_drc_clean_between_taps_both_decks | 12.0 | passed |
| tests.test_synth::test_signal_pins_offer_two_access_points[udvolt_lsdcvs_en_1] | 11.8 | passed |
| tests.test_synth::test_laygo2_and_gdstk_paths_draw_the_same[udvolt_lsdcvs_en_1] | 11.4 | passed |
| tests.test_sweep_mc::test_converts_up_to_vddh[1.2] | 10.2 | passed |
| tests.test_synth::test_limit_at_a_cells_need[at_need-udvolt_lsdcvs_en_1-placements] | 10.1 | passed |

Heaviest 15 ngspice decks (of 916; time points: the `No. of Data Rows` ngspice printed, summed over the deck's analyses):

| step | deck | wall s | CPU s | time points |
|---|---|---|---|---|
| libcheck | libresim udvolt_lsdcvs_en_1 tt_025C_1v80 max (work/libresim/udvolt_lsdcvs_en_1/tt_025C_1v80/max0) | 76.2 | 68.9 | 28107 |
| libcheck | libresim udvolt_lsdcvs_en_2 ss_100C_1v60 min (work/libresim/udvolt_lsdcvs_en_2/ss_100C_1v60/min0) | 68.1 | 66.7 | 28233 |
| libcheck | libresim udvolt_lsdcvs_en_2 ss_100C_1v60 max (work/libresim/udvolt_lsdcvs_en_2/ss_100C_1v60/max0) | 66.2 | 64.3 | 28070 |
| libcheck | libresim udvolt_lsdcvs_en_1 ss_100C_1v60 min (work/libresim/udvolt_lsdcvs_en_1/ss_100C_1v60/min0) | 64.1 | 58.9 | 28211 |
| libcheck | libresim udvolt_lsdcvs_en_1 tt_025C_1v80 min (work/libresim/udvolt_lsdcvs_en_1/tt_025C_1v80/min0) | 62.4 | 59.5 | 28199 |
| lib | udvolt_lsdcvs_1 ff_n40C_1v95 tables (work/engine/local/1/lib/udvolt_lsdcvs_1/ff_n40C_1v95/tables) | 53.7 | 50.7 | 188770 |
| libcheck | libresim udvolt_lsdcvs_en_1 ss_100C_1v60 max (work/libresim/udvolt_lsdcvs_en_1/ss_100C_1v60/max0) | 52.5 | 51.9 | 28118 |
| lib | udvolt_lsdcvs_1 tt_025C_1v80 tables (work/engine/local/0/lib/udvolt_lsdcvs_1/tt_025C_1v80/tables) | 50.4 | 49.7 | 179273 |
| lib | udvolt_lsdcvs_1 ss_100C_1v60 tables (work/engine/local/0/lib/udvolt_lsdcvs_1/ss_100C_1v60/tables) | 42.7 | 42.7 | 168554 |
| libcheck | libresim udvolt_lsdcvs_en_2 tt_025C_1v80 max (work/libresim/udvolt_lsdcvs_en_2/tt_025C_1v80/max0) | 24.8 | 21.8 | 8883 |
| libcheck | libresim udvolt_lsdcvs_en_1 ff_n40C_1v95 max (work/libresim/udvolt_lsdcvs_en_1/ff_n40C_1v95/max0) | 23.3 | 20.7 | 8999 |
| libcheck | libresim udvolt_lsdcvs_en_1 ff_n40C_1v95 min (work/libresim/udvolt_lsdcvs_en_1/ff_n40C_1v95/min0) | 23.2 | 21.0 | 9052 |
| libcheck | libresim udvolt_lsdcvs_en_2 tt_025C_1v80 min (work/libresim/udvolt_lsdcvs_en_2/tt_025C_1v80/min0) | 22.1 | 22.1 | 9028 |
| libcheck | libresim udvolt_lsdcvs_en_2 ff_n40C_1v95 max (work/libresim/udvolt_lsdcvs_en_2/ff_n40C_1v95/max0) | 19.6 | 19.4 | 8937 |
| libcheck | libresim udvolt_lsdcvs_en_2 ff_n40C_1v95 min (work/libresim/udvolt_lsdcvs_en_2/ff_n40C_1v95/min0) | 18.9 | 18.7 | 9059 |

Not in the ledger (their seconds are in their step's, not in its work column): KLayout's PNG renders (udvolt.write.png, cells), OpenSTA (udvolt.verify.sta, libcheck), iverilog (udvolt.characterise.verilog_truth) and the ngspice runs tests start themselves (tests/test_models.py, test_sequential_resim.py, test_verify.py).

### Projection to the catalogue

The catalogue (the specification, [catalogue]): 69 cells (this run: 47), 65 of them in the Liberty (the rivals udvolt_lscc_*, udvolt_lsdiode_* are not), 16 level shifters benched, 8 Liberty corners (liberty_corners and liberty_corners_low_voltage; this run: 3). Each part costs its seconds per unit in this run, on this run's 2 cores, times the catalogue's units: linear, so a part whose work grows faster than its units (the DRC step's abutment array, one row per cell) is low; a low-voltage corner counted as one of today's corners, a sequential cell's Liberty as a logic cell's. A part with no figure in the run has none here. This run reused Liberty keys: its lib parts cost only what the reuse left to simulate (the work column above says how many cell-corners); a clean clone characterising every cell is the mode UDVOLT_LIB_KEYS=ignore.

| step | unit | units in run | s per unit | catalogue units, 3 corners | s | catalogue units, 8 corners | s |
|---|---|---|---|---|---|---|---|
| cells | cell | 47 | 0.86 | 69 | 59 | 69 | 59 |
| drc | cell | 47 | 3.77 | 69 | 260 | 69 | 260 |
| lvs | cell | 47 | 0.30 | 69 | 21 | 69 | 21 |
| sim | cell | 47 | 0.88 | 69 | 60 | 69 | 60 |
| shifter-accept | shifter benched | 9 | 35.87 | 16 | 574 | 16 | 574 |
| lib | logic cell-corner | 108 | 0.04 | 159 | 6 | 424 | 15 |
| lib | shifter cell-corner | 15 | 6.27 | 36 | 226 | 96 | 601 |
| lib | Liberty cell | 41 | 0.38 | 65 | 24 | 65 | 24 |
| libcheck | Liberty cell-corner | 123 | 3.52 | 195 | 686 | 520 | 1830 |
| pytest | cell | 47 | 1.48 | 69 | 102 | 69 | 102 |
| pytest | fixed | 1 | 285.66 | 1 | 286 | 1 | 286 |

- catalogue cells at 3 corners: **2305 s (38 min)** for the steps; by step cells 1.0 min, drc 4.3 min, lvs 0.3 min, sim 1.0 min, shifter-accept 9.6 min, lib 4.3 min, libcheck 11.4 min, pytest 6.5 min. Past 60 min: not passed; no step alone. Past 120 min: not passed; no step alone.

- catalogue cells at 8 corners: **3834 s (64 min)** for the steps; by step cells 1.0 min, drc 4.3 min, lvs 0.3 min, sim 1.0 min, shifter-accept 9.6 min, lib 10.7 min, libcheck 30.5 min, pytest 6.5 min. Past 60 min: during pytest (the steps before it and pytest together); no step alone. Past 120 min: not passed; no step alone.

### Liberty: ngspice CPU per cell-corner

No figure: this run characterised 3 logic and 3 level-shifter cell-corners (a run with the Liberty keys reused simulates only what changed; the mode UDVOLT_LIB_KEYS=ignore characterises every cell).

## Run B: every cell characterised (UDVOLT_LIB_KEYS=ignore)

`UDVOLT_LIB_KEYS=ignore taskset -c 0,1 bash .ci/run` in a clone of 9719393bb6d0 (/work/main/build/bench/ci/ignore/udvolt; HOME an empty folder, UDVOLT_* unset but what is shown): .ci/run 3092 s wall, venv install included, exit status 2. Recorded in /work/main/build/bench/ci/ignore/udvolt/build/ci; 2 cores allowed; the environment that changes the work: UDVOLT_LIB_KEYS=ignore.

| step | exit | wall s | CPU s | CPU / wall | cores | the work behind it |
|---|---|---|---|---|---|---|
| cells | 0 | 42 | 70 | 1.66 | 2 | 47 cells; magic 47 runs, 15 s (15 CPU s) |
| drc | 0 | 202 | 370 | 1.83 | 2 | 47 cells; klayout 1 run, 47 s (60 CPU s); magic 56 runs, 310 s (310 CPU s) |
| lvs | 0 | 18 | 36 | 1.97 | 2 | 47 cells; magic 93 runs, 35 s (34 CPU s); netgen 43 runs, 1 s (1 CPU s) |
| sim | 0 | 50 | 96 | 1.92 | 2 | 47 cells; ngspice 260 decks, 68 CPU s, 458223 time points; magic 40 runs, 17 s (15 CPU s) |
| shifter-accept | 0 | 309 | 602 | 1.95 | 2 | 9 shifters; ngspice 149 decks, 563 CPU s, 2865136 time points; magic 14 runs, 5 s (5 CPU s) |
| lib | 0 | 1692 | 3372 | 1.99 | 2 | 41 Liberty cells x 3 corners; simulated here: 96 of 108 other cell-corners (logic, isolation, tie; tap and fill have no deck) (290 decks, 1767 CPU s), 15 of 15 shifter cell-corners (33 decks, 1431 CPU s); ngspice 323 decks, 3197 CPU s, 36677206 time points; magic 41 runs, 16 s (15 CPU s) |
| libcheck | 0 | 381 | 759 | 1.99 | 2 | ngspice 323 decks, 696 CPU s, 559954 time points |
| pytest | 1 | 377 | 742 | 1.97 | 2 | 1767 tests (1 failed, 1766 passed); ngspice 169 decks, 195 CPU s, 2925201 time points (1 of the decks printed none: missing, not counted); klayout 30 runs, 101 s (90 CPU s); magic 132 runs, 81 s (67 CPU s); netgen 34 runs, 2 s (2 CPU s); openroad 12 runs, 89 s (89 CPU s); python3 3 runs, 1 s (1 CPU s); sleep 1 run, 0 s (0 CPU s); sta 3 runs, 0 s (0 CPU s) |

Steps together: **3073 s wall (51.2 min)**, 6047 CPU s; the specification, [ci] max_minutes_on_2_cores: 60 min; the CI service's hard limit 120 min.

Tests that did not pass in this run (1): tests.test_unmet::test_lib_cpu_row_is_the_every_cell_run_over_its_bound.

Heaviest 15 tests (seconds from pytest.xml: setup, call and teardown):

| test | s | outcome |
|---|---|---|
| tests.test_block::test_block_routes_and_signs_off | 81.6 | passed |
| tests.test_fanout::test_split_buffer_on_x_makes_its_fanout_burn[tt] | 46.6 | passed |
| tests.test_engine::test_lib_on_an_existing_cluster_matches_the_embedded_one | 22.9 | passed |
| tests.test_synth::test_laygo2_and_gdstk_paths_draw_the_same[udvolt_dfxtp_1] | 20.2 | passed |
| tests.test_pin_access::test_openroad_agrees | 19.9 | passed |
| tests.test_libresim::test_correct_library_passes | 17.9 | passed |
| tests.test_synth::test_signal_pins_offer_two_access_points[udvolt_dfxtp_1] | 15.7 | passed |
| tests.test_engine::test_a_worker_killed_mid_run_loses_nothing | 14.7 | passed |
| tests.test_sweep_mc::test_reduced_mc | 14.3 | passed |
| tests.test_newuser_cells::test_drc_clean_between_taps_both_decks | 13.1 | passed |
| tests.test_synth::test_signal_pins_offer_two_access_points[udvolt_lsdcvs_en_1] | 12.0 | passed |
| tests.test_synth::test_limit_at_a_cells_need[at_need-udvolt_lsdcvs_en_1-placements] | 11.8 | passed |
| tests.test_synth::test_laygo2_and_gdstk_paths_draw_the_same[udvolt_lsdcvs_en_1] | 11.7 | passed |
| tests.test_sweep_mc::test_converts_up_to_vddh[1.8] | 10.7 | passed |
| tests.test_sweep_mc::test_converts_up_to_vddh[1.2] | 10.1 | passed |

Heaviest 15 ngspice decks (of 1224; time points: the `No. of Data Rows` ngspice printed, summed over the deck's analyses):

| step | deck | wall s | CPU s | time points |
|---|---|---|---|---|
| lib | udvolt_lsdcvs_en_1 ss_100C_1v60 tables (work/engine/local/0/lib/udvolt_lsdcvs_en_1/ss_100C_1v60/tables) | 147.9 | 141.0 | 449273 |
| lib | udvolt_lsdcvs_en_1 tt_025C_1v80 tables (work/engine/local/1/lib/udvolt_lsdcvs_en_1/tt_025C_1v80/tables) | 137.7 | 134.2 | 456882 |
| lib | udvolt_lsdcvs_en_1 ff_n40C_1v95 tables (work/engine/local/1/lib/udvolt_lsdcvs_en_1/ff_n40C_1v95/tables) | 134.9 | 131.7 | 401701 |
| lib | udvolt_lsdcvs_en_2 ff_n40C_1v95 tables (work/engine/local/0/lib/udvolt_lsdcvs_en_2/ff_n40C_1v95/tables) | 130.4 | 123.4 | 390647 |
| lib | udvolt_lsdcvs_en_2 ss_100C_1v60 tables (work/engine/local/1/lib/udvolt_lsdcvs_en_2/ss_100C_1v60/tables) | 127.0 | 124.5 | 435929 |
| lib | udvolt_lsdcvs_en_2 tt_025C_1v80 tables (work/engine/local/0/lib/udvolt_lsdcvs_en_2/tt_025C_1v80/tables) | 125.3 | 117.2 | 391314 |
| lib | udvolt_lsdcvs_4 ff_n40C_1v95 tables (work/engine/local/0/lib/udvolt_lsdcvs_4/ff_n40C_1v95/tables) | 63.7 | 62.2 | 188902 |
| lib | udvolt_lsdcvs_2 ss_100C_1v60 tables (work/engine/local/0/lib/udvolt_lsdcvs_2/ss_100C_1v60/tables) | 61.2 | 58.8 | 169902 |
| lib | udvolt_mux2_2 ff_n40C_1v95 tables (work/engine/local/1/lib/udvolt_mux2_2/ff_n40C_1v95/tables) | 60.9 | 56.4 | 763455 |
| lib | udvolt_mux2_2 tt_025C_1v80 tables (work/engine/local/1/lib/udvolt_mux2_2/tt_025C_1v80/tables) | 60.8 | 57.0 | 768896 |
| lib | udvolt_mux2_1 ss_100C_1v60 tables (work/engine/local/1/lib/udvolt_mux2_1/ss_100C_1v60/tables) | 59.4 | 56.2 | 769742 |
| lib | udvolt_lsdcvs_2 tt_025C_1v80 tables (work/engine/local/1/lib/udvolt_lsdcvs_2/tt_025C_1v80/tables) | 59.0 | 54.8 | 183269 |
| lib | udvolt_mux2_1 tt_025C_1v80 tables (work/engine/local/0/lib/udvolt_mux2_1/tt_025C_1v80/tables) | 58.8 | 58.3 | 772533 |
| lib | udvolt_lsdcvs_4 tt_025C_1v80 tables (work/engine/local/0/lib/udvolt_lsdcvs_4/tt_025C_1v80/tables) | 58.3 | 56.9 | 182093 |
| lib | udvolt_lsdcvs_2 ff_n40C_1v95 tables (work/engine/local/1/lib/udvolt_lsdcvs_2/ff_n40C_1v95/tables) | 57.6 | 54.5 | 190249 |

Not in the ledger (their seconds are in their step's, not in its work column): KLayout's PNG renders (udvolt.write.png, cells), OpenSTA (udvolt.verify.sta, libcheck), iverilog (udvolt.characterise.verilog_truth) and the ngspice runs tests start themselves (tests/test_models.py, test_sequential_resim.py, test_verify.py).

### Projection to the catalogue

The catalogue (the specification, [catalogue]): 69 cells (this run: 47), 65 of them in the Liberty (the rivals udvolt_lscc_*, udvolt_lsdiode_* are not), 16 level shifters benched, 8 Liberty corners (liberty_corners and liberty_corners_low_voltage; this run: 3). Each part costs its seconds per unit in this run, on this run's 2 cores, times the catalogue's units: linear, so a part whose work grows faster than its units (the DRC step's abutment array, one row per cell) is low; a low-voltage corner counted as one of today's corners, a sequential cell's Liberty as a logic cell's. A part with no figure in the run has none here.

| step | unit | units in run | s per unit | catalogue units, 3 corners | s | catalogue units, 8 corners | s |
|---|---|---|---|---|---|---|---|
| cells | cell | 47 | 0.90 | 69 | 62 | 69 | 62 |
| drc | cell | 47 | 4.31 | 69 | 297 | 69 | 297 |
| lvs | cell | 47 | 0.39 | 69 | 27 | 69 | 27 |
| sim | cell | 47 | 1.06 | 69 | 73 | 69 | 73 |
| shifter-accept | shifter benched | 9 | 34.35 | 16 | 550 | 16 | 550 |
| lib | logic cell-corner | 108 | 8.21 | 159 | 1305 | 424 | 3481 |
| lib | shifter cell-corner | 15 | 47.86 | 36 | 1723 | 96 | 4594 |
| lib | Liberty cell | 41 | 2.13 | 65 | 139 | 65 | 139 |
| libcheck | Liberty cell-corner | 123 | 3.10 | 195 | 605 | 520 | 1612 |
| pytest | cell | 47 | 1.62 | 69 | 112 | 69 | 112 |
| pytest | fixed | 1 | 301.08 | 1 | 301 | 1 | 301 |

- catalogue cells at 3 corners: **5194 s (87 min)** for the steps; by step cells 1.0 min, drc 5.0 min, lvs 0.5 min, sim 1.2 min, shifter-accept 9.2 min, lib 52.8 min, libcheck 10.1 min, pytest 6.9 min. Past 60 min: during lib (the steps before it and lib together); no step alone. Past 120 min: not passed; no step alone.

- catalogue cells at 8 corners: **11248 s (187 min)** for the steps; by step cells 1.0 min, drc 5.0 min, lvs 0.5 min, sim 1.2 min, shifter-accept 9.2 min, lib 136.9 min, libcheck 26.9 min, pytest 6.9 min. Past 60 min: during lib (the steps before it and lib together); alone past it: lib. Past 120 min: during lib (the steps before it and lib together); alone past it: lib.

### Liberty: ngspice CPU per cell-corner

| kind | before: CPU s per cell-corner (3fea521, run A of that report) | this run: cell-corners | CPU s | per cell-corner |
|---|---|---|---|---|
| logic, isolation, tie | 82.5 (7921 s / 96) | 96 | 1767 | 18.4 |
| level shifter | 540.3 (8104 s / 15) | 15 | 1431 | 95.4 |
| sequential (projected: none characterised yet) | - | - | - | 18.4 (a logic cell-corner's) |

- Every-cell lib, today's cells at 3 corners: **3197 CPU s** of ngspice (bound 3200; before 16025); within it.
- The longest single cell-corner task: udvolt_lsdcvs_en_1 at ss_100C_1v60, 172 CPU s.
- The catalogue (53 logic cells, 7 of them sequential, and 12 level shifters in the Liberty) at its 8 corners: 4.71 CPU-hours at this run's rates (a low-voltage corner counted as one of today's; its microsecond edges cost more), 141 min of wall time on 2 cores, 17.7 min on a 16-worker cluster (the CPU over the workers, at least the longest task).

## Liberty: repeatability, and every entry before and after

From `python -m udvolt bench repeat 196bcf1` at 14f0d96513ea (build/bench/liberty_repeat.json, 278 s, on the cores `UDVOLT_JOBS` gave it).

**The same decks again** (udvolt_inv_1, udvolt_lsdcvs_1, every corner, no deck cache) against the committed lib/:

| cell kind, entry kind | entries | changed | largest move | where |
|---|---|---|---|---|
| logic area | 3 | 0 | 0.0000 % |  |
| logic capacitance | 9 | 0 | 0.0000 % |  |
| logic cell_fall | 147 | 0 | 0.0000 % |  |
| logic cell_leakage_power | 3 | 0 | 0.0000 % |  |
| logic cell_rise | 147 | 0 | 0.0000 % |  |
| logic fall_power | 147 | 0 | 0.0000 % |  |
| logic fall_transition | 147 | 0 | 0.0000 % |  |
| logic max_capacitance | 3 | 0 | 0.0000 % |  |
| logic max_transition | 3 | 0 | 0.0000 % |  |
| logic rise_power | 147 | 0 | 0.0000 % |  |
| logic rise_transition | 147 | 0 | 0.0000 % |  |
| logic udvolt_history_ns | 3 | 0 | 0.0000 % |  |
| logic value | 6 | 0 | 0.0000 % |  |
| shifter area | 3 | 0 | 0.0000 % |  |
| shifter capacitance | 9 | 0 | 0.0000 % |  |
| shifter cell_fall | 147 | 12 | 0.0097 % | ff_n40C_1v95 udvolt_lsdcvs_1 cell_fall (udvolt_delay_7x7): cell_fall, line 78: 1028 -> 1027.9 |
| shifter cell_leakage_power | 3 | 0 | 0.0000 % |  |
| shifter cell_rise | 147 | 21 | 0.0087 % | ss_100C_1v60 udvolt_lsdcvs_1 cell_rise (udvolt_delay_7x7): cell_rise, line 54: 115.12 -> 115.13 |
| shifter fall_power | 147 | 67 | 0.0118 % | ff_n40C_1v95 udvolt_lsdcvs_1 fall_power (udvolt_power_7x7): fall_power, line 119: 2.5365 -> 2.5362 |
| shifter fall_transition | 147 | 124 | 0.0398 % | ss_100C_1v60 udvolt_lsdcvs_1 fall_transition (udvolt_delay_7x7): fall_transition, line 92: 0.3769 -> 0.37705 |
| shifter input_voltage_range | 6 | 0 | 0.0000 % |  |
| shifter max_capacitance | 3 | 1 | 0.0258 % | ss_100C_1v60 udvolt_lsdcvs_1 pin (X): max_capacitance, line 46: 0.1161 -> 0.11607 |
| shifter max_transition | 3 | 0 | 0.0000 % |  |
| shifter output_voltage_range | 6 | 0 | 0.0000 % |  |
| shifter rise_power | 147 | 72 | 0.1372 % | ss_100C_1v60 udvolt_lsdcvs_1 rise_power (udvolt_power_7x7): rise_power, line 106: 0.21143 -> 0.21114 |
| shifter rise_transition | 147 | 138 | 0.1680 % | ss_100C_1v60 udvolt_lsdcvs_1 rise_transition (udvolt_delay_7x7): rise_transition, line 65: 0.5764 -> 0.57737 |
| shifter udvolt_history_ns | 3 | 0 | 0.0000 % |  |
| shifter value | 6 | 0 | 0.0000 % |  |

**A rounding-only perturbation**: udvolt_inv_1, udvolt_lsdcvs_1, udvolt_lsdcvs_en_1, udvolt_lsdcvs_en_2, udvolt_lsdcvs_2, udvolt_lsdcvs_4 with ngspice's default sparse solver instead of KLU, the decks otherwise the same, against the committed lib/ (what another host's arithmetic may move). From it the tolerances of the check that a fresh entry equals the committed one (libkeys.tolerance): 0.0002 for logic, isolation and tie cells, 1 % for level shifters, 2.5 % for their VDDL input's capacitance.

| cell kind, entry kind | entries | changed | largest move | where |
|---|---|---|---|---|
| logic area | 3 | 0 | 0.0000 % |  |
| logic capacitance | 9 | 0 | 0.0000 % |  |
| logic cell_fall | 147 | 65 | 0.0207 % | ff_n40C_1v95 udvolt_inv_1 cell_fall (udvolt_delay_7x7): cell_fall, line 70: 0.33887 -> 0.33894 |
| logic cell_leakage_power | 3 | 0 | 0.0000 % |  |
| logic cell_rise | 147 | 70 | 0.0189 % | tt_025C_1v80 udvolt_inv_1 cell_rise (udvolt_delay_7x7): cell_rise, line 47: 1.0583 -> 1.0581 |
| logic fall_power | 147 | 36 | 0.0571 % | ff_n40C_1v95 udvolt_inv_1 fall_power (udvolt_power_7x7): fall_power, line 106: -1.3992e-05 -> -1.4e-05 |
| logic fall_transition | 147 | 67 | 0.0606 % | ss_100C_1v60 udvolt_inv_1 fall_transition (udvolt_delay_7x7): fall_transition, line 80: 0.1816 -> 0.18149 |
| logic max_capacitance | 3 | 0 | 0.0000 % |  |
| logic max_transition | 3 | 0 | 0.0000 % |  |
| logic rise_power | 147 | 20 | 0.0031 % | ss_100C_1v60 udvolt_inv_1 rise_power (udvolt_power_7x7): rise_power, line 94: 0.0063972 -> 0.0063974 |
| logic rise_transition | 147 | 74 | 0.0403 % | ss_100C_1v60 udvolt_inv_1 rise_transition (udvolt_delay_7x7): rise_transition, line 58: 0.14883 -> 0.14877 |
| logic udvolt_history_ns | 3 | 0 | 0.0000 % |  |
| logic value | 6 | 2 | 0.0011 % | tt_025C_1v80 udvolt_inv_1 leakage_power (): value, line 7: 0.00020495 -> 0.00020493 |
| shifter area | 15 | 0 | 0.0000 % |  |
| shifter capacitance | 63 | 3 | 0.0065 % | ss_100C_1v60 udvolt_lsdcvs_4 pin (A): capacitance, line 32: 0.015448 -> 0.015449 |
| shifter cell_fall | 1029 | 108 | 0.0099 % | tt_025C_1v80 udvolt_lsdcvs_en_1 cell_fall (udvolt_delay_7x7): cell_fall, line 198: 1.0092 -> 1.0091 |
| shifter cell_leakage_power | 15 | 6 | 0.0109 % | ss_100C_1v60 udvolt_lsdcvs_en_1 cell (udvolt_lsdcvs_en_1): cell_leakage_power, line 4: 1.8426 -> 1.8428 |
| shifter cell_rise | 1029 | 121 | 0.0087 % | ss_100C_1v60 udvolt_lsdcvs_1 cell_rise (udvolt_delay_7x7): cell_rise, line 58: 115.16 -> 115.17 |
| shifter fall_power | 1113 | 498 | 0.1577 % | ff_n40C_1v95 udvolt_lsdcvs_en_1 fall_power (udvolt_power_7x7): fall_power, line 239: 0.1583 -> 0.15855 |
| shifter fall_transition | 1029 | 829 | 0.0854 % | ss_100C_1v60 udvolt_lsdcvs_4 fall_transition (udvolt_delay_7x7): fall_transition, line 92: 0.72637 -> 0.72575 |
| shifter input_voltage_range | 30 | 0 | 0.0000 % |  |
| shifter max_capacitance | 15 | 6 | 0.0839 % | tt_025C_1v80 udvolt_lsdcvs_1 pin (X): max_capacitance, line 46: 0.15501 -> 0.15488 |
| shifter max_transition | 21 | 0 | 0.0000 % |  |
| shifter output_voltage_range | 30 | 0 | 0.0000 % |  |
| shifter rise_power | 1113 | 778 | 4.6512 % | ss_100C_1v60 udvolt_lsdcvs_en_2 rise_power (udvolt_power_in_7): rise_power, line 53: 6.56e-06 -> 6.88e-06 |
| shifter rise_transition | 1029 | 880 | 0.1663 % | ss_100C_1v60 udvolt_lsdcvs_1 rise_transition (udvolt_delay_7x7): rise_transition, line 65: 0.5764 -> 0.57736 |
| shifter udvolt_history_ns | 15 | 0 | 0.0000 % |  |
| shifter value | 42 | 18 | 0.0317 % | ss_100C_1v60 udvolt_lsdcvs_en_1 leakage_power (): value, line 11: 2.2095 -> 2.2102 |

**lib/ against lib/ at 196bcf1** (before KLU and the shifters' two-load first run), every entry (`python -m udvolt libdiff 196bcf1 lib`): 24 entries, 5 changed, 0 past 1 %, 105 not paired.

| entry kind | entries | changed | largest move | where |
|---|---|---|---|---|
| area | 18 | 0 | 0.0000 % |  |
| cell_leakage_power | 6 | 5 | 0.0031 % | ss_100C_1v60 udvolt_tielo cell (udvolt_tielo): cell_leakage_power, line 3: 4.4409e-08 -> -1.1102e-08 |
