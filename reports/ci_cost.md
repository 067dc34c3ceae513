# CI cost: `.ci/run` measured and projected to the catalogue

Written by `.venv/bin/python -m udvolt bench ci --from /work/x3 --from /work/x2` from 2 runs (each below names how it was made and its commit). Per step: wall and CPU seconds (user and system of the step's whole process tree), the cores it could use, its exit status (scripts/ci_steps.sh through udvolt.ledger: build/ci/steps.json); the work from the ledger every ngspice and sign-off tool run appends to (build/ci/ledger) and from pytest.xml.

## Summary

Each run's whole `.ci/run` on its cores (venv install included) against its bound: the specification, [ci] max_minutes_on_2_cores (60 min), for a run that characterises every cell; 0.5 x that for a commit that changes no cell (the Liberty keys reused). A run over its bound is a row of UNMET.md (`ci-minutes <mode>`, tests/test_unmet.py).

| run | mode | commit | cores | .ci/run wall s | minutes | bound, minutes | within |
|---|---|---|---|---|---|---|---|
| A | every-cell | 3fea5214b76c | 2 | 9918 | 165.3 | 60 | no |
| B | keys | 3fea5214b76c | 2 | 2649 | 44.1 | 30 | no |

## Run A: every cell characterised (UDVOLT_LIB_KEYS=ignore)

`UDVOLT_LIB_KEYS=ignore taskset -c 2,3 bash .ci/run` in a clone of 3fea5214b76c (/work/x3; HOME an empty folder, UDVOLT_* unset but what is shown): .ci/run 9918 s wall, venv install included, exit status 0. Recorded in /work/x3/build/ci; 2 cores allowed; the environment that changes the work: UDVOLT_LIB_KEYS=ignore.

| step | exit | wall s | CPU s | CPU / wall | cores | the work behind it |
|---|---|---|---|---|---|---|
| cells | 0 | 69 | 113 | 1.64 | 2 | 47 cells; magic 47 runs, 21 s (20 CPU s) |
| drc | 0 | 301 | 541 | 1.80 | 2 | 47 cells; klayout 1 run, 70 s (89 CPU s); magic 56 runs, 459 s (452 CPU s) |
| lvs | 0 | 22 | 43 | 1.92 | 2 | 47 cells; magic 93 runs, 43 s (41 CPU s); netgen 43 runs, 1 s (1 CPU s) |
| sim | 0 | 53 | 101 | 1.89 | 2 | 47 cells; ngspice 260 decks, 80 CPU s, 458223 time points; magic 40 runs, 18 s (18 CPU s) |
| shifter-accept | 0 | 469 | 875 | 1.87 | 2 | 9 shifters; ngspice 149 decks, 864 CPU s, 2865136 time points; magic 14 runs, 6 s (6 CPU s) |
| lib | 0 | 8227 | 16070 | 1.95 | 2 | 41 Liberty cells x 3 corners; simulated here: 96 of 108 other cell-corners (logic, isolation, tie; tap and fill have no deck) (2546 decks, 7921 CPU s), 15 of 15 shifter cell-corners (281 decks, 8104 CPU s); ngspice 2827 decks, 16025 CPU s, 7562437 time points; magic 41 runs, 26 s (25 CPU s) |
| libcheck | 0 | 207 | 411 | 1.98 | 2 | ngspice 335 decks, 399 CPU s, 113172 time points |
| pytest | 0 | 545 | 1073 | 1.97 | 2 | 1652 tests (1652 passed); ngspice 312 decks, 329 CPU s, 1347767 time points (1 of the decks printed none: missing, not counted); klayout 30 runs, 155 s (148 CPU s); magic 131 runs, 117 s (101 CPU s); netgen 34 runs, 2 s (1 CPU s); openroad 12 runs, 152 s (155 CPU s); python3 3 runs, 2 s (1 CPU s); sleep 1 run, 0 s (0 CPU s); sta 3 runs, 0 s (0 CPU s) |

Steps together: **9893 s wall (164.9 min)**, 19225 CPU s; the specification, [ci] max_minutes_on_2_cores: 60 min; the CI service's hard limit 120 min.

Heaviest 15 tests (seconds from pytest.xml: setup, call and teardown):

| test | s | outcome |
|---|---|---|
| tests.test_block::test_block_routes_and_signs_off | 131.7 | passed |
| tests.test_fanout::test_split_buffer_on_x_makes_its_fanout_burn[tt] | 67.5 | passed |
| tests.test_pin_access::test_openroad_agrees | 43.1 | passed |
| tests.test_synth::test_laygo2_and_gdstk_paths_draw_the_same[udvolt_dfxtp_1] | 28.5 | passed |
| tests.test_synth::test_limit_at_a_cells_need[at_need-udvolt_lsdcvs_en_1-placements] | 26.7 | passed |
| tests.test_synth::test_signal_pins_offer_two_access_points[udvolt_dfxtp_1] | 24.8 | passed |
| tests.test_synth::test_laygo2_and_gdstk_paths_draw_the_same[udvolt_lsdcvs_en_1] | 23.4 | passed |
| tests.test_sweep_mc::test_reduced_mc | 21.6 | passed |
| tests.test_libkeys::test_lib_step_without_keys_characterises_everything | 18.9 | passed |
| tests.test_synth::test_signal_pins_offer_two_access_points[udvolt_lsdcvs_en_1] | 18.7 | passed |
| tests.test_newuser_cells::test_drc_clean_between_taps_both_decks | 18.1 | passed |
| tests.test_libkeys::test_lib_step_fails_on_a_committed_entry_off_by_more_than_repeatability | 17.5 | passed |
| tests.test_sweep_mc::test_reduced_sweep | 15.9 | passed |
| tests.test_libkeys::test_lib_step_keeps_what_its_keys_allow_and_characterises_the_rest | 15.1 | passed |
| tests.test_libkeys::test_lib_step_fails_without_committed_files | 15.0 | passed |

Heaviest 15 ngspice decks (of 3883; time points: the `No. of Data Rows` ngspice printed, summed over the deck's analyses):

| step | deck | wall s | CPU s | time points |
|---|---|---|---|---|
| lib | udvolt_lsdcvs_en_1 ff_n40C_1v95 EN->X (A=1) d (work/lib/udvolt_lsdcvs_en_1/ff_n40C_1v95/arc1d) | 211.2 | 211.1 | 35980 |
| lib | udvolt_lsdcvs_en_1 ff_n40C_1v95 EN->X (A=1) u (work/lib/udvolt_lsdcvs_en_1/ff_n40C_1v95/arc1u) | 150.7 | 150.7 | 29365 |
| lib | udvolt_lsdcvs_en_1 ff_n40C_1v95 A->X (EN=1) d (work/lib/udvolt_lsdcvs_en_1/ff_n40C_1v95/arc0d) | 150.0 | 149.9 | 25931 |
| lib | udvolt_lsdcvs_en_2 ff_n40C_1v95 A->X (EN=1) u (work/lib/udvolt_lsdcvs_en_2/ff_n40C_1v95/arc0u) | 141.1 | 141.1 | 25921 |
| lib | udvolt_lsdcvs_en_2 ff_n40C_1v95 EN->X (A=1) d (work/lib/udvolt_lsdcvs_en_2/ff_n40C_1v95/arc1d) | 139.9 | 139.9 | 37695 |
| lib | udvolt_lsdcvs_en_1 tt_025C_1v80 EN->X (A=1) d (work/lib/udvolt_lsdcvs_en_1/tt_025C_1v80/arc1d) | 138.6 | 138.6 | 30695 |
| lib | udvolt_lsdcvs_en_1 ff_n40C_1v95 A->X (EN=1) u (work/lib/udvolt_lsdcvs_en_1/ff_n40C_1v95/arc0u) | 131.2 | 131.2 | 26060 |
| lib | udvolt_lsdcvs_en_1 tt_025C_1v80 A->X (EN=1) d (work/lib/udvolt_lsdcvs_en_1/tt_025C_1v80/arc0d) | 122.3 | 122.3 | 26208 |
| lib | udvolt_lsdcvs_en_1 tt_025C_1v80 A->X (EN=1) u (work/lib/udvolt_lsdcvs_en_1/tt_025C_1v80/arc0u) | 121.7 | 121.7 | 26236 |
| lib | udvolt_lsdcvs_en_1 tt_025C_1v80 EN->X (A=1) u (work/lib/udvolt_lsdcvs_en_1/tt_025C_1v80/arc1u) | 117.8 | 117.8 | 27776 |
| lib | udvolt_lsdcvs_4 tt_025C_1v80 A->X u (work/lib/udvolt_lsdcvs_4/tt_025C_1v80/arc0u) | 116.4 | 116.4 | 24493 |
| lib | udvolt_lsdcvs_4 ff_n40C_1v95 A->X u (work/lib/udvolt_lsdcvs_4/ff_n40C_1v95/arc0u) | 114.8 | 114.8 | 25725 |
| lib | udvolt_lsdcvs_en_2 ff_n40C_1v95 A->X (EN=1) d (work/lib/udvolt_lsdcvs_en_2/ff_n40C_1v95/arc0d) | 114.7 | 114.7 | 25585 |
| lib | udvolt_lsdcvs_en_1 ss_100C_1v60 A->X (EN=1) u (work/lib/udvolt_lsdcvs_en_1/ss_100C_1v60/arc0u) | 114.6 | 111.0 | 23898 |
| lib | udvolt_lsdcvs_en_2 ff_n40C_1v95 EN->X (A=1) u (work/lib/udvolt_lsdcvs_en_2/ff_n40C_1v95/arc1u) | 113.7 | 113.7 | 25592 |

Not in the ledger (their seconds are in their step's, not in its work column): KLayout's PNG renders (udvolt.write.png, cells), OpenSTA (udvolt.verify.sta, libcheck), iverilog (udvolt.characterise.verilog_truth) and the ngspice runs tests start themselves (tests/test_models.py, test_sequential_resim.py, test_verify.py).

### Projection to the catalogue

The catalogue (the specification, [catalogue]): 69 cells (this run: 47), 65 of them in the Liberty (the rivals udvolt_lscc_*, udvolt_lsdiode_* are not), 16 level shifters benched, 8 Liberty corners (liberty_corners and liberty_corners_low_voltage; this run: 3). Each part costs its seconds per unit in this run, on this run's 2 cores, times the catalogue's units: linear, so a part whose work grows faster than its units (the DRC step's abutment array, one row per cell) is low; a low-voltage corner counted as one of today's corners, a sequential cell's Liberty as a logic cell's. A part with no figure in the run has none here.

| step | unit | units in run | s per unit | catalogue units, 3 corners | s | catalogue units, 8 corners | s |
|---|---|---|---|---|---|---|---|
| cells | cell | 47 | 1.46 | 69 | 101 | 69 | 101 |
| drc | cell | 47 | 6.40 | 69 | 441 | 69 | 441 |
| lvs | cell | 47 | 0.47 | 69 | 33 | 69 | 33 |
| sim | cell | 47 | 1.13 | 69 | 78 | 69 | 78 |
| shifter-accept | shifter benched | 9 | 52.11 | 16 | 834 | 16 | 834 |
| lib | logic cell-corner | 108 | 37.55 | 159 | 5970 | 424 | 15920 |
| lib | shifter cell-corner | 15 | 276.59 | 36 | 9957 | 96 | 26553 |
| lib | Liberty cell | 41 | 0.56 | 65 | 37 | 65 | 37 |
| libcheck | Liberty cell-corner | 123 | 1.68 | 195 | 328 | 520 | 876 |
| pytest | cell | 47 | 2.84 | 69 | 196 | 69 | 196 |
| pytest | fixed | 1 | 411.86 | 1 | 412 | 1 | 412 |

- catalogue cells at 3 corners: **18387 s (306 min)** for the steps; by step cells 1.7 min, drc 7.4 min, lvs 0.5 min, sim 1.3 min, shifter-accept 13.9 min, lib 266.1 min, libcheck 5.5 min, pytest 10.1 min. Past 60 min: during lib (the steps before it and lib together); alone past it: lib. Past 120 min: during lib (the steps before it and lib together); alone past it: lib.

- catalogue cells at 8 corners: **45480 s (758 min)** for the steps; by step cells 1.7 min, drc 7.4 min, lvs 0.5 min, sim 1.3 min, shifter-accept 13.9 min, lib 708.5 min, libcheck 14.6 min, pytest 10.1 min. Past 60 min: during lib (the steps before it and lib together); alone past it: lib. Past 120 min: during lib (the steps before it and lib together); alone past it: lib.

## Run B: keys reused (UDVOLT_LIB_KEYS unset)

`taskset -c 0,1 bash .ci/run` in a clone of 3fea5214b76c (/work/x2; HOME an empty folder, UDVOLT_* unset but what is shown): .ci/run 2649 s wall, venv install included, exit status 0. Recorded in /work/x2/build/ci; 2 cores allowed; the environment that changes the work: none.

| step | exit | wall s | CPU s | CPU / wall | cores | the work behind it |
|---|---|---|---|---|---|---|
| cells | 0 | 70 | 113 | 1.61 | 2 | 47 cells; magic 47 runs, 22 s (22 CPU s) |
| drc | 0 | 298 | 538 | 1.80 | 2 | 47 cells; klayout 1 run, 71 s (90 CPU s); magic 56 runs, 452 s (448 CPU s) |
| lvs | 0 | 22 | 43 | 1.97 | 2 | 47 cells; magic 93 runs, 41 s (41 CPU s); netgen 43 runs, 1 s (1 CPU s) |
| sim | 0 | 52 | 99 | 1.90 | 2 | 47 cells; ngspice 260 decks, 79 CPU s, 458223 time points; magic 40 runs, 18 s (17 CPU s) |
| shifter-accept | 0 | 462 | 871 | 1.88 | 2 | 9 shifters; ngspice 149 decks, 860 CPU s, 2865136 time points; magic 14 runs, 6 s (6 CPU s) |
| lib | 0 | 580 | 1010 | 1.74 | 2 | 41 Liberty cells x 3 corners; simulated here: 3 of 108 other cell-corners (logic, isolation, tie; tap and fill have no deck) (33 decks, 27 CPU s), 3 of 15 shifter cell-corners (34 decks, 962 CPU s); ngspice 67 decks, 989 CPU s, 302482 time points; magic 41 runs, 19 s (18 CPU s) |
| libcheck | 0 | 348 | 663 | 1.91 | 2 | ngspice 335 decks, 644 CPU s, 113172 time points |
| pytest | 0 | 795 | 1516 | 1.91 | 2 | 1652 tests (1652 passed); ngspice 312 decks, 444 CPU s, 1347767 time points (1 of the decks printed none: missing, not counted); klayout 30 runs, 256 s (237 CPU s); magic 131 runs, 144 s (132 CPU s); netgen 34 runs, 2 s (2 CPU s); openroad 12 runs, 175 s (184 CPU s); python3 3 runs, 3 s (2 CPU s); sleep 1 run, 0 s (0 CPU s); sta 3 runs, 0 s (0 CPU s) |

Steps together: **2627 s wall (43.8 min)**, 4853 CPU s; the specification, [ci] max_minutes_on_2_cores: 60 min; the CI service's hard limit 120 min.

Heaviest 15 tests (seconds from pytest.xml: setup, call and teardown):

| test | s | outcome |
|---|---|---|
| tests.test_block::test_block_routes_and_signs_off | 140.9 | passed |
| tests.test_fanout::test_split_buffer_on_x_makes_its_fanout_burn[tt] | 82.6 | passed |
| tests.test_pin_access::test_openroad_agrees | 66.0 | passed |
| tests.test_synth::test_laygo2_and_gdstk_paths_draw_the_same[udvolt_dfxtp_1] | 51.7 | passed |
| tests.test_synth::test_laygo2_and_gdstk_paths_draw_the_same[udvolt_lsdcvs_en_2] | 42.8 | passed |
| tests.test_synth::test_signal_pins_offer_two_access_points[udvolt_lsdcvs_en_1] | 42.4 | passed |
| tests.test_synth::test_signal_pins_offer_two_access_points[udvolt_dfxtp_1] | 41.6 | passed |
| tests.test_synth::test_limit_at_a_cells_need[at_need-udvolt_lsdcvs_en_1-placements] | 37.8 | passed |
| tests.test_synth::test_laygo2_and_gdstk_paths_draw_the_same[udvolt_lsdcvs_en_1] | 35.2 | passed |
| tests.test_libkeys::test_lib_step_without_keys_characterises_everything | 28.7 | passed |
| tests.test_router::test_order_search_is_counted | 26.3 | passed |
| tests.test_libkeys::test_lib_step_fails_on_a_committed_entry_off_by_more_than_repeatability | 25.8 | passed |
| tests.test_synth::test_signal_pins_offer_two_access_points[udvolt_lsdcvs_en_2] | 25.0 | passed |
| tests.test_sweep_mc::test_reduced_mc | 24.8 | passed |
| tests.test_libkeys::test_lib_step_garbled_key_characterises_that_entry | 24.4 | passed |

Heaviest 15 ngspice decks (of 1123; time points: the `No. of Data Rows` ngspice printed, summed over the deck's analyses):

| step | deck | wall s | CPU s | time points |
|---|---|---|---|---|
| lib | udvolt_lsdcvs_1 tt_025C_1v80 A->X u (work/lib/udvolt_lsdcvs_1/tt_025C_1v80/arc0u) | 145.9 | 138.7 | 24227 |
| lib | udvolt_lsdcvs_1 ff_n40C_1v95 A->X d (work/lib/udvolt_lsdcvs_1/ff_n40C_1v95/arc0d) | 113.3 | 107.8 | 25562 |
| lib | udvolt_lsdcvs_1 ss_100C_1v60 A->X d (work/lib/udvolt_lsdcvs_1/ss_100C_1v60/arc0d) | 110.8 | 105.7 | 23562 |
| lib | udvolt_lsdcvs_1 tt_025C_1v80 A->X d (work/lib/udvolt_lsdcvs_1/tt_025C_1v80/arc0d) | 106.1 | 102.3 | 24073 |
| lib | udvolt_lsdcvs_1 ss_100C_1v60 A->X u (work/lib/udvolt_lsdcvs_1/ss_100C_1v60/arc0u) | 104.3 | 98.9 | 23898 |
| lib | udvolt_lsdcvs_1 ff_n40C_1v95 A->X u (work/lib/udvolt_lsdcvs_1/ff_n40C_1v95/arc0u) | 101.4 | 96.7 | 25655 |
| libcheck | libresim udvolt_lsdcvs_en_2 ff_n40C_1v95 max (work/libresim/udvolt_lsdcvs_en_2/ff_n40C_1v95/max0) | 28.6 | 27.4 | 1973 |
| libcheck | libresim udvolt_lsdcvs_en_2 ff_n40C_1v95 min (work/libresim/udvolt_lsdcvs_en_2/ff_n40C_1v95/min0) | 27.9 | 27.1 | 2039 |
| libcheck | libresim udvolt_lsdcvs_en_1 ff_n40C_1v95 max (work/libresim/udvolt_lsdcvs_en_1/ff_n40C_1v95/max0) | 27.0 | 25.6 | 2003 |
| libcheck | libresim udvolt_lsdcvs_en_2 tt_025C_1v80 min (work/libresim/udvolt_lsdcvs_en_2/tt_025C_1v80/min0) | 25.6 | 24.1 | 1958 |
| lib | udvolt_lsdcvs_1 ff_n40C_1v95 A->X u (work/lib/udvolt_lsdcvs_1/coarse/ff_n40C_1v95/arc0u) | 23.9 | 23.9 | 3855 |
| libcheck | libresim udvolt_lsdcvs_en_1 ff_n40C_1v95 min (work/libresim/udvolt_lsdcvs_en_1/ff_n40C_1v95/min0) | 23.8 | 22.7 | 2047 |
| libcheck | libresim udvolt_lsdcvs_en_2 ss_100C_1v60 max (work/libresim/udvolt_lsdcvs_en_2/ss_100C_1v60/max0) | 23.0 | 21.7 | 1792 |
| shifter-accept | udvolt_lsdcvs_en_2 fs_125 fan-out (work/shifter/fanout/udvolt_lsdcvs_en_2-fs_125-400mV-fo4-51.84fF/fine) | 22.8 | 20.8 | 60304 |
| libcheck | libresim udvolt_lsdcvs_en_2 tt_025C_1v80 max (work/libresim/udvolt_lsdcvs_en_2/tt_025C_1v80/max0) | 22.4 | 21.4 | 1885 |

Not in the ledger (their seconds are in their step's, not in its work column): KLayout's PNG renders (udvolt.write.png, cells), OpenSTA (udvolt.verify.sta, libcheck), iverilog (udvolt.characterise.verilog_truth) and the ngspice runs tests start themselves (tests/test_models.py, test_sequential_resim.py, test_verify.py).

### Projection to the catalogue

The catalogue (the specification, [catalogue]): 69 cells (this run: 47), 65 of them in the Liberty (the rivals udvolt_lscc_*, udvolt_lsdiode_* are not), 16 level shifters benched, 8 Liberty corners (liberty_corners and liberty_corners_low_voltage; this run: 3). Each part costs its seconds per unit in this run, on this run's 2 cores, times the catalogue's units: linear, so a part whose work grows faster than its units (the DRC step's abutment array, one row per cell) is low; a low-voltage corner counted as one of today's corners, a sequential cell's Liberty as a logic cell's. A part with no figure in the run has none here. This run reused Liberty keys: its lib parts cost only what the reuse left to simulate (the work column above says how many cell-corners); a clean clone characterising every cell is the mode UDVOLT_LIB_KEYS=ignore.

| step | unit | units in run | s per unit | catalogue units, 3 corners | s | catalogue units, 8 corners | s |
|---|---|---|---|---|---|---|---|
| cells | cell | 47 | 1.49 | 69 | 103 | 69 | 103 |
| drc | cell | 47 | 6.35 | 69 | 438 | 69 | 438 |
| lvs | cell | 47 | 0.46 | 69 | 32 | 69 | 32 |
| sim | cell | 47 | 1.11 | 69 | 77 | 69 | 77 |
| shifter-accept | shifter benched | 9 | 51.37 | 16 | 822 | 16 | 822 |
| lib | logic cell-corner | 108 | 0.15 | 159 | 23 | 424 | 62 |
| lib | shifter cell-corner | 15 | 36.83 | 36 | 1326 | 96 | 3536 |
| lib | Liberty cell | 41 | 0.28 | 65 | 19 | 65 | 19 |
| libcheck | Liberty cell-corner | 123 | 2.83 | 195 | 551 | 520 | 1470 |
| pytest | cell | 47 | 4.85 | 69 | 334 | 69 | 334 |
| pytest | fixed | 1 | 566.99 | 1 | 567 | 1 | 567 |

- catalogue cells at 3 corners: **4292 s (72 min)** for the steps; by step cells 1.7 min, drc 7.3 min, lvs 0.5 min, sim 1.3 min, shifter-accept 13.7 min, lib 22.8 min, libcheck 9.2 min, pytest 15.0 min. Past 60 min: during pytest (the steps before it and pytest together); no step alone. Past 120 min: not passed; no step alone.

- catalogue cells at 8 corners: **7459 s (124 min)** for the steps; by step cells 1.7 min, drc 7.3 min, lvs 0.5 min, sim 1.3 min, shifter-accept 13.7 min, lib 60.3 min, libcheck 24.5 min, pytest 15.0 min. Past 60 min: during lib (the steps before it and lib together); alone past it: lib. Past 120 min: during pytest (the steps before it and pytest together); no step alone.

## Liberty: repeatability, and every entry before and after

Not measured for this report: /work/main/build/bench/liberty_repeat.json is missing (`python -m udvolt bench repeat`).
