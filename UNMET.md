# Figures not yet met

The one list of what the project asks for and does not meet yet. Each row is a figure, its
target and the issue that asks for it, the value measured, and the command that measures it.
CI prints this file at the end of every run (`scripts/ci_steps.sh`); the tests re-measure every
row they can and fail when a figure is met but keeps its row, or is unmet without one;
`make release` refuses while a row remains. Nothing else in the project is skipped or waived.

| id | figure | target (asked in) | measured | command |
|---|---|---|---|---|
| `sites udvolt_lsdcvs_1` | width of udvolt_lsdcvs_1 | at most 20 sites (issue 7) | 38 sites (17.48 um) | `make cells` (lef/udvolt.lef SIZE over the 0.46 um site) |
| `sites udvolt_lsdcvs_2` | width of udvolt_lsdcvs_2 | at most 20 sites (issue 7) | 40 sites (18.40 um) | `make cells` (lef/udvolt.lef SIZE over the 0.46 um site) |
| `sites udvolt_lsdcvs_4` | width of udvolt_lsdcvs_4 | at most 20 sites (issue 7) | 42 sites (19.32 um) | `make cells` (lef/udvolt.lef SIZE over the 0.46 um site) |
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
| `shifter-energy udvolt_lsdcvs_1 tt` | udvolt_lsdcvs_1 at tt/27C: energy per transition at 100 kHz (both supplies) | at most 400 fJ per transition at 0.4 V, tt/27 C, for X1 (issue 6) | 460.1 fJ per transition (459.8 fJ from VDDH, 0.25 fJ from VDDL) | `make shifter-accept` |
| `shifter-min-vddl udvolt_lsdcvs_1 tt` | udvolt_lsdcvs_1 at tt/27C: X on its rail at the end of every 100 kHz half period at VDDL 0.33 V | min VDDL at most 0.33 V at tt/27 C for every drive: converts at 0.33 V (issue 6) | at VDDL 0.33 V: X at 1.506 V at the end of a high half period (at least 1.71 V) | `make shifter-accept` |
| `shifter-min-vddl udvolt_lsdcvs_4 tt` | udvolt_lsdcvs_4 at tt/27C: X on its rail at the end of every 100 kHz half period at VDDL 0.33 V | min VDDL at most 0.33 V at tt/27 C for every drive: converts at 0.33 V (issue 6) | at VDDL 0.33 V: X at 1.567 V at the end of a high half period (at least 1.71 V) | `make shifter-accept` |
| `block-max-transition iso1/X ff_n40C_1v95` | transition of iso1/X (udvolt_isolo_2) on its net in the routed block (iso1/X, tc0/B, tc0_1/A2, tc1/A, tc11/B1) | <= 1.5 ns at ff_n40C_1v95, limits of signoff.toml (issue 16) | 1.6614 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition iso11/X ff_n40C_1v95` | transition of iso11/X (udvolt_isohi_2) on its net in the routed block (iso11/X, tc10/A2, tc11/A1, tc9/C) | <= 1.5 ns at ff_n40C_1v95, limits of signoff.toml (issue 16) | 1.9675 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition iso11/X tt_025C_1v80` | transition of iso11/X (udvolt_isohi_2) on its net in the routed block (iso11/X, tc10/A2, tc11/A1, tc9/C) | <= 1.5 ns at tt_025C_1v80, limits of signoff.toml (issue 16) | 2.369 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition iso3/X ff_n40C_1v95` | transition of iso3/X (udvolt_isohi_2) on its net in the routed block (iso3/X, tc1_1/B1, tc2/B, tc2_1/B, tc3/A) | <= 1.5 ns at ff_n40C_1v95, limits of signoff.toml (issue 16) | 1.5358 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition iso3/X tt_025C_1v80` | transition of iso3/X (udvolt_isohi_2) on its net in the routed block (iso3/X, tc1_1/B1, tc2/B, tc2_1/B, tc3/A) | <= 1.5 ns at tt_025C_1v80, limits of signoff.toml (issue 16) | 1.672 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition iso6/X ff_n40C_1v95` | transition of iso6/X (udvolt_isohi_1) on its net in the routed block (iso6/X, tc5/A1, tc5_1/B, tc6/A) | <= 1.5 ns at ff_n40C_1v95, limits of signoff.toml (issue 16) | 1.502 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition iso6/X tt_025C_1v80` | transition of iso6/X (udvolt_isohi_1) on its net in the routed block (iso6/X, tc5/A1, tc5_1/B, tc6/A) | <= 1.5 ns at tt_025C_1v80, limits of signoff.toml (issue 16) | 1.7177 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition iso7/X tt_025C_1v80` | transition of iso7/X (udvolt_isohi_2) on its net in the routed block (iso7/X, tc6/B, tc6_1/B, tc7/A) | <= 1.5 ns at tt_025C_1v80, limits of signoff.toml (issue 16) | 1.858 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition iso9/X ff_n40C_1v95` | transition of iso9/X (udvolt_isolo_2) on its net in the routed block (iso9/X, tc7/C, tc8/B, tc9/A) | <= 1.5 ns at ff_n40C_1v95, limits of signoff.toml (issue 16) | 1.7127 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls0/X ff_n40C_1v95` | transition of ls0/X (udvolt_lsdcvs_en_1) on its net in the routed block (iso0/A, ls0/X) | <= 1.5 ns at ff_n40C_1v95, limits of signoff.toml (issue 16) | 38.5909 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls0/X ss_100C_1v60` | transition of ls0/X (udvolt_lsdcvs_en_1) on its net in the routed block (iso0/A, ls0/X) | <= 1.5 ns at ss_100C_1v60, limits of signoff.toml (issue 16) | 30.6947 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls0/X tt_025C_1v80` | transition of ls0/X (udvolt_lsdcvs_en_1) on its net in the routed block (iso0/A, ls0/X) | <= 1.5 ns at tt_025C_1v80, limits of signoff.toml (issue 16) | 81.7499 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls1/X ff_n40C_1v95` | transition of ls1/X (udvolt_lsdcvs_en_2) on its net in the routed block (iso1/A, ls1/X) | <= 1.5 ns at ff_n40C_1v95, limits of signoff.toml (issue 16) | 77.2513 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls1/X ss_100C_1v60` | transition of ls1/X (udvolt_lsdcvs_en_2) on its net in the routed block (iso1/A, ls1/X) | <= 1.5 ns at ss_100C_1v60, limits of signoff.toml (issue 16) | 40.0156 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls1/X tt_025C_1v80` | transition of ls1/X (udvolt_lsdcvs_en_2) on its net in the routed block (iso1/A, ls1/X) | <= 1.5 ns at tt_025C_1v80, limits of signoff.toml (issue 16) | 107.009 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls10/X ff_n40C_1v95` | transition of ls10/X (udvolt_lsdcvs_en_1) on its net in the routed block (iso10/A, ls10/X) | <= 1.5 ns at ff_n40C_1v95, limits of signoff.toml (issue 16) | 38.8055 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls10/X ss_100C_1v60` | transition of ls10/X (udvolt_lsdcvs_en_1) on its net in the routed block (iso10/A, ls10/X) | <= 1.5 ns at ss_100C_1v60, limits of signoff.toml (issue 16) | 32.2047 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls10/X tt_025C_1v80` | transition of ls10/X (udvolt_lsdcvs_en_1) on its net in the routed block (iso10/A, ls10/X) | <= 1.5 ns at tt_025C_1v80, limits of signoff.toml (issue 16) | 84.2691 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls11/X ff_n40C_1v95` | transition of ls11/X (udvolt_lsdcvs_en_2) on its net in the routed block (iso11/A, ls11/X) | <= 1.5 ns at ff_n40C_1v95, limits of signoff.toml (issue 16) | 77.2739 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls11/X ss_100C_1v60` | transition of ls11/X (udvolt_lsdcvs_en_2) on its net in the routed block (iso11/A, ls11/X) | <= 1.5 ns at ss_100C_1v60, limits of signoff.toml (issue 16) | 39.7842 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls11/X tt_025C_1v80` | transition of ls11/X (udvolt_lsdcvs_en_2) on its net in the routed block (iso11/A, ls11/X) | <= 1.5 ns at tt_025C_1v80, limits of signoff.toml (issue 16) | 104.6 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls2/X ff_n40C_1v95` | transition of ls2/X (udvolt_lsdcvs_1) on its net in the routed block (iso2/A, ls2/X) | <= 1.5 ns at ff_n40C_1v95, limits of signoff.toml (issue 16) | 45.3454 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls2/X ss_100C_1v60` | transition of ls2/X (udvolt_lsdcvs_1) on its net in the routed block (iso2/A, ls2/X) | <= 1.5 ns at ss_100C_1v60, limits of signoff.toml (issue 16) | 32.5361 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls2/X tt_025C_1v80` | transition of ls2/X (udvolt_lsdcvs_1) on its net in the routed block (iso2/A, ls2/X) | <= 1.5 ns at tt_025C_1v80, limits of signoff.toml (issue 16) | 79.7986 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls3/X ff_n40C_1v95` | transition of ls3/X (udvolt_lsdcvs_2) on its net in the routed block (iso3/A, ls3/X) | <= 1.5 ns at ff_n40C_1v95, limits of signoff.toml (issue 16) | 58.7723 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls3/X ss_100C_1v60` | transition of ls3/X (udvolt_lsdcvs_2) on its net in the routed block (iso3/A, ls3/X) | <= 1.5 ns at ss_100C_1v60, limits of signoff.toml (issue 16) | 29.6728 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls3/X tt_025C_1v80` | transition of ls3/X (udvolt_lsdcvs_2) on its net in the routed block (iso3/A, ls3/X) | <= 1.5 ns at tt_025C_1v80, limits of signoff.toml (issue 16) | 72.2361 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls4/X ff_n40C_1v95` | transition of ls4/X (udvolt_lsdcvs_4) on its net in the routed block (iso4/A, ls4/X) | <= 1.5 ns at ff_n40C_1v95, limits of signoff.toml (issue 16) | 79.9199 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls4/X ss_100C_1v60` | transition of ls4/X (udvolt_lsdcvs_4) on its net in the routed block (iso4/A, ls4/X) | <= 1.5 ns at ss_100C_1v60, limits of signoff.toml (issue 16) | 41.48 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls4/X tt_025C_1v80` | transition of ls4/X (udvolt_lsdcvs_4) on its net in the routed block (iso4/A, ls4/X) | <= 1.5 ns at tt_025C_1v80, limits of signoff.toml (issue 16) | 92.9993 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls5/X ff_n40C_1v95` | transition of ls5/X (udvolt_lsdcvs_en_1) on its net in the routed block (iso5/A, ls5/X) | <= 1.5 ns at ff_n40C_1v95, limits of signoff.toml (issue 16) | 38.6885 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls5/X ss_100C_1v60` | transition of ls5/X (udvolt_lsdcvs_en_1) on its net in the routed block (iso5/A, ls5/X) | <= 1.5 ns at ss_100C_1v60, limits of signoff.toml (issue 16) | 31.1909 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls5/X tt_025C_1v80` | transition of ls5/X (udvolt_lsdcvs_en_1) on its net in the routed block (iso5/A, ls5/X) | <= 1.5 ns at tt_025C_1v80, limits of signoff.toml (issue 16) | 82.5525 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls6/X ff_n40C_1v95` | transition of ls6/X (udvolt_lsdcvs_en_2) on its net in the routed block (iso6/A, ls6/X) | <= 1.5 ns at ff_n40C_1v95, limits of signoff.toml (issue 16) | 77.2627 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls6/X ss_100C_1v60` | transition of ls6/X (udvolt_lsdcvs_en_2) on its net in the routed block (iso6/A, ls6/X) | <= 1.5 ns at ss_100C_1v60, limits of signoff.toml (issue 16) | 39.8609 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls6/X tt_025C_1v80` | transition of ls6/X (udvolt_lsdcvs_en_2) on its net in the routed block (iso6/A, ls6/X) | <= 1.5 ns at tt_025C_1v80, limits of signoff.toml (issue 16) | 105.412 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls7/X ff_n40C_1v95` | transition of ls7/X (udvolt_lsdcvs_1) on its net in the routed block (iso7/A, ls7/X) | <= 1.5 ns at ff_n40C_1v95, limits of signoff.toml (issue 16) | 45.3669 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls7/X ss_100C_1v60` | transition of ls7/X (udvolt_lsdcvs_1) on its net in the routed block (iso7/A, ls7/X) | <= 1.5 ns at ss_100C_1v60, limits of signoff.toml (issue 16) | 32.5199 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls7/X tt_025C_1v80` | transition of ls7/X (udvolt_lsdcvs_1) on its net in the routed block (iso7/A, ls7/X) | <= 1.5 ns at tt_025C_1v80, limits of signoff.toml (issue 16) | 79.7718 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls8/X ff_n40C_1v95` | transition of ls8/X (udvolt_lsdcvs_2) on its net in the routed block (iso8/A, ls8/X) | <= 1.5 ns at ff_n40C_1v95, limits of signoff.toml (issue 16) | 58.8023 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls8/X ss_100C_1v60` | transition of ls8/X (udvolt_lsdcvs_2) on its net in the routed block (iso8/A, ls8/X) | <= 1.5 ns at ss_100C_1v60, limits of signoff.toml (issue 16) | 30.0438 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls8/X tt_025C_1v80` | transition of ls8/X (udvolt_lsdcvs_2) on its net in the routed block (iso8/A, ls8/X) | <= 1.5 ns at tt_025C_1v80, limits of signoff.toml (issue 16) | 75.477 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls9/X ff_n40C_1v95` | transition of ls9/X (udvolt_lsdcvs_4) on its net in the routed block (iso9/A, ls9/X) | <= 1.5 ns at ff_n40C_1v95, limits of signoff.toml (issue 16) | 79.9292 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls9/X ss_100C_1v60` | transition of ls9/X (udvolt_lsdcvs_4) on its net in the routed block (iso9/A, ls9/X) | <= 1.5 ns at ss_100C_1v60, limits of signoff.toml (issue 16) | 41.4427 ns | `.venv/bin/python -m udvolt.block` |
| `block-max-transition ls9/X tt_025C_1v80` | transition of ls9/X (udvolt_lsdcvs_4) on its net in the routed block (iso9/A, ls9/X) | <= 1.5 ns at tt_025C_1v80, limits of signoff.toml (issue 16) | 92.6354 ns | `.venv/bin/python -m udvolt.block` |
