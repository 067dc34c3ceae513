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
| `sites udvolt_dfxtp_1` | width of udvolt_dfxtp_1 | at most the kit's sky130_fd_sc_hd__dfxtp_1, 16 sites (issue 18) | 18 sites (8.28 um): the compact placer pairs an n and a p finger of one gate net per column, which leaves 5 diffusion breaks; split-gate columns are not built yet | `make cells` (lef/udvolt.lef SIZE over the 0.46 um site) |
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
| `shifter-edge udvolt_lsdcvs_1 ff_m40` | udvolt_lsdcvs_1 at ff/-40C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.74 ns against 0.639 ns (2.72 x), fall 1.13 ns against 0.258 ns (4.37 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_1 sf_125` | udvolt_lsdcvs_1 at sf/125C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X fall 0.577 ns against 0.362 ns (1.60 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_1 sf_m25` | udvolt_lsdcvs_1 at sf/-25C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 2.03 ns against 0.792 ns (2.56 x), fall 3.47 ns against 0.28 ns (12.41 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_1 ss_100` | udvolt_lsdcvs_1 at ss/100C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.2 ns against 0.71 ns (1.69 x), fall 0.766 ns against 0.446 ns (1.72 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_1 tt` | udvolt_lsdcvs_1 at tt/27C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.36 ns against 0.65 ns (2.09 x), fall 0.822 ns against 0.337 ns (2.44 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_2 ff_m40` | udvolt_lsdcvs_2 at ff/-40C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.29 ns against 0.328 ns (3.94 x), fall 0.985 ns against 0.155 ns (6.35 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_2 fs_125` | udvolt_lsdcvs_2 at fs/125C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.44 ns against 0.302 ns (1.46 x), fall 0.388 ns against 0.242 ns (1.60 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_2 sf_125` | udvolt_lsdcvs_2 at sf/125C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.48 ns against 0.355 ns (1.35 x), fall 0.468 ns against 0.205 ns (2.28 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_2 sf_m25` | udvolt_lsdcvs_2 at sf/-25C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.53 ns against 0.404 ns (3.79 x), fall 2.84 ns against 0.165 ns (17.20 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_2 ss_100` | udvolt_lsdcvs_2 at ss/100C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.89 ns against 0.368 ns (2.42 x), fall 0.627 ns against 0.245 ns (2.56 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_2 tt` | udvolt_lsdcvs_2 at tt/27C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.01 ns against 0.335 ns (3.01 x), fall 0.711 ns against 0.191 ns (3.72 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_4 ff_m40` | udvolt_lsdcvs_4 at ff/-40C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.57 ns against 0.184 ns (8.52 x), fall 1.15 ns against 0.118 ns (9.82 x) (udvolt_buf_4) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_4 fs_125` | udvolt_lsdcvs_4 at fs/125C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.41 ns against 0.187 ns (2.19 x), fall 0.355 ns against 0.161 ns (2.20 x) (udvolt_buf_4) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_4 sf_125` | udvolt_lsdcvs_4 at sf/125C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.38 ns against 0.206 ns (1.85 x), fall 0.461 ns against 0.146 ns (3.15 x) (udvolt_buf_4) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_4 sf_m25` | udvolt_lsdcvs_4 at sf/-25C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.83 ns against 0.22 ns (8.32 x), fall 3.48 ns against 0.122 ns (28.59 x) (udvolt_buf_4) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_4 ss_100` | udvolt_lsdcvs_4 at ss/100C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.92 ns against 0.214 ns (4.30 x), fall 0.632 ns against 0.164 ns (3.86 x) (udvolt_buf_4) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_4 tt` | udvolt_lsdcvs_4 at tt/27C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.11 ns against 0.192 ns (5.78 x), fall 0.762 ns against 0.135 ns (5.66 x) (udvolt_buf_4) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_1 ff_m40` | udvolt_lsdcvs_en_1 at ff/-40C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.86 ns against 0.639 ns (1.35 x), fall 1.15 ns against 0.258 ns (4.45 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_1 sf_125` | udvolt_lsdcvs_en_1 at sf/125C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X fall 0.608 ns against 0.362 ns (1.68 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_1 sf_m25` | udvolt_lsdcvs_en_1 at sf/-25C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 2.04 ns against 0.792 ns (2.58 x), fall 3.11 ns against 0.28 ns (11.13 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_1 ss_100` | udvolt_lsdcvs_en_1 at ss/100C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.98 ns against 0.71 ns (1.38 x), fall 0.801 ns against 0.446 ns (1.79 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_1 tt` | udvolt_lsdcvs_en_1 at tt/27C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.9 ns against 0.65 ns (1.38 x), fall 0.852 ns against 0.337 ns (2.53 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_2 ff_m40` | udvolt_lsdcvs_en_2 at ff/-40C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.68 ns against 0.328 ns (5.13 x), fall 0.957 ns against 0.155 ns (6.17 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_2 fs_125` | udvolt_lsdcvs_en_2 at fs/125C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.48 ns against 0.302 ns (1.59 x), fall 0.392 ns against 0.242 ns (1.62 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_2 sf_125` | udvolt_lsdcvs_en_2 at sf/125C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.51 ns against 0.355 ns (1.44 x), fall 0.467 ns against 0.205 ns (2.27 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_2 sf_m25` | udvolt_lsdcvs_en_2 at sf/-25C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 2.03 ns against 0.404 ns (5.03 x), fall 2.56 ns against 0.165 ns (15.48 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_2 ss_100` | udvolt_lsdcvs_en_2 at ss/100C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.15 ns against 0.368 ns (3.13 x), fall 0.636 ns against 0.245 ns (2.59 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_2 tt` | udvolt_lsdcvs_en_2 at tt/27C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.33 ns against 0.335 ns (3.97 x), fall 0.717 ns against 0.191 ns (3.76 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-energy udvolt_lsdcvs_1 tt` | udvolt_lsdcvs_1 at tt/27C: energy per transition at 100 kHz (both supplies) | at most 400 fJ per transition at 0.4 V, tt/27 C, for X1 (issue 6) | 636.5 fJ per transition (636.4 fJ from VDDH, 0.07 fJ from VDDL) | `make shifter-accept` |
| `shifter-min-vddl udvolt_lsdcvs_1 tt` | udvolt_lsdcvs_1 at tt/27C: X on its rail at the end of every 100 kHz half period at VDDL 0.33 V | min VDDL at most 0.33 V at tt/27 C for every drive: converts at 0.33 V (issue 6) | at VDDL 0.33 V: X at 0.000 V at the end of a high half period (at least 1.71 V); no rising or falling X within the half period | `make shifter-accept` |
| `shifter-min-vddl udvolt_lsdcvs_2 tt` | udvolt_lsdcvs_2 at tt/27C: X on its rail at the end of every 100 kHz half period at VDDL 0.33 V | min VDDL at most 0.33 V at tt/27 C for every drive: converts at 0.33 V (issue 6) | at VDDL 0.33 V: X at 0.000 V at the end of a high half period (at least 1.71 V); no rising or falling X within the half period | `make shifter-accept` |
| `shifter-min-vddl udvolt_lsdcvs_4 tt` | udvolt_lsdcvs_4 at tt/27C: X on its rail at the end of every 100 kHz half period at VDDL 0.33 V | min VDDL at most 0.33 V at tt/27 C for every drive: converts at 0.33 V (issue 6) | at VDDL 0.33 V: X at 0.000 V at the end of a high half period (at least 1.71 V); no rising or falling X within the half period | `make shifter-accept` |
| `shifter-min-vddl udvolt_lsdcvs_en_1 tt` | udvolt_lsdcvs_en_1 at tt/27C: X on its rail at the end of every 100 kHz half period at VDDL 0.33 V | min VDDL at most 0.33 V at tt/27 C for every drive: converts at 0.33 V (issue 6) | at VDDL 0.33 V: X at 0.000 V at the end of a high half period (at least 1.71 V); no rising or falling X within the half period | `make shifter-accept` |
| `shifter-min-vddl udvolt_lsdcvs_en_2 tt` | udvolt_lsdcvs_en_2 at tt/27C: X on its rail at the end of every 100 kHz half period at VDDL 0.33 V | min VDDL at most 0.33 V at tt/27 C for every drive: converts at 0.33 V (issue 6) | at VDDL 0.33 V: X at 0.000 V at the end of a high half period (at least 1.71 V); no rising or falling X within the half period | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_1 fs_m25` | udvolt_lsdcvs_1 at fs/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 48.22 us after the rise, 36.13 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_1 sf_m25` | udvolt_lsdcvs_1 at sf/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 37.77 us after the rise, 18.50 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_1 tt` | udvolt_lsdcvs_1 at tt/27C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 16.95 us after the rise, 11.12 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_2 fs_m25` | udvolt_lsdcvs_2 at fs/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 45.82 us after the rise, 43.12 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_2 sf_m25` | udvolt_lsdcvs_2 at sf/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 37.84 us after the rise, 18.02 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_2 tt` | udvolt_lsdcvs_2 at tt/27C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 17.32 us after the rise, 8.81 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_4 fs_m25` | udvolt_lsdcvs_4 at fs/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 48.41 us after the rise, 37.78 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_4 sf_m25` | udvolt_lsdcvs_4 at sf/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 36.09 us after the rise, 17.97 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_4 tt` | udvolt_lsdcvs_4 at tt/27C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 17.85 us after the rise, 6.92 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_en_1 fs_m25` | udvolt_lsdcvs_en_1 at fs/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 48.30 us after the rise, 21.93 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_en_1 sf_m25` | udvolt_lsdcvs_en_1 at sf/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 38.52 us after the rise, 19.10 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_en_1 tt` | udvolt_lsdcvs_en_1 at tt/27C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 17.79 us after the rise, 12.02 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_en_2 fs_m25` | udvolt_lsdcvs_en_2 at fs/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 48.99 us after the rise, 21.47 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_en_2 sf_m25` | udvolt_lsdcvs_en_2 at sf/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 40.47 us after the rise, 18.06 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_en_2 tt` | udvolt_lsdcvs_en_2 at tt/27C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 17.53 us after the rise, 9.55 us after the fall | `make shifter-accept` |
| `shifter-total udvolt_lsdcvs_1 sf_125` | udvolt_lsdcvs_1 at sf/125C: shifter plus receivers per conversion into 4 udvolt_inv_1 + capacitor | shifter plus receivers per conversion at most 1.2 x the shifter's own figure before issue 17 at the same corner (issue 17) | 634 fJ against 489 fJ before (1.30 x; the paper: 93 fJ) | `make shifter-accept` |
| `shifter-total udvolt_lsdcvs_1 sf_m25` | udvolt_lsdcvs_1 at sf/-25C: shifter plus receivers per conversion into 4 udvolt_inv_1 + capacitor | shifter plus receivers per conversion at most 1.2 x the shifter's own figure before issue 17 at the same corner (issue 17) | 392 fJ against 251 fJ before (1.56 x; the paper: 93 fJ) | `make shifter-accept` |
| `shifter-total udvolt_lsdcvs_1 tt` | udvolt_lsdcvs_1 at tt/27C: shifter plus receivers per conversion into 4 udvolt_inv_1 + capacitor | shifter plus receivers per conversion at most 1.2 x the shifter's own figure before issue 17 at the same corner (issue 17) | 665 fJ against 460 fJ before (1.45 x; the paper: 93 fJ) | `make shifter-accept` |
| `shifter-total udvolt_lsdcvs_2 sf_m25` | udvolt_lsdcvs_2 at sf/-25C: shifter plus receivers per conversion into 4 udvolt_inv_1 + capacitor | shifter plus receivers per conversion at most 1.2 x the shifter's own figure before issue 17 at the same corner (issue 17) | 409 fJ against 292 fJ before (1.40 x; the paper: 93 fJ) | `make shifter-accept` |
| `shifter-total udvolt_lsdcvs_4 sf_m25` | udvolt_lsdcvs_4 at sf/-25C: shifter plus receivers per conversion into 4 udvolt_inv_1 + capacitor | shifter plus receivers per conversion at most 1.2 x the shifter's own figure before issue 17 at the same corner (issue 17) | 525 fJ against 351 fJ before (1.49 x; the paper: 93 fJ) | `make shifter-accept` |
| `shifter-total udvolt_lsdcvs_en_1 sf_125` | udvolt_lsdcvs_en_1 at sf/125C: shifter plus receivers per conversion into 4 udvolt_inv_1 + capacitor | shifter plus receivers per conversion at most 1.2 x the shifter's own figure before issue 17 at the same corner (issue 17) | 686 fJ against 509 fJ before (1.35 x; the paper: 93 fJ) | `make shifter-accept` |
| `shifter-total udvolt_lsdcvs_en_1 sf_m25` | udvolt_lsdcvs_en_1 at sf/-25C: shifter plus receivers per conversion into 4 udvolt_inv_1 + capacitor | shifter plus receivers per conversion at most 1.2 x the shifter's own figure before issue 17 at the same corner (issue 17) | 398 fJ against 251 fJ before (1.59 x; the paper: 93 fJ) | `make shifter-accept` |
| `shifter-total udvolt_lsdcvs_en_1 tt` | udvolt_lsdcvs_en_1 at tt/27C: shifter plus receivers per conversion into 4 udvolt_inv_1 + capacitor | shifter plus receivers per conversion at most 1.2 x the shifter's own figure before issue 17 at the same corner (issue 17) | 724 fJ against 483 fJ before (1.50 x; the paper: 93 fJ) | `make shifter-accept` |
| `shifter-total udvolt_lsdcvs_en_2 sf_m25` | udvolt_lsdcvs_en_2 at sf/-25C: shifter plus receivers per conversion into 4 udvolt_inv_1 + capacitor | shifter plus receivers per conversion at most 1.2 x the shifter's own figure before issue 17 at the same corner (issue 17) | 410 fJ against 300 fJ before (1.37 x; the paper: 93 fJ) | `make shifter-accept` |
| `shifter-regress udvolt_lsdcvs_1 ff_m40` | udvolt_lsdcvs_1 at ff/-40C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 29.6 -> 35.2 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_1 fs_125` | udvolt_lsdcvs_1 at fs/125C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | standby 135 -> 220 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_1 sf_125` | udvolt_lsdcvs_1 at sf/125C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 0.224 -> 0.261 us; standby 24.7 -> 27.5 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_1 sf_m25` | udvolt_lsdcvs_1 at sf/-25C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 29.6 -> 37.8 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_1 ss_100` | udvolt_lsdcvs_1 at ss/100C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 2.31 -> 3.22 us; standby 1.37 -> 2.94 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_1 tt` | udvolt_lsdcvs_1 at tt/27C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 10.3 -> 16.9 us; standby 0.257 -> 0.356 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_2 ff_m40` | udvolt_lsdcvs_2 at ff/-40C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 29.9 -> 34.1 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_2 fs_125` | udvolt_lsdcvs_2 at fs/125C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 0.403 -> 0.458 us; standby 234 -> 330 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_2 fs_m25` | udvolt_lsdcvs_2 at fs/-25C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | standby 34.9 -> 278 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_2 sf_125` | udvolt_lsdcvs_2 at sf/125C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 0.224 -> 0.253 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_2 sf_m25` | udvolt_lsdcvs_2 at sf/-25C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 31.3 -> 37.8 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_2 ss_100` | udvolt_lsdcvs_2 at ss/100C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 2.4 -> 3.37 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_2 tt` | udvolt_lsdcvs_2 at tt/27C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 9.99 -> 17.3 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_4 fs_125` | udvolt_lsdcvs_4 at fs/125C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | standby 377 -> 550 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_4 sf_m25` | udvolt_lsdcvs_4 at sf/-25C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 30.4 -> 36.1 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_4 ss_100` | udvolt_lsdcvs_4 at ss/100C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 2.58 -> 3.5 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_4 tt` | udvolt_lsdcvs_4 at tt/27C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 10.6 -> 17.9 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_en_1 ff_m40` | udvolt_lsdcvs_en_1 at ff/-40C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 31.4 -> 36.6 us; standby 0.165 -> 0.196 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_en_1 fs_125` | udvolt_lsdcvs_en_1 at fs/125C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 0.36 -> 0.454 us; standby 197 -> 222 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_en_1 fs_m25` | udvolt_lsdcvs_en_1 at fs/-25C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | standby 0.911 -> 52.6 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_en_1 sf_125` | udvolt_lsdcvs_en_1 at sf/125C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 0.243 -> 0.292 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_en_1 sf_m25` | udvolt_lsdcvs_en_1 at sf/-25C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 27.7 -> 38.5 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_en_1 ss_100` | udvolt_lsdcvs_en_1 at ss/100C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 2.64 -> 3.72 us; standby 1.74 -> 2.96 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_en_1 tt` | udvolt_lsdcvs_en_1 at tt/27C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 11.5 -> 17.8 us; standby 0.262 -> 0.374 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_en_2 fs_125` | udvolt_lsdcvs_en_2 at fs/125C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | standby 234 -> 320 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_en_2 sf_m25` | udvolt_lsdcvs_en_2 at sf/-25C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 30.3 -> 40.5 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_en_2 ss_100` | udvolt_lsdcvs_en_2 at ss/100C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 1.94 -> 3.58 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_en_2 tt` | udvolt_lsdcvs_en_2 at tt/27C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 8.91 -> 17.5 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `fanout-pool src/udvolt/flow.py` | the sign-off runs of make cells, drc, lvs and sim (Magic, KLayout, netgen: flow._parallel) on a ThreadPoolExecutor, and synthesis (flow.layouts) on a ProcessPoolExecutor | fanned out through the fan-out engine (udvolt.engine, dask.distributed), not a pool of their own (issue 39) | 2 pools in src/udvolt/flow.py; lib, libcheck and the shifter benches are on the engine | `grep -n PoolExecutor src/udvolt/flow.py` (tests/test_unmet.py) |
| `lib-cpu every-cell` | the ngspice CPU of an every-cell `make lib` (41 cells at the three corners) in a clean-clone `.ci/run` on two cores | at most 3200 CPU s (`ci_cost.LIB_CPU_BOUND_S`) | 3612 CPU s at c557e36, alone on the machine (logic, isolation and tie 22.2 per cell-corner, level shifters 98.5); 3984 s at 3ea7eaa on a slower machine | `python -m udvolt bench ci --env UDVOLT_LIB_KEYS=ignore` (reports/ci_cost.md, run B) |
| `ci-minutes keys` | a clean-clone `.ci/run` on two cores with the committed Liberty keys (what CI runs; empty caches) | at most the specification, [ci] max_minutes_on_2_cores_keys: 30 minutes | 32.4 minutes at 78971d9, alone on the machine (green, 1814 passed; drc 281 s, shifter-accept 358, libcheck 480, pytest 539) | `python -m udvolt bench ci` (reports/ci_cost.md, run A) |
| `liberty-pair tt_025C_1v80 udvolt_mux2_1 A0 (input pin, when !A1&S)` | udvolt_mux2_1 at tt_025C_1v80: pin A0's internal_power (input pin, when !A1&S), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -1e-07 pJ at slew 0.01 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair tt_025C_1v80 udvolt_nand3_1 B (input pin, when !A&!C)` | udvolt_nand3_1 at tt_025C_1v80: pin B's internal_power (input pin, when !A&!C), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -1e-07 pJ at slew 1.5 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair tt_025C_1v80 udvolt_nand3_2 B (input pin, when !A&!C)` | udvolt_nand3_2 at tt_025C_1v80: pin B's internal_power (input pin, when !A&!C), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -1e-07 pJ at slew 0.01 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair tt_025C_1v80 udvolt_nor3_1 A (input pin, when !B&C)` | udvolt_nor3_1 at tt_025C_1v80: pin A's internal_power (input pin, when !B&C), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -3.2e-06 pJ at slew 0.6507 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair tt_025C_1v80 udvolt_nor3_2 A (input pin, when !B&C)` | udvolt_nor3_2 at tt_025C_1v80: pin A's internal_power (input pin, when !B&C), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -4e-07 pJ at slew 1.5 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair tt_025C_1v80 udvolt_isohi_1 A (input pin, when SLEEP)` | udvolt_isohi_1 at tt_025C_1v80: pin A's internal_power (input pin, when SLEEP), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -1.7e-07 pJ at slew 1.5 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair tt_025C_1v80 udvolt_isohi_2 A (input pin, when SLEEP)` | udvolt_isohi_2 at tt_025C_1v80: pin A's internal_power (input pin, when SLEEP), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -6e-08 pJ at slew 0.6507 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ss_100C_1v60 udvolt_mux2_1 A0 (input pin, when !A1&S)` | udvolt_mux2_1 at ss_100C_1v60: pin A0's internal_power (input pin, when !A1&S), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -3e-08 pJ at slew 0.2823 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ss_100C_1v60 udvolt_mux2_1 A1 (input pin, when !A0&!S)` | udvolt_mux2_1 at ss_100C_1v60: pin A1's internal_power (input pin, when !A0&!S), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -1e-07 pJ at slew 0.01 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ss_100C_1v60 udvolt_mux2_2 A0 (input pin, when !A1&S)` | udvolt_mux2_2 at ss_100C_1v60: pin A0's internal_power (input pin, when !A1&S), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -1e-07 pJ at slew 0.01 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ss_100C_1v60 udvolt_mux2_2 A1 (input pin, when !A0&!S)` | udvolt_mux2_2 at ss_100C_1v60: pin A1's internal_power (input pin, when !A0&!S), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -2e-07 pJ at slew 1.5 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ss_100C_1v60 udvolt_nand3_1 B (input pin, when !A&!C)` | udvolt_nand3_1 at ss_100C_1v60: pin B's internal_power (input pin, when !A&!C), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -1e-07 pJ at slew 0.01 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ss_100C_1v60 udvolt_nand3_2 B (input pin, when !A&!C)` | udvolt_nand3_2 at ss_100C_1v60: pin B's internal_power (input pin, when !A&!C), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -2e-07 pJ at slew 0.1225 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ss_100C_1v60 udvolt_isohi_1 A (input pin, when SLEEP)` | udvolt_isohi_1 at ss_100C_1v60: pin A's internal_power (input pin, when SLEEP), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -4.2e-07 pJ at slew 1.5 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ss_100C_1v60 udvolt_isohi_2 A (input pin, when SLEEP)` | udvolt_isohi_2 at ss_100C_1v60: pin A's internal_power (input pin, when SLEEP), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -3.6e-07 pJ at slew 1.5 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ff_n40C_1v95 udvolt_mux2_2 A0 (input pin, when !A1&S)` | udvolt_mux2_2 at ff_n40C_1v95: pin A0's internal_power (input pin, when !A1&S), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -1e-07 pJ at slew 0.023 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ff_n40C_1v95 udvolt_nand3_1 B (input pin, when !A&!C)` | udvolt_nand3_1 at ff_n40C_1v95: pin B's internal_power (input pin, when !A&!C), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -1e-07 pJ at slew 0.01 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ff_n40C_1v95 udvolt_nand3_1 C (input pin, when !A&!B)` | udvolt_nand3_1 at ff_n40C_1v95: pin C's internal_power (input pin, when !A&!B), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -1e-07 pJ at slew 0.6507 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ff_n40C_1v95 udvolt_nand3_2 C (input pin, when !A&!B)` | udvolt_nand3_2 at ff_n40C_1v95: pin C's internal_power (input pin, when !A&!B), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -1e-07 pJ at slew 0.0531 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ff_n40C_1v95 udvolt_nor3_1 A (input pin, when !B&C)` | udvolt_nor3_1 at ff_n40C_1v95: pin A's internal_power (input pin, when !B&C), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -2.1e-06 pJ at slew 0.023 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ff_n40C_1v95 udvolt_nor3_2 A (input pin, when !B&C)` | udvolt_nor3_2 at ff_n40C_1v95: pin A's internal_power (input pin, when !B&C), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -4e-07 pJ at slew 1.5 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ff_n40C_1v95 udvolt_a21oi_1 B1 (input pin, when A1&A2)` | udvolt_a21oi_1 at ff_n40C_1v95: pin B1's internal_power (input pin, when A1&A2), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -2e-07 pJ at slew 1.5 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ff_n40C_1v95 udvolt_o21ai_1 A1 (input pin, when !A2&!B1)` | udvolt_o21ai_1 at ff_n40C_1v95: pin A1's internal_power (input pin, when !A2&!B1), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -2e-07 pJ at slew 1.5 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ff_n40C_1v95 udvolt_o21ai_1 A2 (input pin, when !A1&!B1)` | udvolt_o21ai_1 at ff_n40C_1v95: pin A2's internal_power (input pin, when !A1&!B1), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -1e-07 pJ at slew 0.2823 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ff_n40C_1v95 udvolt_o21ai_2 A1 (input pin, when !A2&!B1)` | udvolt_o21ai_2 at ff_n40C_1v95: pin A1's internal_power (input pin, when !A2&!B1), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -1e-07 pJ at slew 1.5 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ff_n40C_1v95 udvolt_or2_1 A (input pin, when B)` | udvolt_or2_1 at ff_n40C_1v95: pin A's internal_power (input pin, when B), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -2e-07 pJ at slew 0.6507 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ff_n40C_1v95 udvolt_or2_2 A (input pin, when B)` | udvolt_or2_2 at ff_n40C_1v95: pin A's internal_power (input pin, when B), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -3e-07 pJ at slew 0.6507 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ff_n40C_1v95 udvolt_isohi_1 A (input pin, when SLEEP)` | udvolt_isohi_1 at ff_n40C_1v95: pin A's internal_power (input pin, when SLEEP), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -2e-07 pJ at slew 1.5 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
| `liberty-pair ff_n40C_1v95 udvolt_isohi_2 A (input pin, when SLEEP)` | udvolt_isohi_2 at ff_n40C_1v95: pin A's internal_power (input pin, when SLEEP), rise_power + fall_power at every table point | at least the specification, [liberty] power_pair_floor_pj (0 pJ) | -7e-08 pJ at slew 1.5 ns (the least; lib/ as written, five digits) | `make lib` (libcheck's lint) |
