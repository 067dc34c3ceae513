# Figures not yet met

The one list of what the project asks for and does not meet yet. Each row is a figure, its
target and the issue that asks for it, the value measured, and the command that measures it.
CI prints this file at the end of every run (`scripts/ci_steps.sh`); the tests re-measure every
row they can and fail when a figure is met but keeps its row, or is unmet without one;
`make release` refuses while a row remains. Nothing else in the project is skipped or waived.

| id | figure | target (asked in) | measured | command |
|---|---|---|---|---|
| `sites udvolt_lsdcvs_1` | width of udvolt_lsdcvs_1 | at most 20 sites (issue 7) | 29 sites (13.34 um) | `make cells` (lef/udvolt.lef SIZE over the 0.46 um site) |
| `sites udvolt_lsdcvs_2` | width of udvolt_lsdcvs_2 | at most 20 sites (issue 7) | 29 sites (13.34 um) | `make cells` (lef/udvolt.lef SIZE over the 0.46 um site) |
| `sites udvolt_lsdcvs_4` | width of udvolt_lsdcvs_4 | at most 20 sites (issue 7) | 30 sites (13.80 um) | `make cells` (lef/udvolt.lef SIZE over the 0.46 um site) |
| `shifter-convert udvolt_lsdcvs_1 fs_m25` | udvolt_lsdcvs_1 at fs/-25C: X on its rail at the end of every 100 kHz half period | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | X at 0.000 V at the end of a high half period (at least 1.71 V); no rising or falling X within the half period | `make shifter-accept` |
| `shifter-convert udvolt_lsdcvs_1 sf_m25` | udvolt_lsdcvs_1 at sf/-25C: X on its rail at the end of every 100 kHz half period | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | X at 1.800 V at the end of a low half period (at most 0.09 V) | `make shifter-accept` |
| `shifter-convert udvolt_lsdcvs_2 fs_m25` | udvolt_lsdcvs_2 at fs/-25C: X on its rail at the end of every 100 kHz half period | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | X at 0.000 V at the end of a high half period (at least 1.71 V); no rising or falling X within the half period | `make shifter-accept` |
| `shifter-convert udvolt_lsdcvs_2 sf_m25` | udvolt_lsdcvs_2 at sf/-25C: X on its rail at the end of every 100 kHz half period | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | X at 1.800 V at the end of a low half period (at most 0.09 V) | `make shifter-accept` |
| `shifter-convert udvolt_lsdcvs_4 fs_m25` | udvolt_lsdcvs_4 at fs/-25C: X on its rail at the end of every 100 kHz half period | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | X at 0.000 V at the end of a high half period (at least 1.71 V); no rising or falling X within the half period | `make shifter-accept` |
| `shifter-convert udvolt_lsdcvs_4 sf_m25` | udvolt_lsdcvs_4 at sf/-25C: X on its rail at the end of every 100 kHz half period | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | X at 1.800 V at the end of a low half period (at most 0.09 V) | `make shifter-accept` |
| `shifter-convert udvolt_lsdcvs_en_1 fs_m25` | udvolt_lsdcvs_en_1 at fs/-25C: X on its rail at the end of every 100 kHz half period | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | X at 0.000 V at the end of a high half period (at least 1.71 V); no rising or falling X within the half period | `make shifter-accept` |
| `shifter-convert udvolt_lsdcvs_en_1 sf_m25` | udvolt_lsdcvs_en_1 at sf/-25C: X on its rail at the end of every 100 kHz half period | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | X at 1.800 V at the end of a low half period (at most 0.09 V) | `make shifter-accept` |
| `shifter-convert udvolt_lsdcvs_en_2 fs_m25` | udvolt_lsdcvs_en_2 at fs/-25C: X on its rail at the end of every 100 kHz half period | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | X at 0.000 V at the end of a high half period (at least 1.71 V); no rising or falling X within the half period | `make shifter-accept` |
| `shifter-convert udvolt_lsdcvs_en_2 sf_m25` | udvolt_lsdcvs_en_2 at sf/-25C: X on its rail at the end of every 100 kHz half period | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | X at 1.800 V at the end of a low half period (at most 0.09 V) | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_1 fs_m25` | udvolt_lsdcvs_1 at fs/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 48.39 us after the rise, 41.00 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_1 sf_m25` | udvolt_lsdcvs_1 at sf/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 29.59 us after the rise, 20.75 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_1 tt` | udvolt_lsdcvs_1 at tt/27C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 9.62 us after the rise, 10.31 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_2 fs_m25` | udvolt_lsdcvs_2 at fs/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 48.64 us after the rise, 44.00 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_2 sf_m25` | udvolt_lsdcvs_2 at sf/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 31.32 us after the rise, 19.87 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_2 tt` | udvolt_lsdcvs_2 at tt/27C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 9.99 us after the rise, 6.91 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_4 fs_m25` | udvolt_lsdcvs_4 at fs/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 48.37 us after the rise, 45.85 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_4 sf_m25` | udvolt_lsdcvs_4 at sf/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 30.42 us after the rise, 21.17 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_4 tt` | udvolt_lsdcvs_4 at tt/27C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 10.62 us after the rise, 5.83 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_en_1 fs_m25` | udvolt_lsdcvs_en_1 at fs/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 45.99 us after the rise, 44.32 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_en_1 sf_m25` | udvolt_lsdcvs_en_1 at sf/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 27.74 us after the rise, 19.00 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_en_1 tt` | udvolt_lsdcvs_en_1 at tt/27C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 9.47 us after the rise, 11.50 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_en_2 fs_m25` | udvolt_lsdcvs_en_2 at fs/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 48.69 us after the rise, 25.35 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_en_2 sf_m25` | udvolt_lsdcvs_en_2 at sf/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 30.34 us after the rise, 22.25 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_en_2 tt` | udvolt_lsdcvs_en_2 at tt/27C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 8.82 us after the rise, 8.91 us after the fall | `make shifter-accept` |
| `block-max-transition iso1/X ff_n40C_1v95` | output transition of clamp iso1 (udvolt_isolo_2) in the routed block, on its net (iso1/X, tc0/B, tc0_1/A2, tc1/A, tc11/B1): its A is ls1's slow edge | <= 1.5 ns at ff_n40C_1v95, limits.max_transition of signoff.toml (issue 16) | 1.6659 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition iso10/X ff_n40C_1v95` | output transition of clamp iso10 (udvolt_isohi_1) in the routed block, on its net (iso10/X, tc10/A1, tc8/C, tc9/B): its A is ls10's slow edge | <= 1.5 ns at ff_n40C_1v95, limits.max_transition of signoff.toml (issue 16) | 1.5046 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition iso10/X tt_025C_1v80` | output transition of clamp iso10 (udvolt_isohi_1) in the routed block, on its net (iso10/X, tc10/A1, tc8/C, tc9/B): its A is ls10's slow edge | <= 1.5 ns at tt_025C_1v80, limits.max_transition of signoff.toml (issue 16) | 1.5031 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition iso11/X tt_025C_1v80` | output transition of clamp iso11 (udvolt_isohi_2) in the routed block, on its net (iso11/X, tc10/A2, tc11/A1, tc9/C): its A is ls11's slow edge | <= 1.5 ns at tt_025C_1v80, limits.max_transition of signoff.toml (issue 16) | 1.9438 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition iso3/X ff_n40C_1v95` | output transition of clamp iso3 (udvolt_isohi_2) in the routed block, on its net (iso3/X, tc1_1/B1, tc2/B, tc2_1/B, tc3/A): its A is ls3's slow edge | <= 1.5 ns at ff_n40C_1v95, limits.max_transition of signoff.toml (issue 16) | 1.5354 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition iso3/X tt_025C_1v80` | output transition of clamp iso3 (udvolt_isohi_2) in the routed block, on its net (iso3/X, tc1_1/B1, tc2/B, tc2_1/B, tc3/A): its A is ls3's slow edge | <= 1.5 ns at tt_025C_1v80, limits.max_transition of signoff.toml (issue 16) | 1.632 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls0/X ff_n40C_1v95` | output transition of level shifter ls0 (udvolt_lsdcvs_en_1) in the routed block, on its net (iso0/A, ls0/X) | <= 1.5 ns at ff_n40C_1v95, limits.max_transition of signoff.toml (issue 16) | 39.2562 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls0/X ss_100C_1v60` | output transition of level shifter ls0 (udvolt_lsdcvs_en_1) in the routed block, on its net (iso0/A, ls0/X) | <= 1.5 ns at ss_100C_1v60, limits.max_transition of signoff.toml (issue 16) | 34.6893 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls0/X tt_025C_1v80` | output transition of level shifter ls0 (udvolt_lsdcvs_en_1) in the routed block, on its net (iso0/A, ls0/X) | <= 1.5 ns at tt_025C_1v80, limits.max_transition of signoff.toml (issue 16) | 89.932 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls1/X ff_n40C_1v95` | output transition of level shifter ls1 (udvolt_lsdcvs_en_2) in the routed block, on its net (iso1/A, ls1/X) | <= 1.5 ns at ff_n40C_1v95, limits.max_transition of signoff.toml (issue 16) | 77.241 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls1/X ss_100C_1v60` | output transition of level shifter ls1 (udvolt_lsdcvs_en_2) in the routed block, on its net (iso1/A, ls1/X) | <= 1.5 ns at ss_100C_1v60, limits.max_transition of signoff.toml (issue 16) | 40.1652 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls1/X tt_025C_1v80` | output transition of level shifter ls1 (udvolt_lsdcvs_en_2) in the routed block, on its net (iso1/A, ls1/X) | <= 1.5 ns at tt_025C_1v80, limits.max_transition of signoff.toml (issue 16) | 108.487 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls10/X ff_n40C_1v95` | output transition of level shifter ls10 (udvolt_lsdcvs_en_2) in the routed block, on its net (iso10/A, ls10/X) | <= 1.5 ns at ff_n40C_1v95, limits.max_transition of signoff.toml (issue 16) | 77.2733 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls10/X ss_100C_1v60` | output transition of level shifter ls10 (udvolt_lsdcvs_en_2) in the routed block, on its net (iso10/A, ls10/X) | <= 1.5 ns at ss_100C_1v60, limits.max_transition of signoff.toml (issue 16) | 39.7817 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls10/X tt_025C_1v80` | output transition of level shifter ls10 (udvolt_lsdcvs_en_2) in the routed block, on its net (iso10/A, ls10/X) | <= 1.5 ns at tt_025C_1v80, limits.max_transition of signoff.toml (issue 16) | 104.649 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls11/X ff_n40C_1v95` | output transition of level shifter ls11 (udvolt_lsdcvs_1) in the routed block, on its net (iso11/A, ls11/X) | <= 1.5 ns at ff_n40C_1v95, limits.max_transition of signoff.toml (issue 16) | 45.6484 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls11/X ss_100C_1v60` | output transition of level shifter ls11 (udvolt_lsdcvs_1) in the routed block, on its net (iso11/A, ls11/X) | <= 1.5 ns at ss_100C_1v60, limits.max_transition of signoff.toml (issue 16) | 32.9689 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls11/X tt_025C_1v80` | output transition of level shifter ls11 (udvolt_lsdcvs_1) in the routed block, on its net (iso11/A, ls11/X) | <= 1.5 ns at tt_025C_1v80, limits.max_transition of signoff.toml (issue 16) | 82.3138 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls2/X ff_n40C_1v95` | output transition of level shifter ls2 (udvolt_lsdcvs_1) in the routed block, on its net (iso2/A, ls2/X) | <= 1.5 ns at ff_n40C_1v95, limits.max_transition of signoff.toml (issue 16) | 45.5528 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls2/X ss_100C_1v60` | output transition of level shifter ls2 (udvolt_lsdcvs_1) in the routed block, on its net (iso2/A, ls2/X) | <= 1.5 ns at ss_100C_1v60, limits.max_transition of signoff.toml (issue 16) | 32.8192 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls2/X tt_025C_1v80` | output transition of level shifter ls2 (udvolt_lsdcvs_1) in the routed block, on its net (iso2/A, ls2/X) | <= 1.5 ns at tt_025C_1v80, limits.max_transition of signoff.toml (issue 16) | 81.4852 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls3/X ff_n40C_1v95` | output transition of level shifter ls3 (udvolt_lsdcvs_2) in the routed block, on its net (iso3/A, ls3/X) | <= 1.5 ns at ff_n40C_1v95, limits.max_transition of signoff.toml (issue 16) | 58.7697 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls3/X ss_100C_1v60` | output transition of level shifter ls3 (udvolt_lsdcvs_2) in the routed block, on its net (iso3/A, ls3/X) | <= 1.5 ns at ss_100C_1v60, limits.max_transition of signoff.toml (issue 16) | 29.6862 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls3/X tt_025C_1v80` | output transition of level shifter ls3 (udvolt_lsdcvs_2) in the routed block, on its net (iso3/A, ls3/X) | <= 1.5 ns at tt_025C_1v80, limits.max_transition of signoff.toml (issue 16) | 72.3693 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls4/X ff_n40C_1v95` | output transition of level shifter ls4 (udvolt_lsdcvs_4) in the routed block, on its net (iso4/A, ls4/X) | <= 1.5 ns at ff_n40C_1v95, limits.max_transition of signoff.toml (issue 16) | 79.9137 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls4/X ss_100C_1v60` | output transition of level shifter ls4 (udvolt_lsdcvs_4) in the routed block, on its net (iso4/A, ls4/X) | <= 1.5 ns at ss_100C_1v60, limits.max_transition of signoff.toml (issue 16) | 41.4902 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls4/X tt_025C_1v80` | output transition of level shifter ls4 (udvolt_lsdcvs_4) in the routed block, on its net (iso4/A, ls4/X) | <= 1.5 ns at tt_025C_1v80, limits.max_transition of signoff.toml (issue 16) | 93.1422 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls9/X ff_n40C_1v95` | output transition of level shifter ls9 (udvolt_lsdcvs_en_1) in the routed block, on its net (iso9/A, ls9/X) | <= 1.5 ns at ff_n40C_1v95, limits.max_transition of signoff.toml (issue 16) | 39.0509 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls9/X ss_100C_1v60` | output transition of level shifter ls9 (udvolt_lsdcvs_en_1) in the routed block, on its net (iso9/A, ls9/X) | <= 1.5 ns at ss_100C_1v60, limits.max_transition of signoff.toml (issue 16) | 33.3568 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls9/X tt_025C_1v80` | output transition of level shifter ls9 (udvolt_lsdcvs_en_1) in the routed block, on its net (iso9/A, ls9/X) | <= 1.5 ns at tt_025C_1v80, limits.max_transition of signoff.toml (issue 16) | 86.7668 ns | `.venv/bin/python -m udvolt.block` |
