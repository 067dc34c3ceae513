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
