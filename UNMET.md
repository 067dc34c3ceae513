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
| `shifter-edge udvolt_lsdcvs_1 ff_m40` | udvolt_lsdcvs_1 at ff/-40C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.4 ns against 0.639 ns (2.19 x), fall 1.01 ns against 0.258 ns (3.92 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_1 sf_125` | udvolt_lsdcvs_1 at sf/125C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X fall 0.568 ns against 0.361 ns (1.57 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_1 sf_m25` | udvolt_lsdcvs_1 at sf/-25C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.62 ns against 0.792 ns (2.05 x), fall 2.87 ns against 0.28 ns (10.25 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_1 ss_100` | udvolt_lsdcvs_1 at ss/100C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.09 ns against 0.71 ns (1.54 x), fall 0.745 ns against 0.446 ns (1.67 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_1 tt` | udvolt_lsdcvs_1 at tt/27C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.16 ns against 0.65 ns (1.78 x), fall 0.771 ns against 0.337 ns (2.29 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_2 ff_m40` | udvolt_lsdcvs_2 at ff/-40C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.05 ns against 0.328 ns (3.20 x), fall 0.835 ns against 0.155 ns (5.39 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_2 fs_125` | udvolt_lsdcvs_2 at fs/125C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.42 ns against 0.302 ns (1.39 x), fall 0.385 ns against 0.242 ns (1.59 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_2 sf_125` | udvolt_lsdcvs_2 at sf/125C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.48 ns against 0.355 ns (1.35 x), fall 0.437 ns against 0.205 ns (2.13 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_2 sf_m25` | udvolt_lsdcvs_2 at sf/-25C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.24 ns against 0.404 ns (3.07 x), fall 2.33 ns against 0.165 ns (14.09 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_2 ss_100` | udvolt_lsdcvs_2 at ss/100C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.81 ns against 0.368 ns (2.20 x), fall 0.578 ns against 0.245 ns (2.36 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_2 tt` | udvolt_lsdcvs_2 at tt/27C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.89 ns against 0.335 ns (2.66 x), fall 0.628 ns against 0.191 ns (3.29 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_4 ff_m40` | udvolt_lsdcvs_4 at ff/-40C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.92 ns against 0.184 ns (4.99 x), fall 0.941 ns against 0.118 ns (8.01 x) (udvolt_buf_4) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_4 fs_125` | udvolt_lsdcvs_4 at fs/125C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.35 ns against 0.187 ns (1.87 x), fall 0.351 ns against 0.161 ns (2.18 x) (udvolt_buf_4) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_4 sf_125` | udvolt_lsdcvs_4 at sf/125C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.36 ns against 0.206 ns (1.75 x), fall 0.436 ns against 0.146 ns (2.98 x) (udvolt_buf_4) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_4 sf_m25` | udvolt_lsdcvs_4 at sf/-25C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.11 ns against 0.22 ns (5.05 x), fall 2.4 ns against 0.122 ns (19.72 x) (udvolt_buf_4) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_4 ss_100` | udvolt_lsdcvs_4 at ss/100C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.72 ns against 0.214 ns (3.36 x), fall 0.585 ns against 0.164 ns (3.58 x) (udvolt_buf_4) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_4 tt` | udvolt_lsdcvs_4 at tt/27C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.79 ns against 0.192 ns (4.11 x), fall 0.678 ns against 0.135 ns (5.03 x) (udvolt_buf_4) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_1 ff_m40` | udvolt_lsdcvs_en_1 at ff/-40C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.73 ns against 0.639 ns (2.71 x), fall 1.01 ns against 0.258 ns (3.93 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_1 sf_125` | udvolt_lsdcvs_en_1 at sf/125C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X fall 0.55 ns against 0.361 ns (1.52 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_1 sf_m25` | udvolt_lsdcvs_en_1 at sf/-25C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 2.02 ns against 0.792 ns (2.55 x), fall 2.74 ns against 0.28 ns (9.80 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_1 ss_100` | udvolt_lsdcvs_en_1 at ss/100C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.2 ns against 0.71 ns (1.69 x), fall 0.722 ns against 0.446 ns (1.62 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_1 tt` | udvolt_lsdcvs_en_1 at tt/27C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.34 ns against 0.65 ns (2.06 x), fall 0.751 ns against 0.337 ns (2.23 x) (udvolt_buf_1) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_2 ff_m40` | udvolt_lsdcvs_en_2 at ff/-40C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.49 ns against 0.328 ns (4.55 x), fall 1.08 ns against 0.155 ns (6.95 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_2 fs_125` | udvolt_lsdcvs_en_2 at fs/125C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.48 ns against 0.302 ns (1.59 x), fall 0.379 ns against 0.242 ns (1.56 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_2 sf_125` | udvolt_lsdcvs_en_2 at sf/125C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 0.49 ns against 0.355 ns (1.38 x), fall 0.466 ns against 0.205 ns (2.27 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_2 sf_m25` | udvolt_lsdcvs_en_2 at sf/-25C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.74 ns against 0.404 ns (4.31 x), fall 2.98 ns against 0.165 ns (18.03 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_2 ss_100` | udvolt_lsdcvs_en_2 at ss/100C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.04 ns against 0.368 ns (2.83 x), fall 0.637 ns against 0.245 ns (2.60 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-edge udvolt_lsdcvs_en_2 tt` | udvolt_lsdcvs_en_2 at tt/27C: X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all) | X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17) | X rise 1.19 ns against 0.335 ns (3.55 x), fall 0.744 ns against 0.191 ns (3.90 x) (udvolt_buf_2) | `make shifter-accept` |
| `shifter-energy udvolt_lsdcvs_1 tt` | udvolt_lsdcvs_1 at tt/27C: energy per transition at 100 kHz (both supplies) | at most 400 fJ per transition at 0.4 V, tt/27 C, for X1 (issue 6) | 659.4 fJ per transition (659.3 fJ from VDDH, 0.03 fJ from VDDL) | `make shifter-accept` |
| `shifter-min-vddl udvolt_lsdcvs_1 tt` | udvolt_lsdcvs_1 at tt/27C: X on its rail at the end of every 100 kHz half period at VDDL 0.33 V | min VDDL at most 0.33 V at tt/27 C for every drive: converts at 0.33 V (issue 6) | at VDDL 0.33 V: X at 0.000 V at the end of a high half period (at least 1.71 V); no rising or falling X within the half period | `make shifter-accept` |
| `shifter-min-vddl udvolt_lsdcvs_2 tt` | udvolt_lsdcvs_2 at tt/27C: X on its rail at the end of every 100 kHz half period at VDDL 0.33 V | min VDDL at most 0.33 V at tt/27 C for every drive: converts at 0.33 V (issue 6) | at VDDL 0.33 V: X at 0.000 V at the end of a high half period (at least 1.71 V); no falling X within the half period | `make shifter-accept` |
| `shifter-min-vddl udvolt_lsdcvs_4 tt` | udvolt_lsdcvs_4 at tt/27C: X on its rail at the end of every 100 kHz half period at VDDL 0.33 V | min VDDL at most 0.33 V at tt/27 C for every drive: converts at 0.33 V (issue 6) | at VDDL 0.33 V: X at 0.000 V at the end of a high half period (at least 1.71 V); no rising or falling X within the half period | `make shifter-accept` |
| `shifter-min-vddl udvolt_lsdcvs_en_1 tt` | udvolt_lsdcvs_en_1 at tt/27C: X on its rail at the end of every 100 kHz half period at VDDL 0.33 V | min VDDL at most 0.33 V at tt/27 C for every drive: converts at 0.33 V (issue 6) | at VDDL 0.33 V: X at 0.000 V at the end of a high half period (at least 1.71 V) | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_1 fs_m25` | udvolt_lsdcvs_1 at fs/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 47.80 us after the rise, 12.08 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_1 sf_m25` | udvolt_lsdcvs_1 at sf/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 35.32 us after the rise, 19.27 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_1 tt` | udvolt_lsdcvs_1 at tt/27C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 12.19 us after the rise, 10.42 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_2 fs_m25` | udvolt_lsdcvs_2 at fs/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 47.90 us after the rise, 22.92 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_2 sf_m25` | udvolt_lsdcvs_2 at sf/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 28.60 us after the rise, 18.03 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_2 tt` | udvolt_lsdcvs_2 at tt/27C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 12.37 us after the rise, 7.63 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_4 fs_m25` | udvolt_lsdcvs_4 at fs/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 48.72 us after the rise, 18.42 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_4 sf_m25` | udvolt_lsdcvs_4 at sf/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 33.52 us after the rise, 17.65 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_4 tt` | udvolt_lsdcvs_4 at tt/27C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 12.60 us after the rise, 6.38 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_en_1 fs_m25` | udvolt_lsdcvs_en_1 at fs/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 48.32 us after the rise, 40.77 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_en_1 sf_m25` | udvolt_lsdcvs_en_1 at sf/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 32.27 us after the rise, 18.82 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_en_1 tt` | udvolt_lsdcvs_en_1 at tt/27C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 10.92 us after the rise, 8.96 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_en_2 fs_m25` | udvolt_lsdcvs_en_2 at fs/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 44.57 us after the rise, 37.46 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_en_2 sf_m25` | udvolt_lsdcvs_en_2 at sf/-25C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 21.62 us after the rise, 18.16 us after the fall | `make shifter-accept` |
| `shifter-settle udvolt_lsdcvs_en_2 tt` | udvolt_lsdcvs_en_2 at tt/27C: settling time after each edge of the held step | converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6) | settles 8.04 us after the rise, 8.05 us after the fall | `make shifter-accept` |
| `shifter-total udvolt_lsdcvs_1 sf_125` | udvolt_lsdcvs_1 at sf/125C: shifter plus receivers per conversion into 4 udvolt_inv_1 + capacitor | shifter plus receivers per conversion at most 1.2 x the shifter's own figure before issue 17 at the same corner (issue 17) | 631 fJ against 489 fJ before (1.29 x; the paper: 93 fJ) | `make shifter-accept` |
| `shifter-total udvolt_lsdcvs_1 sf_m25` | udvolt_lsdcvs_1 at sf/-25C: shifter plus receivers per conversion into 4 udvolt_inv_1 + capacitor | shifter plus receivers per conversion at most 1.2 x the shifter's own figure before issue 17 at the same corner (issue 17) | 361 fJ against 251 fJ before (1.44 x; the paper: 93 fJ) | `make shifter-accept` |
| `shifter-total udvolt_lsdcvs_1 tt` | udvolt_lsdcvs_1 at tt/27C: shifter plus receivers per conversion into 4 udvolt_inv_1 + capacitor | shifter plus receivers per conversion at most 1.2 x the shifter's own figure before issue 17 at the same corner (issue 17) | 680 fJ against 460 fJ before (1.48 x; the paper: 93 fJ) | `make shifter-accept` |
| `shifter-total udvolt_lsdcvs_2 sf_m25` | udvolt_lsdcvs_2 at sf/-25C: shifter plus receivers per conversion into 4 udvolt_inv_1 + capacitor | shifter plus receivers per conversion at most 1.2 x the shifter's own figure before issue 17 at the same corner (issue 17) | 371 fJ against 292 fJ before (1.27 x; the paper: 93 fJ) | `make shifter-accept` |
| `shifter-total udvolt_lsdcvs_4 sf_m25` | udvolt_lsdcvs_4 at sf/-25C: shifter plus receivers per conversion into 4 udvolt_inv_1 + capacitor | shifter plus receivers per conversion at most 1.2 x the shifter's own figure before issue 17 at the same corner (issue 17) | 442 fJ against 351 fJ before (1.26 x; the paper: 93 fJ) | `make shifter-accept` |
| `shifter-total udvolt_lsdcvs_en_1 sf_125` | udvolt_lsdcvs_en_1 at sf/125C: shifter plus receivers per conversion into 4 udvolt_inv_1 + capacitor | shifter plus receivers per conversion at most 1.2 x the shifter's own figure before issue 17 at the same corner (issue 17) | 621 fJ against 509 fJ before (1.22 x; the paper: 93 fJ) | `make shifter-accept` |
| `shifter-total udvolt_lsdcvs_en_1 sf_m25` | udvolt_lsdcvs_en_1 at sf/-25C: shifter plus receivers per conversion into 4 udvolt_inv_1 + capacitor | shifter plus receivers per conversion at most 1.2 x the shifter's own figure before issue 17 at the same corner (issue 17) | 364 fJ against 251 fJ before (1.45 x; the paper: 93 fJ) | `make shifter-accept` |
| `shifter-total udvolt_lsdcvs_en_1 tt` | udvolt_lsdcvs_en_1 at tt/27C: shifter plus receivers per conversion into 4 udvolt_inv_1 + capacitor | shifter plus receivers per conversion at most 1.2 x the shifter's own figure before issue 17 at the same corner (issue 17) | 630 fJ against 483 fJ before (1.31 x; the paper: 93 fJ) | `make shifter-accept` |
| `shifter-total udvolt_lsdcvs_en_2 sf_m25` | udvolt_lsdcvs_en_2 at sf/-25C: shifter plus receivers per conversion into 4 udvolt_inv_1 + capacitor | shifter plus receivers per conversion at most 1.2 x the shifter's own figure before issue 17 at the same corner (issue 17) | 400 fJ against 300 fJ before (1.33 x; the paper: 93 fJ) | `make shifter-accept` |
| `shifter-regress udvolt_lsdcvs_1 ff_m40` | udvolt_lsdcvs_1 at ff/-40C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 29.6 -> 33.6 us; standby 0.152 -> 0.221 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_1 fs_125` | udvolt_lsdcvs_1 at fs/125C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | standby 135 -> 220 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_1 fs_m25` | udvolt_lsdcvs_1 at fs/-25C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | standby 9.38 -> 38.8 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_1 sf_125` | udvolt_lsdcvs_1 at sf/125C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 0.224 -> 0.261 us; standby 24.7 -> 27.6 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_1 sf_m25` | udvolt_lsdcvs_1 at sf/-25C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 29.6 -> 36.2 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_1 ss_100` | udvolt_lsdcvs_1 at ss/100C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 2.31 -> 3.03 us; standby 1.37 -> 3.03 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_1 tt` | udvolt_lsdcvs_1 at tt/27C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 10.3 -> 12.3 us; standby 0.257 -> 0.44 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_2 ff_m40` | udvolt_lsdcvs_2 at ff/-40C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | standby 0.19 -> 0.231 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_2 fs_125` | udvolt_lsdcvs_2 at fs/125C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 0.403 -> 0.458 us; standby 234 -> 330 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_2 fs_m25` | udvolt_lsdcvs_2 at fs/-25C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | standby 34.9 -> 570 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_2 sf_125` | udvolt_lsdcvs_2 at sf/125C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 0.224 -> 0.253 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_2 sf_m25` | udvolt_lsdcvs_2 at sf/-25C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 31.3 -> 36.2 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_2 ss_100` | udvolt_lsdcvs_2 at ss/100C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 2.4 -> 3.18 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_2 tt` | udvolt_lsdcvs_2 at tt/27C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 9.99 -> 12.6 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_4 fs_125` | udvolt_lsdcvs_4 at fs/125C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | standby 377 -> 550 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_4 sf_m25` | udvolt_lsdcvs_4 at sf/-25C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 30.4 -> 33.8 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_4 ss_100` | udvolt_lsdcvs_4 at ss/100C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 2.58 -> 3.3 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_4 tt` | udvolt_lsdcvs_4 at tt/27C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 10.6 -> 13 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_en_1 ff_m40` | udvolt_lsdcvs_en_1 at ff/-40C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | standby 0.165 -> 0.213 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_en_1 fs_125` | udvolt_lsdcvs_en_1 at fs/125C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 0.36 -> 0.406 us; standby 197 -> 220 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_en_1 fs_m25` | udvolt_lsdcvs_en_1 at fs/-25C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | standby 0.911 -> 14.6 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_en_1 sf_m25` | udvolt_lsdcvs_en_1 at sf/-25C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | settling 27.7 -> 35 us | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_en_1 ss_100` | udvolt_lsdcvs_en_1 at ss/100C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | standby 1.74 -> 2.92 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_en_1 tt` | udvolt_lsdcvs_en_1 at tt/27C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | standby 0.262 -> 0.432 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
| `shifter-regress udvolt_lsdcvs_en_2 fs_125` | udvolt_lsdcvs_en_2 at fs/125C: conversion, settling, standby and min VDDL (54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | standby 234 -> 319 nW | `make shifter report` (reports/level_shifter.csv against level_shifter_before_issue17.csv) |
