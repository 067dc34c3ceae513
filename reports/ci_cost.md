# CI cost: `.ci/run` measured and projected to the catalogue

Written by `.venv/bin/python -m udvolt bench ci --from /work/ci_runs/ignore2/udvolt --from /work/ci_runs/keys2/udvolt` from 2 runs (each below names how it was made and its commit). Per step: wall and CPU seconds (user and system of the step's whole process tree), the cores it could use, its exit status (scripts/ci_steps.sh through udvolt.ledger: build/ci/steps.json); the work from the ledger every ngspice and sign-off tool run appends to (build/ci/ledger) and from pytest.xml.

## Summary

Each run's whole `.ci/run` on its cores (venv install included) against its bound: the specification, [ci] max_minutes_on_2_cores (60 min), for a run that characterises every cell; 0.5 x that for a commit that changes no cell (the Liberty keys reused). A run over its bound is a row of UNMET.md (`ci-minutes <mode>`, tests/test_unmet.py).

| run | mode | commit | cores | .ci/run wall s | minutes | bound, minutes | within |
|---|---|---|---|---|---|---|---|
| A | every-cell | 53889a6e74d3 | 2 | 2102 | 35.0 | 60 | yes |
| B | keys | 53889a6e74d3 | 2 | 1235 | 20.6 | 30 | yes |

## Run A: every cell characterised (UDVOLT_LIB_KEYS=ignore)

`UDVOLT_LIB_KEYS=ignore taskset -c 0,1 bash .ci/run` in a clone of 53889a6e74d3 (/work/ci_runs/ignore2/udvolt; HOME an empty folder, UDVOLT_* unset but what is shown): .ci/run 2102 s wall, venv install included, exit status 2. Recorded in /work/ci_runs/ignore2/udvolt/build/ci; 2 cores allowed; the environment that changes the work: UDVOLT_LIB_KEYS=ignore.

| step | exit | wall s | CPU s | CPU / wall | cores | the work behind it |
|---|---|---|---|---|---|---|
| cells | 0 | 59 | 101 | 1.72 | 2 | 47 cells; magic 47 runs, 26 s (26 CPU s) |
| drc | 0 | 281 | 504 | 1.80 | 2 | 47 cells; klayout 1 run, 74 s (92 CPU s); magic 56 runs, 412 s (412 CPU s) |
| lvs | 0 | 21 | 41 | 1.97 | 2 | 47 cells; magic 93 runs, 40 s (39 CPU s); netgen 43 runs, 1 s (1 CPU s) |
| sim | 0 | 47 | 91 | 1.93 | 2 | 47 cells; ngspice 260 decks, 70 CPU s, 458212 time points; magic 40 runs, 18 s (18 CPU s) |
| shifter-accept | 0 | 254 | 493 | 1.94 | 2 | 9 shifters; ngspice 149 decks, 484 CPU s, 2063302 time points; magic 14 runs, 6 s (6 CPU s) |
| lib | 0 | 1034 | 2057 | 1.99 | 2 | 41 Liberty cells x 3 corners; simulated here: 96 of 108 other cell-corners (logic, isolation, tie; tap and fill have no deck) (378 decks, 1171 CPU s), 15 of 15 shifter cell-corners (114 decks, 862 CPU s); ngspice 492 decks, 2033 CPU s, 1251160 time points; magic 41 runs, 20 s (20 CPU s) |
| libcheck | 0 | 41 | 70 | 1.70 | 2 | ngspice 105 decks, 68 CPU s, 242456 time points |
| pytest | 1 | 339 | 670 | 1.98 | 2 | 1552 tests (1 failed, 1551 passed); ngspice 128 decks, 155 CPU s, 885971 time points (1 of the decks printed none: missing, not counted); klayout 30 runs, 120 s (116 CPU s); magic 127 runs, 102 s (88 CPU s); netgen 34 runs, 2 s (1 CPU s); openroad 11 runs, 99 s (99 CPU s); python3 3 runs, 2 s (2 CPU s); sleep 1 run, 0 s (0 CPU s); sta 3 runs, 0 s (0 CPU s) |

Steps together: **2076 s wall (34.6 min)**, 4028 CPU s; the specification, [ci] max_minutes_on_2_cores: 60 min; the CI service's hard limit 120 min.

Tests that did not pass in this run (1): tests.test_unmet::test_ci_minutes_rows_are_the_runs_over_their_bound.

Heaviest 15 tests (seconds from pytest.xml: setup, call and teardown):

| test | s | outcome |
|---|---|---|
| tests.test_block::test_block_routes_and_signs_off | 89.5 | passed |
| tests.test_fanout::test_split_buffer_on_x_makes_its_fanout_burn[tt] | 36.2 | passed |
| tests.test_pin_access::test_openroad_agrees | 25.7 | passed |
| tests.test_synth::test_laygo2_and_gdstk_paths_draw_the_same[udvolt_dfxtp_1] | 15.8 | passed |
| tests.test_sweep_mc::test_reduced_mc | 15.2 | passed |
| tests.test_synth::test_limit_at_a_cells_need[at_need-udvolt_lsdcvs_en_1-placements] | 14.8 | passed |
| tests.test_synth::test_signal_pins_offer_two_access_points[udvolt_dfxtp_1] | 14.6 | passed |
| tests.test_sweep_mc::test_reduced_sweep | 13.4 | passed |
| tests.test_synth::test_laygo2_and_gdstk_paths_draw_the_same[udvolt_lsdcvs_en_1] | 13.4 | passed |
| tests.test_newuser_cells::test_drc_clean_between_taps_both_decks | 13.3 | passed |
| tests.test_synth::test_signal_pins_offer_two_access_points[udvolt_lsdcvs_en_1] | 12.7 | passed |
| tests.test_liberty::test_halved_delay_caught_by_resim[udvolt_lsdcvs_1] | 11.5 | passed |
| tests.test_verify::test_narrowed_spacing_flagged_by_both_decks[li1] | 10.9 | passed |
| tests.test_verify::test_narrowed_spacing_flagged_by_both_decks[met1] | 10.5 | passed |
| tests.test_sweep_mc::test_converts_up_to_vddh[1.8] | 10.3 | passed |

Heaviest 15 ngspice decks (of 1134; time points: the `No. of Data Rows` ngspice printed, summed over the deck's analyses):

| step | deck | wall s | CPU s | time points |
|---|---|---|---|---|
| lib | udvolt_lsdcvs_en_2 ff_n40C_1v95 A->X (EN=1) d (work/lib/udvolt_lsdcvs_en_2/ff_n40C_1v95/arc0d) | 23.0 | 23.0 | 10066 |
| lib | udvolt_lsdcvs_en_1 ff_n40C_1v95 A->X (EN=1) u (work/lib/udvolt_lsdcvs_en_1/ff_n40C_1v95/arc0u) | 22.9 | 22.9 | 9590 |
| lib | udvolt_lsdcvs_4 ff_n40C_1v95 A->X d (work/lib/udvolt_lsdcvs_4/ff_n40C_1v95/arc0d) | 20.7 | 20.7 | 10290 |
| lib | udvolt_lsdcvs_4 ff_n40C_1v95 A->X u (work/lib/udvolt_lsdcvs_4/ff_n40C_1v95/arc0u) | 20.5 | 20.5 | 9541 |
| lib | udvolt_lsdcvs_en_1 ff_n40C_1v95 A->X (EN=1) d (work/lib/udvolt_lsdcvs_en_1/ff_n40C_1v95/arc0d) | 20.4 | 20.4 | 10570 |
| lib | udvolt_lsdcvs_en_2 tt_025C_1v80 EN->X (A=1) u (work/lib/udvolt_lsdcvs_en_2/tt_025C_1v80/arc1u) | 18.5 | 18.5 | 7910 |
| lib | udvolt_lsdcvs_en_2 ff_n40C_1v95 A->X (EN=1) u (work/lib/udvolt_lsdcvs_en_2/ff_n40C_1v95/arc0u) | 18.1 | 18.1 | 8750 |
| lib | udvolt_lsdcvs_en_1 ff_n40C_1v95 EN->X (A=1) u (work/lib/udvolt_lsdcvs_en_1/ff_n40C_1v95/arc1u) | 18.1 | 18.1 | 9086 |
| lib | udvolt_lsdcvs_en_2 ff_n40C_1v95 EN->X (A=1) u (work/lib/udvolt_lsdcvs_en_2/ff_n40C_1v95/arc1u) | 18.1 | 18.1 | 8792 |
| lib | udvolt_a21oi_2 ss_100C_1v60 A2->Y (A1=1,B1=0) (work/lib/udvolt_a21oi_2/ss_100C_1v60/arc1) | 17.7 | 17.7 | 1227 |
| lib | udvolt_lsdcvs_2 ff_n40C_1v95 A->X d (work/lib/udvolt_lsdcvs_2/ff_n40C_1v95/arc0d) | 17.7 | 17.7 | 9177 |
| lib | udvolt_o21ai_2 ss_100C_1v60 A1->Y (A2=0,B1=1) (work/lib/udvolt_o21ai_2/ss_100C_1v60/arc0) | 17.0 | 17.0 | 1227 |
| lib | udvolt_lsdcvs_1 ff_n40C_1v95 A->X u (work/lib/udvolt_lsdcvs_1/ff_n40C_1v95/arc0u) | 16.9 | 16.9 | 9072 |
| lib | udvolt_lsdcvs_1 ff_n40C_1v95 A->X d (work/lib/udvolt_lsdcvs_1/ff_n40C_1v95/arc0d) | 16.8 | 16.8 | 10262 |
| lib | udvolt_nor3_2 tt_025C_1v80 C->Y (A=0,B=0) (work/lib/udvolt_nor3_2/tt_025C_1v80/arc2) | 16.7 | 16.7 | 1387 |

Not in the ledger (their seconds are in their step's, not in its work column): KLayout's PNG renders (udvolt.write.png, cells), OpenSTA (udvolt.verify.sta, libcheck), iverilog (udvolt.characterise.verilog_truth) and the ngspice runs tests start themselves (tests/test_models.py, test_sequential_resim.py, test_verify.py).

### Projection to the catalogue

The catalogue (the specification, [catalogue]): 69 cells (this run: 47), 65 of them in the Liberty (the rivals udvolt_lscc_*, udvolt_lsdiode_* are not), 16 level shifters benched, 8 Liberty corners (liberty_corners and liberty_corners_low_voltage; this run: 3). Each part costs its seconds per unit in this run, on this run's 2 cores, times the catalogue's units: linear, so a part whose work grows faster than its units (the DRC step's abutment array, one row per cell) is low; a low-voltage corner counted as one of today's corners, a sequential cell's Liberty as a logic cell's. A part with no figure in the run has none here.

| step | unit | units in run | s per unit | catalogue units, 3 corners | s | catalogue units, 8 corners | s |
|---|---|---|---|---|---|---|---|
| cells | cell | 47 | 1.25 | 69 | 87 | 69 | 87 |
| drc | cell | 47 | 5.98 | 69 | 412 | 69 | 412 |
| lvs | cell | 47 | 0.44 | 69 | 30 | 69 | 30 |
| sim | cell | 47 | 1.00 | 69 | 69 | 69 | 69 |
| shifter-accept | shifter benched | 9 | 28.24 | 16 | 452 | 16 | 452 |
| lib | logic cell-corner | 108 | 5.45 | 159 | 867 | 424 | 2311 |
| lib | shifter cell-corner | 15 | 28.89 | 36 | 1040 | 96 | 2773 |
| lib | Liberty cell | 41 | 0.30 | 65 | 19 | 65 | 19 |
| libcheck | Liberty cell-corner | 123 | 0.33 | 195 | 65 | 520 | 174 |
| pytest | cell | 47 | 1.71 | 69 | 118 | 69 | 118 |
| pytest | fixed | 1 | 258.24 | 1 | 258 | 1 | 258 |

- catalogue cells at 3 corners: **3418 s (57 min)** for the steps; by step cells 1.4 min, drc 6.9 min, lvs 0.5 min, sim 1.2 min, shifter-accept 7.5 min, lib 32.1 min, libcheck 1.1 min, pytest 6.3 min. Past 60 min: not passed; no step alone. Past 120 min: not passed; no step alone.

- catalogue cells at 8 corners: **6705 s (112 min)** for the steps; by step cells 1.4 min, drc 6.9 min, lvs 0.5 min, sim 1.2 min, shifter-accept 7.5 min, lib 85.1 min, libcheck 2.9 min, pytest 6.3 min. Past 60 min: during lib (the steps before it and lib together); alone past it: lib. Past 120 min: not passed; no step alone.

## Run B: keys reused (UDVOLT_LIB_KEYS unset)

`taskset -c 2,3 bash .ci/run` in a clone of 53889a6e74d3 (/work/ci_runs/keys2/udvolt; HOME an empty folder, UDVOLT_* unset but what is shown): .ci/run 1235 s wall, venv install included, exit status 2. Recorded in /work/ci_runs/keys2/udvolt/build/ci; 2 cores allowed; the environment that changes the work: none.

| step | exit | wall s | CPU s | CPU / wall | cores | the work behind it |
|---|---|---|---|---|---|---|
| cells | 0 | 58 | 104 | 1.79 | 2 | 47 cells; magic 47 runs, 27 s (27 CPU s) |
| drc | 0 | 295 | 535 | 1.81 | 2 | 47 cells; klayout 1 run, 75 s (94 CPU s); magic 56 runs, 440 s (440 CPU s) |
| lvs | 0 | 23 | 45 | 1.97 | 2 | 47 cells; magic 93 runs, 43 s (43 CPU s); netgen 43 runs, 1 s (1 CPU s) |
| sim | 0 | 55 | 106 | 1.93 | 2 | 47 cells; ngspice 260 decks, 82 CPU s, 458212 time points; magic 40 runs, 21 s (21 CPU s) |
| shifter-accept | 0 | 249 | 477 | 1.92 | 2 | 9 shifters; ngspice 149 decks, 465 CPU s, 2063302 time points; magic 14 runs, 8 s (8 CPU s) |
| lib | 0 | 82 | 145 | 1.77 | 2 | 41 Liberty cells x 3 corners; simulated here: 3 of 108 other cell-corners (logic, isolation, tie; tap and fill have no deck) (9 decks, 4 CPU s), 3 of 15 shifter cell-corners (18 decks, 119 CPU s); ngspice 27 decks, 123 CPU s, 70146 time points; magic 41 runs, 21 s (21 CPU s) |
| libcheck | 0 | 54 | 91 | 1.69 | 2 | ngspice 105 decks, 89 CPU s, 242456 time points |
| pytest | 1 | 397 | 780 | 1.96 | 2 | 1552 tests (1 failed, 1551 passed); ngspice 128 decks, 166 CPU s, 885971 time points (1 of the decks printed none: missing, not counted); klayout 30 runs, 141 s (135 CPU s); magic 127 runs, 116 s (100 CPU s); netgen 34 runs, 2 s (1 CPU s); openroad 11 runs, 135 s (134 CPU s); python3 3 runs, 2 s (2 CPU s); sleep 1 run, 0 s (0 CPU s); sta 3 runs, 0 s (0 CPU s) |

Steps together: **1213 s wall (20.2 min)**, 2282 CPU s; the specification, [ci] max_minutes_on_2_cores: 60 min; the CI service's hard limit 120 min.

Tests that did not pass in this run (1): tests.test_unmet::test_ci_minutes_rows_are_the_runs_over_their_bound.

Heaviest 15 tests (seconds from pytest.xml: setup, call and teardown):

| test | s | outcome |
|---|---|---|
| tests.test_block::test_block_routes_and_signs_off | 120.2 | passed |
| tests.test_fanout::test_split_buffer_on_x_makes_its_fanout_burn[tt] | 44.5 | passed |
| tests.test_pin_access::test_openroad_agrees | 29.3 | passed |
| tests.test_synth::test_laygo2_and_gdstk_paths_draw_the_same[udvolt_lsdcvs_en_1] | 19.8 | passed |
| tests.test_synth::test_signal_pins_offer_two_access_points[udvolt_lsdcvs_en_1] | 19.3 | passed |
| tests.test_synth::test_signal_pins_offer_two_access_points[udvolt_dfxtp_1] | 19.0 | passed |
| tests.test_sweep_mc::test_reduced_mc | 18.3 | passed |
| tests.test_synth::test_laygo2_and_gdstk_paths_draw_the_same[udvolt_dfxtp_1] | 16.2 | passed |
| tests.test_synth::test_limit_at_a_cells_need[at_need-udvolt_lsdcvs_en_1-placements] | 15.7 | passed |
| tests.test_newuser_cells::test_drc_clean_between_taps_both_decks | 14.8 | passed |
| tests.test_verify::test_narrowed_spacing_flagged_by_both_decks[li1] | 13.8 | passed |
| tests.test_sweep_mc::test_converts_up_to_vddh[1.2] | 13.5 | passed |
| tests.test_sweep_mc::test_converts_up_to_vddh[1.8] | 12.9 | passed |
| tests.test_verify::test_generated_cell_narrowed_spacing[met1] | 12.8 | passed |
| tests.test_sweep_mc::test_reduced_sweep | 12.5 | passed |

Heaviest 15 ngspice decks (of 669; time points: the `No. of Data Rows` ngspice printed, summed over the deck's analyses):

| step | deck | wall s | CPU s | time points |
|---|---|---|---|---|
| lib | udvolt_lsdcvs_1 ff_n40C_1v95 A->X d (work/lib/udvolt_lsdcvs_1/ff_n40C_1v95/arc0d) | 25.6 | 25.6 | 10262 |
| lib | udvolt_lsdcvs_1 ff_n40C_1v95 A->X u (work/lib/udvolt_lsdcvs_1/ff_n40C_1v95/arc0u) | 17.0 | 17.0 | 9072 |
| lib | udvolt_lsdcvs_1 ss_100C_1v60 A->X d (work/lib/udvolt_lsdcvs_1/ss_100C_1v60/arc0d) | 15.6 | 15.6 | 6139 |
| pytest | udvolt_lsdcvs_1 tt VDDL=0.4 shifter bench 12 mismatch samples (/tmp/pytest-of-root/pytest-55/popen-gw0/test_reduced_mc0/a/udvolt_lsdcvs_1-tt-400mV-51.84fF-nohold-mm20260916+12) | 15.1 | 10.0 | 34950 |
| lib | udvolt_lsdcvs_1 tt_025C_1v80 A->X d (work/lib/udvolt_lsdcvs_1/tt_025C_1v80/arc0d) | 14.9 | 14.9 | 6174 |
| pytest | udvolt_lsdcvs_1 tt fan-out (/tmp/pytest-of-root/pytest-55/popen-gw1/fanout0/b/udvolt_lsdcvs_1-tt-400mV-fo4-51.84fF/fine) | 12.9 | 7.3 | 36238 |
| lib | udvolt_lsdcvs_1 tt_025C_1v80 A->X u (work/lib/udvolt_lsdcvs_1/tt_025C_1v80/arc0u) | 12.8 | 12.8 | 6398 |
| lib | udvolt_lsdcvs_1 ss_100C_1v60 A->X u (work/lib/udvolt_lsdcvs_1/ss_100C_1v60/arc0u) | 12.3 | 12.3 | 6398 |
| shifter-accept | udvolt_lsdcvs_en_1 sf_m25 fan-out (work/shifter/fanout/udvolt_lsdcvs_en_1-sf_m25-400mV-fo4-51.84fF/fine) | 11.7 | 11.7 | 36086 |
| shifter-accept | udvolt_lsdcvs_en_2 tt fan-out (work/shifter/fanout/udvolt_lsdcvs_en_2-tt-400mV-fo4-51.84fF/fine) | 11.4 | 11.4 | 36371 |
| pytest | udvolt_lsdcvs_1 tt VDDL=0.4 shifter bench 12 mismatch samples (/tmp/pytest-of-root/pytest-55/popen-gw0/test_reduced_mc0/a/udvolt_lsdcvs_1-tt-400mV-51.84fF-nohold-mm20260928+12) | 11.2 | 7.7 | 34885 |
| shifter-accept | udvolt_lsdcvs_en_1 tt fan-out (work/shifter/fanout/udvolt_lsdcvs_en_1-tt-400mV-fo4-51.84fF/fine) | 10.8 | 10.8 | 36406 |
| shifter-accept | udvolt_lsdcvs_en_2 ff_m40 fan-out (work/shifter/fanout/udvolt_lsdcvs_en_2-ff_m40-400mV-fo4-51.84fF/fine) | 10.5 | 10.5 | 36347 |
| shifter-accept | udvolt_lsdcvs_4 fs_125 fan-out (work/shifter/fanout/udvolt_lsdcvs_4-fs_125-400mV-fo4-51.84fF/fine) | 10.4 | 10.4 | 35801 |
| shifter-accept | udvolt_lsdcvs_en_2 ss_100 fan-out (work/shifter/fanout/udvolt_lsdcvs_en_2-ss_100-400mV-fo4-51.84fF/fine) | 10.2 | 10.2 | 36207 |

Not in the ledger (their seconds are in their step's, not in its work column): KLayout's PNG renders (udvolt.write.png, cells), OpenSTA (udvolt.verify.sta, libcheck), iverilog (udvolt.characterise.verilog_truth) and the ngspice runs tests start themselves (tests/test_models.py, test_sequential_resim.py, test_verify.py).

### Projection to the catalogue

The catalogue (the specification, [catalogue]): 69 cells (this run: 47), 65 of them in the Liberty (the rivals udvolt_lscc_*, udvolt_lsdiode_* are not), 16 level shifters benched, 8 Liberty corners (liberty_corners and liberty_corners_low_voltage; this run: 3). Each part costs its seconds per unit in this run, on this run's 2 cores, times the catalogue's units: linear, so a part whose work grows faster than its units (the DRC step's abutment array, one row per cell) is low; a low-voltage corner counted as one of today's corners, a sequential cell's Liberty as a logic cell's. A part with no figure in the run has none here. This run reused Liberty keys: its lib parts cost only what the reuse left to simulate (the work column above says how many cell-corners); a clean clone characterising every cell is the mode UDVOLT_LIB_KEYS=ignore.

| step | unit | units in run | s per unit | catalogue units, 3 corners | s | catalogue units, 8 corners | s |
|---|---|---|---|---|---|---|---|
| cells | cell | 47 | 1.24 | 69 | 86 | 69 | 86 |
| drc | cell | 47 | 6.29 | 69 | 434 | 69 | 434 |
| lvs | cell | 47 | 0.48 | 69 | 33 | 69 | 33 |
| sim | cell | 47 | 1.16 | 69 | 80 | 69 | 80 |
| shifter-accept | shifter benched | 9 | 27.64 | 16 | 442 | 16 | 442 |
| lib | logic cell-corner | 108 | 0.02 | 159 | 3 | 424 | 9 |
| lib | shifter cell-corner | 15 | 4.47 | 36 | 161 | 96 | 429 |
| lib | Liberty cell | 41 | 0.31 | 65 | 20 | 65 | 20 |
| libcheck | Liberty cell-corner | 123 | 0.44 | 195 | 85 | 520 | 227 |
| pytest | cell | 47 | 1.93 | 69 | 133 | 69 | 133 |
| pytest | fixed | 1 | 306.70 | 1 | 307 | 1 | 307 |

- catalogue cells at 3 corners: **1784 s (30 min)** for the steps; by step cells 1.4 min, drc 7.2 min, lvs 0.6 min, sim 1.3 min, shifter-accept 7.4 min, lib 3.1 min, libcheck 1.4 min, pytest 7.3 min. Past 60 min: not passed; no step alone. Past 120 min: not passed; no step alone.

- catalogue cells at 8 corners: **2199 s (37 min)** for the steps; by step cells 1.4 min, drc 7.2 min, lvs 0.6 min, sim 1.3 min, shifter-accept 7.4 min, lib 7.6 min, libcheck 3.8 min, pytest 7.3 min. Past 60 min: not passed; no step alone. Past 120 min: not passed; no step alone.

## Liberty: repeatability, and every entry before and after

From `python -m udvolt bench repeat 196bcf1` at 2af7682928b3 (build/bench/liberty_repeat.json, 328 s, on the cores `UDVOLT_JOBS` gave it).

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
| logic value | 6 | 0 | 0.0000 % |  |
| shifter area | 3 | 0 | 0.0000 % |  |
| shifter capacitance | 9 | 0 | 0.0000 % |  |
| shifter cell_fall | 147 | 0 | 0.0000 % |  |
| shifter cell_leakage_power | 3 | 0 | 0.0000 % |  |
| shifter cell_rise | 147 | 0 | 0.0000 % |  |
| shifter fall_power | 147 | 0 | 0.0000 % |  |
| shifter fall_transition | 147 | 0 | 0.0000 % |  |
| shifter input_voltage_range | 6 | 0 | 0.0000 % |  |
| shifter max_capacitance | 3 | 0 | 0.0000 % |  |
| shifter max_transition | 3 | 0 | 0.0000 % |  |
| shifter output_voltage_range | 6 | 0 | 0.0000 % |  |
| shifter rise_power | 147 | 0 | 0.0000 % |  |
| shifter rise_transition | 147 | 0 | 0.0000 % |  |
| shifter value | 6 | 0 | 0.0000 % |  |

**A rounding-only perturbation**: udvolt_inv_1, udvolt_lsdcvs_1, udvolt_lsdcvs_en_1, udvolt_lsdcvs_en_2, udvolt_lsdcvs_2, udvolt_lsdcvs_4 with ngspice's default sparse solver instead of KLU, the decks otherwise the same, against the committed lib/ (what another host's arithmetic may move). From it the tolerances of the check that a fresh entry equals the committed one (libkeys.tolerance): 0.0002 for logic, isolation and tie cells, 1 % for level shifters, 2.5 % for their VDDL input's capacitance.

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
| logic value | 6 | 0 | 0.0000 % |  |
| shifter area | 15 | 0 | 0.0000 % |  |
| shifter capacitance | 63 | 11 | 1.9448 % | ff_n40C_1v95 udvolt_lsdcvs_en_1 pin (A): rise_capacitance, line 40: 0.01594 -> 0.01563 |
| shifter cell_fall | 1029 | 207 | 0.0100 % | ff_n40C_1v95 udvolt_lsdcvs_2 cell_fall (udvolt_delay_7x7): cell_fall, line 76: 1002.1 -> 1002 |
| shifter cell_leakage_power | 15 | 3 | 0.0058 % | ss_100C_1v60 udvolt_lsdcvs_4 cell (udvolt_lsdcvs_4): cell_leakage_power, line 3: 3.432 -> 3.4322 |
| shifter cell_rise | 1029 | 143 | 0.0096 % | ff_n40C_1v95 udvolt_lsdcvs_4 cell_rise (udvolt_delay_7x7): cell_rise, line 59: 83.045 -> 83.053 |
| shifter fall_power | 1113 | 236 | 0.2582 % | ff_n40C_1v95 udvolt_lsdcvs_4 fall_power (udvolt_power_7x7): fall_power, line 112: 0.51373 -> 0.51506 |
| shifter fall_transition | 1029 | 326 | 0.2263 % | tt_025C_1v80 udvolt_lsdcvs_4 fall_transition (udvolt_delay_7x7): fall_transition, line 91: 0.43211 -> 0.43309 |
| shifter input_voltage_range | 30 | 0 | 0.0000 % |  |
| shifter max_capacitance | 15 | 0 | 0.0000 % |  |
| shifter max_transition | 21 | 0 | 0.0000 % |  |
| shifter output_voltage_range | 30 | 0 | 0.0000 % |  |
| shifter rise_power | 1113 | 192 | 0.2378 % | ss_100C_1v60 udvolt_lsdcvs_2 rise_power (udvolt_power_7x7): rise_power, line 107: 0.11777 -> 0.11749 |
| shifter rise_transition | 1029 | 241 | 0.6810 % | ff_n40C_1v95 udvolt_lsdcvs_2 rise_transition (udvolt_delay_7x7): rise_transition, line 69: 0.24064 -> 0.24229 |
| shifter value | 42 | 9 | 0.0182 % | ss_100C_1v60 udvolt_lsdcvs_4 leakage_power (): value, line 10: 1.1007 -> 1.1009 |

**lib/ against lib/ at 196bcf1** (before KLU and the shifters' two-load first run), every entry (`python -m udvolt libdiff 196bcf1 lib`): 87123 entries, 1436 changed, 4 past 1 %, 0 not paired.

| entry kind | entries | changed | largest move | where |
|---|---|---|---|---|
| area | 123 | 0 | 0.0000 % |  |
| capacitance | 213 | 4 | 1.0743 % | tt_025C_1v80 udvolt_lsdcvs_en_2 pin (A): capacitance, line 39: 0.015378 -> 0.015545 |
| cell_fall | 10437 | 204 | 0.0100 % | ff_n40C_1v95 udvolt_lsdcvs_2 cell_fall (udvolt_delay_7x7): cell_fall, line 76: 1002 -> 1002.1 |
| cell_leakage_power | 111 | 8 | 0.0058 % | ss_100C_1v60 udvolt_lsdcvs_4 cell (udvolt_lsdcvs_4): cell_leakage_power, line 3: 3.4322 -> 3.432 |
| cell_rise | 10437 | 133 | 0.0096 % | ff_n40C_1v95 udvolt_lsdcvs_4 cell_rise (udvolt_delay_7x7): cell_rise, line 59: 83.053 -> 83.045 |
| fall_capacitance | 213 | 2 | 1.4879 % | tt_025C_1v80 udvolt_lsdcvs_en_2 pin (A): fall_capacitance, line 41: 0.014036 -> 0.014248 |
| fall_power | 11655 | 287 | 0.2408 % | ff_n40C_1v95 udvolt_lsdcvs_4 fall_power (udvolt_power_7x7): fall_power, line 112: 0.51497 -> 0.51373 |
| fall_transition | 10437 | 377 | 0.3695 % | ff_n40C_1v95 udvolt_lsdcvs_en_1 fall_transition (udvolt_delay_7x7): fall_transition, line 127: 0.29768 -> 0.29658 |
| input_voltage_range | 30 | 0 | 0.0000 % |  |
| max_capacitance | 105 | 0 | 0.0000 % |  |
| max_transition | 213 | 0 | 0.0000 % |  |
| output_voltage_range | 30 | 0 | 0.0000 % |  |
| rise_capacitance | 213 | 5 | 1.9448 % | ff_n40C_1v95 udvolt_lsdcvs_en_1 pin (A): rise_capacitance, line 40: 0.01563 -> 0.01594 |
| rise_power | 11655 | 167 | 0.2378 % | ss_100C_1v60 udvolt_lsdcvs_2 rise_power (udvolt_power_7x7): rise_power, line 107: 0.11749 -> 0.11777 |
| rise_transition | 10437 | 240 | 0.2980 % | ff_n40C_1v95 udvolt_lsdcvs_2 rise_transition (udvolt_delay_7x7): rise_transition, line 66: 0.24087 -> 0.24159 |
| value | 486 | 9 | 0.0182 % | ss_100C_1v60 udvolt_lsdcvs_4 leakage_power (): value, line 10: 1.1009 -> 1.1007 |

Past 1 %, each beside the largest move of its kind under the rounding-only perturbation above (a move within it is as far as the simulator's arithmetic alone moves that kind of entry):

- ff_n40C_1v95 udvolt_lsdcvs_en_1 pin (A): capacitance, line 39: 0.014882 -> 0.015037 (1.03 %); within the rounding-only move of shifter capacitance (1.94 %)
- ff_n40C_1v95 udvolt_lsdcvs_en_1 pin (A): rise_capacitance, line 40: 0.01563 -> 0.01594 (1.94 %); within the rounding-only move of shifter rise_capacitance (1.94 %)
- tt_025C_1v80 udvolt_lsdcvs_en_2 pin (A): capacitance, line 39: 0.015378 -> 0.015545 (1.07 %); within the rounding-only move of shifter capacitance (1.94 %)
- tt_025C_1v80 udvolt_lsdcvs_en_2 pin (A): fall_capacitance, line 41: 0.014036 -> 0.014248 (1.49 %); within the rounding-only move of shifter fall_capacitance (1.94 %)
