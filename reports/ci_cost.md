# CI cost: `.ci/run` measured and projected to the catalogue

Written by `.venv/bin/python -m udvolt bench ci --from build/bench/ci/keys/udvolt --from build/bench/ci/ignore/udvolt --conditions TEXT` from 2 runs (each below names how it was made and its commit). Per step: wall and CPU seconds (user and system of the step's whole process tree), the cores it could use, its exit status (scripts/ci_steps.sh through udvolt.ledger: build/ci/steps.json); the work from the ledger every ngspice and sign-off tool run appends to (build/ci/ledger) and from pytest.xml.

## Summary

Each run's whole `.ci/run` on its cores (venv install included) against its bound: the specification, [ci] max_minutes_on_2_cores (60 min), for a run that characterises every cell; [ci] max_minutes_on_2_cores_keys (30 min) for a commit that changes no cell (the Liberty keys reused). A run over its bound is a row of UNMET.md (`ci-minutes <mode>`, tests/test_unmet.py).

| run | mode | commit | cores | .ci/run wall s | minutes | bound, minutes | within |
|---|---|---|---|---|---|---|---|
| A | keys | 78971d9a456d | 2 | 1942 | 32.4 | 30 | no |
| B | every-cell | c557e3622ac4 | 2 | 3474 | 57.9 | 60 | yes |

**Conditions of the runs.** Run A (keys reused, 78971d9) ran alone on cores 0,1 from 17:35 to 18:08 UTC, after run B (every cell, c557e36) alone on cores 0,1 from 16:32 to 17:30 UTC; nothing else ran on any core during either. The characteriser at c557e36 runs a logic cell at RELTOL 2e-5 and its near-zero energies again (README, 'Energies near zero, run again'): lib's ngspice CPU 3612 s here against 3984 s at 3ea7eaa on a machine 29-33 % slower, not a comparison at one time.

## Run A: keys reused (UDVOLT_LIB_KEYS unset)

`taskset -c 0,1 bash .ci/run` in a clone of 78971d9a456d (/work/main/build/bench/ci/keys/udvolt; HOME an empty folder, UDVOLT_* unset but what is shown): .ci/run 1942 s wall, venv install included, exit status 0. Recorded in /work/main/build/bench/ci/keys/udvolt/build/ci; 2 cores allowed; the environment that changes the work: none.

| step | exit | wall s | CPU s | CPU / wall | cores | the work behind it |
|---|---|---|---|---|---|---|
| cells | 0 | 63 | 105 | 1.67 | 2 | 47 cells; magic 47 runs, 27 s (26 CPU s) |
| drc | 0 | 281 | 508 | 1.81 | 2 | 47 cells; klayout 1 run, 72 s (91 CPU s); magic 56 runs, 417 s (417 CPU s) |
| lvs | 0 | 23 | 44 | 1.95 | 2 | 47 cells; magic 93 runs, 43 s (42 CPU s); netgen 43 runs, 1 s (1 CPU s) |
| sim | 0 | 55 | 107 | 1.92 | 2 | 47 cells; ngspice 260 decks, 73 CPU s, 458223 time points; magic 40 runs, 20 s (18 CPU s) |
| shifter-accept | 0 | 358 | 694 | 1.94 | 2 | 9 shifters; ngspice 149 decks, 636 CPU s, 2865136 time points; magic 14 runs, 6 s (6 CPU s) |
| lib | 0 | 118 | 200 | 1.69 | 2 | 41 Liberty cells x 3 corners; simulated here: 3 of 108 other cell-corners (logic, isolation, tie; tap and fill have no deck) (12 decks, 9 CPU s), 3 of 15 shifter cell-corners (6 decks, 156 CPU s); ngspice 18 decks, 165 CPU s, 940650 time points; magic 41 runs, 19 s (17 CPU s) |
| libcheck | 0 | 480 | 955 | 1.99 | 2 | ngspice 323 decks, 861 CPU s, 559954 time points |
| pytest | 0 | 539 | 1059 | 1.97 | 2 | 1814 tests (1814 passed); ngspice 197 decks, 301 CPU s, 3617548 time points (1 of the decks printed none: missing, not counted); klayout 30 runs, 149 s (131 CPU s); magic 132 runs, 121 s (94 CPU s); netgen 34 runs, 3 s (2 CPU s); openroad 12 runs, 68 s (79 CPU s); python3 3 runs, 2 s (1 CPU s); sleep 1 run, 0 s (0 CPU s); sta 3 runs, 0 s (0 CPU s) |

Steps together: **1917 s wall (31.9 min)**, 3672 CPU s; the specification, [ci] max_minutes_on_2_cores: 60 min; the CI service's hard limit 120 min.

Heaviest 15 tests (seconds from pytest.xml: setup, call and teardown):

| test | s | outcome |
|---|---|---|
| tests.test_fanout::test_split_buffer_on_x_makes_its_fanout_burn[tt] | 72.2 | passed |
| tests.test_block::test_block_routes_and_signs_off | 64.7 | passed |
| tests.test_engine::test_lib_on_an_existing_cluster_matches_the_embedded_one | 48.5 | passed |
| tests.test_engine::test_a_worker_killed_mid_run_loses_nothing | 29.4 | passed |
| tests.test_libresim::test_correct_library_passes | 28.6 | passed |
| tests.test_synth::test_signal_pins_offer_two_access_points[udvolt_lsdcvs_en_1] | 24.5 | passed |
| tests.test_synth::test_limit_at_a_cells_need[at_need-udvolt_lsdcvs_en_1-placements] | 22.2 | passed |
| tests.test_pin_access::test_openroad_agrees | 21.9 | passed |
| tests.test_synth::test_laygo2_and_gdstk_paths_draw_the_same[udvolt_dfxtp_1] | 20.9 | passed |
| tests.test_sweep_mc::test_reduced_sweep | 18.3 | passed |
| tests.test_newuser_cells::test_drc_clean_between_taps_both_decks | 18.2 | passed |
| tests.test_synth::test_laygo2_and_gdstk_paths_draw_the_same[udvolt_lsdcvs_en_1] | 18.1 | passed |
| tests.test_sweep_mc::test_reduced_mc | 17.4 | passed |
| tests.test_synth::test_signal_pins_offer_two_access_points[udvolt_dfxtp_1] | 17.0 | passed |
| tests.test_sweep_mc::test_converts_up_to_vddh[1.2] | 16.6 | passed |

Heaviest 15 ngspice decks (of 947; time points: the `No. of Data Rows` ngspice printed, summed over the deck's analyses):

| step | deck | wall s | CPU s | time points |
|---|---|---|---|---|
| libcheck | libresim udvolt_lsdcvs_en_1 ss_100C_1v60 max (work/libresim/udvolt_lsdcvs_en_1/ss_100C_1v60/max0) | 74.1 | 71.0 | 28118 |
| libcheck | libresim udvolt_lsdcvs_en_1 tt_025C_1v80 max (work/libresim/udvolt_lsdcvs_en_1/tt_025C_1v80/max0) | 67.3 | 61.6 | 28107 |
| libcheck | libresim udvolt_lsdcvs_en_2 ss_100C_1v60 min (work/libresim/udvolt_lsdcvs_en_2/ss_100C_1v60/min0) | 59.9 | 57.3 | 28233 |
| libcheck | libresim udvolt_lsdcvs_en_1 ss_100C_1v60 min (work/libresim/udvolt_lsdcvs_en_1/ss_100C_1v60/min0) | 56.3 | 52.6 | 28211 |
| libcheck | libresim udvolt_lsdcvs_en_2 ss_100C_1v60 max (work/libresim/udvolt_lsdcvs_en_2/ss_100C_1v60/max0) | 56.2 | 54.3 | 28070 |
| libcheck | libresim udvolt_lsdcvs_en_1 tt_025C_1v80 min (work/libresim/udvolt_lsdcvs_en_1/tt_025C_1v80/min0) | 55.6 | 54.1 | 28199 |
| lib | udvolt_lsdcvs_1 ff_n40C_1v95 tables (work/engine/local/0/lib/udvolt_lsdcvs_1/ff_n40C_1v95/tables) | 50.6 | 48.7 | 172875 |
| lib | udvolt_lsdcvs_1 tt_025C_1v80 tables (work/engine/local/1/lib/udvolt_lsdcvs_1/tt_025C_1v80/tables) | 47.1 | 47.0 | 164364 |
| lib | udvolt_lsdcvs_1 ss_100C_1v60 tables (work/engine/local/1/lib/udvolt_lsdcvs_1/ss_100C_1v60/tables) | 46.4 | 43.1 | 155780 |
| libcheck | libresim udvolt_lsdcvs_en_1 ff_n40C_1v95 max (work/libresim/udvolt_lsdcvs_en_1/ff_n40C_1v95/max0) | 36.1 | 33.2 | 8999 |
| libcheck | libresim udvolt_lsdcvs_en_2 ff_n40C_1v95 max (work/libresim/udvolt_lsdcvs_en_2/ff_n40C_1v95/max0) | 26.5 | 25.6 | 8937 |
| libcheck | libresim udvolt_lsdcvs_en_2 tt_025C_1v80 max (work/libresim/udvolt_lsdcvs_en_2/tt_025C_1v80/max0) | 26.2 | 23.0 | 8883 |
| shifter-accept | udvolt_lsdcvs_en_2 sf_m25 fan-out (work/shifter/fanout/udvolt_lsdcvs_en_2-sf_m25-400mV-fo4-51.84fF/fine) | 24.0 | 23.2 | 60740 |
| libcheck | libresim udvolt_lsdcvs_en_1 ff_n40C_1v95 min (work/libresim/udvolt_lsdcvs_en_1/ff_n40C_1v95/min0) | 23.4 | 21.1 | 9052 |
| libcheck | libresim udvolt_lsdcvs_en_2 ff_n40C_1v95 min (work/libresim/udvolt_lsdcvs_en_2/ff_n40C_1v95/min0) | 23.2 | 23.1 | 9059 |

Not in the ledger (their seconds are in their step's, not in its work column): KLayout's PNG renders (udvolt.write.png, cells), OpenSTA (udvolt.verify.sta, libcheck), iverilog (udvolt.characterise.verilog_truth) and the ngspice runs tests start themselves (tests/test_models.py, test_sequential_resim.py, test_verify.py).

### Projection to the catalogue

The catalogue (the specification, [catalogue]): 69 cells (this run: 47), 65 of them in the Liberty (the rivals udvolt_lscc_*, udvolt_lsdiode_* are not), 16 level shifters benched, 8 Liberty corners (liberty_corners and liberty_corners_low_voltage; this run: 3). Each part costs its seconds per unit in this run, on this run's 2 cores, times the catalogue's units: linear, so a part whose work grows faster than its units (the DRC step's abutment array, one row per cell) is low; a low-voltage corner counted as one of today's corners, a sequential cell's Liberty as a logic cell's. A part with no figure in the run has none here. This run reused Liberty keys: its lib parts cost only what the reuse left to simulate (the work column above says how many cell-corners); a clean clone characterising every cell is the mode UDVOLT_LIB_KEYS=ignore.

| step | unit | units in run | s per unit | catalogue units, 3 corners | s | catalogue units, 8 corners | s |
|---|---|---|---|---|---|---|---|
| cells | cell | 47 | 1.34 | 69 | 93 | 69 | 93 |
| drc | cell | 47 | 5.97 | 69 | 412 | 69 | 412 |
| lvs | cell | 47 | 0.48 | 69 | 33 | 69 | 33 |
| sim | cell | 47 | 1.18 | 69 | 81 | 69 | 81 |
| shifter-accept | shifter benched | 9 | 39.73 | 16 | 636 | 16 | 636 |
| lib | logic cell-corner | 108 | 0.05 | 159 | 8 | 424 | 21 |
| lib | shifter cell-corner | 15 | 6.14 | 36 | 221 | 96 | 589 |
| lib | Liberty cell | 41 | 0.50 | 65 | 33 | 65 | 33 |
| libcheck | Liberty cell-corner | 123 | 3.90 | 195 | 761 | 520 | 2029 |
| pytest | cell | 47 | 2.49 | 69 | 172 | 69 | 172 |
| pytest | fixed | 1 | 421.85 | 1 | 422 | 1 | 422 |

- catalogue cells at 3 corners: **2872 s (48 min)** for the steps; by step cells 1.5 min, drc 6.9 min, lvs 0.6 min, sim 1.4 min, shifter-accept 10.6 min, lib 4.4 min, libcheck 12.7 min, pytest 9.9 min. Past 60 min: not passed; no step alone. Past 120 min: not passed; no step alone.

- catalogue cells at 8 corners: **4522 s (75 min)** for the steps; by step cells 1.5 min, drc 6.9 min, lvs 0.6 min, sim 1.4 min, shifter-accept 10.6 min, lib 10.7 min, libcheck 33.8 min, pytest 9.9 min. Past 60 min: during libcheck (the steps before it and libcheck together); no step alone. Past 120 min: not passed; no step alone.

### Liberty: ngspice CPU per cell-corner

No figure: this run characterised 3 logic and 3 level-shifter cell-corners (a run with the Liberty keys reused simulates only what changed; the mode UDVOLT_LIB_KEYS=ignore characterises every cell).

## Run B: every cell characterised (UDVOLT_LIB_KEYS=ignore)

`UDVOLT_LIB_KEYS=ignore taskset -c 0,1 bash .ci/run` in a clone of c557e3622ac4 (/work/main/build/bench/ci/ignore/udvolt; HOME an empty folder, UDVOLT_* unset but what is shown): .ci/run 3474 s wall, venv install included, exit status 0. Recorded in /work/main/build/bench/ci/ignore/udvolt/build/ci; 2 cores allowed; the environment that changes the work: UDVOLT_LIB_KEYS=ignore.

| step | exit | wall s | CPU s | CPU / wall | cores | the work behind it |
|---|---|---|---|---|---|---|
| cells | 0 | 45 | 74 | 1.64 | 2 | 47 cells; magic 47 runs, 17 s (16 CPU s) |
| drc | 0 | 200 | 367 | 1.84 | 2 | 47 cells; klayout 1 run, 44 s (56 CPU s); magic 56 runs, 311 s (310 CPU s) |
| lvs | 0 | 15 | 30 | 1.97 | 2 | 47 cells; magic 93 runs, 29 s (29 CPU s); netgen 43 runs, 1 s (1 CPU s) |
| sim | 0 | 45 | 85 | 1.89 | 2 | 47 cells; ngspice 260 decks, 61 CPU s, 458223 time points; magic 40 runs, 15 s (14 CPU s) |
| shifter-accept | 0 | 354 | 692 | 1.95 | 2 | 9 shifters; ngspice 149 decks, 636 CPU s, 2865136 time points; magic 14 runs, 5 s (5 CPU s) |
| lib | 0 | 1940 | 3866 | 1.99 | 2 | 41 Liberty cells x 3 corners; simulated here: 96 of 108 other cell-corners (logic, isolation, tie; tap and fill have no deck) (348 decks, 2134 CPU s), 15 of 15 shifter cell-corners (33 decks, 1477 CPU s); ngspice 381 decks, 3612 CPU s, 38831842 time points; magic 41 runs, 17 s (16 CPU s) |
| libcheck | 0 | 419 | 834 | 1.99 | 2 | ngspice 323 decks, 758 CPU s, 559954 time points |
| pytest | 0 | 436 | 862 | 1.98 | 2 | 1814 tests (1814 passed); ngspice 197 decks, 232 CPU s, 3617548 time points (1 of the decks printed none: missing, not counted); klayout 30 runs, 123 s (107 CPU s); magic 132 runs, 104 s (82 CPU s); netgen 34 runs, 3 s (2 CPU s); openroad 12 runs, 69 s (69 CPU s); python3 3 runs, 2 s (1 CPU s); sleep 1 run, 0 s (0 CPU s); sta 3 runs, 0 s (0 CPU s) |

Steps together: **3455 s wall (57.6 min)**, 6810 CPU s; the specification, [ci] max_minutes_on_2_cores: 60 min; the CI service's hard limit 120 min.

Heaviest 15 tests (seconds from pytest.xml: setup, call and teardown):

| test | s | outcome |
|---|---|---|
| tests.test_block::test_block_routes_and_signs_off | 62.5 | passed |
| tests.test_fanout::test_split_buffer_on_x_makes_its_fanout_burn[tt] | 60.0 | passed |
| tests.test_engine::test_lib_on_an_existing_cluster_matches_the_embedded_one | 35.9 | passed |
| tests.test_synth::test_laygo2_and_gdstk_paths_draw_the_same[udvolt_dfxtp_1] | 30.1 | passed |
| tests.test_libresim::test_correct_library_passes | 23.7 | passed |
| tests.test_engine::test_a_worker_killed_mid_run_loses_nothing | 22.0 | passed |
| tests.test_pin_access::test_openroad_agrees | 21.7 | passed |
| tests.test_synth::test_limit_at_a_cells_need[at_need-udvolt_lsdcvs_en_1-placements] | 15.9 | passed |
| tests.test_synth::test_signal_pins_offer_two_access_points[udvolt_dfxtp_1] | 15.4 | passed |
| tests.test_newuser_cells::test_drc_clean_between_taps_both_decks | 12.9 | passed |
| tests.test_sweep_mc::test_reduced_mc | 12.7 | passed |
| tests.test_synth::test_laygo2_and_gdstk_paths_draw_the_same[udvolt_lsdcvs_en_1] | 12.5 | passed |
| tests.test_libkeys::test_lib_step_keeps_what_its_keys_allow_and_characterises_the_rest | 11.9 | passed |
| tests.test_sweep_mc::test_converts_up_to_vddh[1.8] | 11.8 | passed |
| tests.test_synth::test_signal_pins_offer_two_access_points[udvolt_lsdcvs_en_1] | 11.5 | passed |

Heaviest 15 ngspice decks (of 1310; time points: the `No. of Data Rows` ngspice printed, summed over the deck's analyses):

| step | deck | wall s | CPU s | time points |
|---|---|---|---|---|
| lib | udvolt_lsdcvs_en_2 ss_100C_1v60 tables (work/engine/local/1/lib/udvolt_lsdcvs_en_2/ss_100C_1v60/tables) | 147.1 | 140.1 | 396369 |
| lib | udvolt_lsdcvs_en_1 tt_025C_1v80 tables (work/engine/local/1/lib/udvolt_lsdcvs_en_1/tt_025C_1v80/tables) | 144.7 | 139.4 | 414890 |
| lib | udvolt_lsdcvs_en_1 ff_n40C_1v95 tables (work/engine/local/1/lib/udvolt_lsdcvs_en_1/ff_n40C_1v95/tables) | 141.6 | 135.4 | 368920 |
| lib | udvolt_lsdcvs_en_1 ss_100C_1v60 tables (work/engine/local/0/lib/udvolt_lsdcvs_en_1/ss_100C_1v60/tables) | 140.1 | 133.5 | 408340 |
| lib | udvolt_lsdcvs_en_2 tt_025C_1v80 tables (work/engine/local/0/lib/udvolt_lsdcvs_en_2/tt_025C_1v80/tables) | 139.5 | 130.2 | 357304 |
| lib | udvolt_lsdcvs_en_2 ff_n40C_1v95 tables (work/engine/local/0/lib/udvolt_lsdcvs_en_2/ff_n40C_1v95/tables) | 138.2 | 130.0 | 356275 |
| libcheck | libresim udvolt_lsdcvs_en_1 tt_025C_1v80 max (work/libresim/udvolt_lsdcvs_en_1/tt_025C_1v80/max0) | 65.6 | 58.5 | 28107 |
| libcheck | libresim udvolt_lsdcvs_en_1 ss_100C_1v60 min (work/libresim/udvolt_lsdcvs_en_1/ss_100C_1v60/min0) | 64.2 | 61.3 | 28211 |
| libcheck | libresim udvolt_lsdcvs_en_1 tt_025C_1v80 min (work/libresim/udvolt_lsdcvs_en_1/tt_025C_1v80/min0) | 63.0 | 60.6 | 28199 |
| lib | udvolt_lsdcvs_4 tt_025C_1v80 tables (work/engine/local/0/lib/udvolt_lsdcvs_4/tt_025C_1v80/tables) | 61.8 | 60.5 | 166924 |
| libcheck | libresim udvolt_lsdcvs_en_1 ss_100C_1v60 max (work/libresim/udvolt_lsdcvs_en_1/ss_100C_1v60/max0) | 60.3 | 60.0 | 28118 |
| lib | udvolt_lsdcvs_4 ff_n40C_1v95 tables (work/engine/local/0/lib/udvolt_lsdcvs_4/ff_n40C_1v95/tables) | 59.4 | 59.2 | 173003 |
| lib | udvolt_lsdcvs_4 ss_100C_1v60 tables (work/engine/local/1/lib/udvolt_lsdcvs_4/ss_100C_1v60/tables) | 58.5 | 52.8 | 153703 |
| lib | udvolt_mux2_1 tt_025C_1v80 tables (work/engine/local/0/lib/udvolt_mux2_1/tt_025C_1v80/tables) | 58.4 | 55.0 | 663910 |
| lib | udvolt_mux2_1 ss_100C_1v60 tables (work/engine/local/1/lib/udvolt_mux2_1/ss_100C_1v60/tables) | 57.1 | 53.7 | 657454 |

Not in the ledger (their seconds are in their step's, not in its work column): KLayout's PNG renders (udvolt.write.png, cells), OpenSTA (udvolt.verify.sta, libcheck), iverilog (udvolt.characterise.verilog_truth) and the ngspice runs tests start themselves (tests/test_models.py, test_sequential_resim.py, test_verify.py).

### Projection to the catalogue

The catalogue (the specification, [catalogue]): 69 cells (this run: 47), 65 of them in the Liberty (the rivals udvolt_lscc_*, udvolt_lsdiode_* are not), 16 level shifters benched, 8 Liberty corners (liberty_corners and liberty_corners_low_voltage; this run: 3). Each part costs its seconds per unit in this run, on this run's 2 cores, times the catalogue's units: linear, so a part whose work grows faster than its units (the DRC step's abutment array, one row per cell) is low; a low-voltage corner counted as one of today's corners, a sequential cell's Liberty as a logic cell's. A part with no figure in the run has none here.

| step | unit | units in run | s per unit | catalogue units, 3 corners | s | catalogue units, 8 corners | s |
|---|---|---|---|---|---|---|---|
| cells | cell | 47 | 0.96 | 69 | 66 | 69 | 66 |
| drc | cell | 47 | 4.25 | 69 | 293 | 69 | 293 |
| lvs | cell | 47 | 0.33 | 69 | 23 | 69 | 23 |
| sim | cell | 47 | 0.95 | 69 | 66 | 69 | 66 |
| shifter-accept | shifter benched | 9 | 39.36 | 16 | 630 | 16 | 630 |
| lib | logic cell-corner | 108 | 9.92 | 159 | 1577 | 424 | 4206 |
| lib | shifter cell-corner | 15 | 49.44 | 36 | 1780 | 96 | 4746 |
| lib | Liberty cell | 41 | 3.11 | 65 | 202 | 65 | 202 |
| libcheck | Liberty cell-corner | 123 | 3.41 | 195 | 664 | 520 | 1772 |
| pytest | cell | 47 | 1.88 | 69 | 130 | 69 | 130 |
| pytest | fixed | 1 | 347.78 | 1 | 348 | 1 | 348 |

- catalogue cells at 3 corners: **5779 s (96 min)** for the steps; by step cells 1.1 min, drc 4.9 min, lvs 0.4 min, sim 1.1 min, shifter-accept 10.5 min, lib 59.3 min, libcheck 11.1 min, pytest 8.0 min. Past 60 min: during lib (the steps before it and lib together); no step alone. Past 120 min: not passed; no step alone.

- catalogue cells at 8 corners: **12481 s (208 min)** for the steps; by step cells 1.1 min, drc 4.9 min, lvs 0.4 min, sim 1.1 min, shifter-accept 10.5 min, lib 152.6 min, libcheck 29.5 min, pytest 8.0 min. Past 60 min: during lib (the steps before it and lib together); alone past it: lib. Past 120 min: during lib (the steps before it and lib together); alone past it: lib.

### Liberty: ngspice CPU per cell-corner

| kind | before: CPU s per cell-corner (3fea521, run A of that report) | this run: cell-corners | CPU s | per cell-corner |
|---|---|---|---|---|
| logic, isolation, tie | 82.5 (7921 s / 96) | 96 | 2134 | 22.2 |
| level shifter | 540.3 (8104 s / 15) | 15 | 1477 | 98.5 |
| sequential (projected: none characterised yet) | - | - | - | 22.2 (a logic cell-corner's) |

- Every-cell lib, today's cells at 3 corners: **3612 CPU s** of ngspice (bound 3200; before 16025); **past it**.
- The longest single cell-corner task: udvolt_lsdcvs_en_2 at ss_100C_1v60, 174 CPU s.
- The catalogue (53 logic cells, 7 of them sequential, and 12 level shifters in the Liberty) at its 8 corners: 5.24 CPU-hours at this run's rates (a low-voltage corner counted as one of today's; its microsecond edges cost more), 157 min of wall time on 2 cores, 19.7 min on a 16-worker cluster (the CPU over the workers, at least the longest task).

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
