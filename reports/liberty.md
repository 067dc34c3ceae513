# Liberty (make lib)

Written by `python -m udvolt libreport` from lib/*.lib, build/results/lib.json (`make lib`: src/udvolt/characterise/liberty.py, checked by `libcheck`) and, where it was run, build/bench/liberty_step.json (`python -m udvolt bench step`). Level shifters: their data input swings 0..VDDL, the library's voltage_map VDDL at that corner.

| corner | VDDH V | VDDL V | lint | OpenSTA | cells | worst arrival ns |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.8 | 0.4 | clean | ok | 41 | 1719.0471 |
| ss_100C_1v60 | 1.6 | 0.4 | clean | ok | 41 | 834.2482 |
| ff_n40C_1v95 | 1.95 | 0.45 | clean | ok | 41 | 5271.23 |

## Independent re-simulation (libcheck, src/udvolt/verify/libresim.py)

`python -m udvolt libcheck` at bfd489a: every cell at every corner, the smallest slew with the smallest load and the largest with the largest, on a bench written apart from the characteriser (README 'Independent Liberty check'). Per entry kind the largest deviation found:

| corner | kind | tolerance | entries | failing | largest | where |
|---|---|---|---|---|---|---|
| ff_n40C_1v95 | delay | 3 % | 356 | 0 | 0.52 % | udvolt_lsdcvs_en_1 cell_rise A->X when EN (max): Liberty 85.343, simulated 85.791 |
| ff_n40C_1v95 | transition | 5 % | 356 | 0 | 1.48 % | udvolt_isohi_2 rise_transition SLEEP->X when !A (min): Liberty 0.016287, simulated 0.016532 |
| ff_n40C_1v95 | power | 10 % | 356 | 0 | 3.15 % | udvolt_nand3_2 rise_power A->Y when B&C (max): Liberty 0.027323, simulated 0.026487 |
| ff_n40C_1v95 | input_power | 15 % | 232 | 0 | 9.33 % | udvolt_lsdcvs_en_2 rise_power pin EN when !A (min): Liberty 0.031008, simulated 0.025426 |
| ff_n40C_1v95 | leakage | 10 % | 199 | 0 | 0.00 % | udvolt_isolo_1 leakage_power when !A&!SLEEP (dc): Liberty 0.11356, simulated 0.11355 |
| ff_n40C_1v95 | capacitance | 15 % | 213 | 0 | 3.21 % | udvolt_lsdcvs_1 fall_capacitance pin A (range): Liberty 0.021991, simulated [0.021279, 0.021307] |
| ff_n40C_1v95 | findings (model, coverage, missing) | - | 0 | 0 | - | - |
| ss_100C_1v60 | delay | 3 % | 356 | 0 | 0.15 % | udvolt_or2_1 cell_rise B->X when !A (min): Liberty 0.078937, simulated 0.079057 |
| ss_100C_1v60 | transition | 5 % | 356 | 0 | 1.47 % | udvolt_isohi_1 rise_transition SLEEP->X when !A (min): Liberty 0.030454, simulated 0.030907 |
| ss_100C_1v60 | power | 10 % | 356 | 0 | 3.11 % | udvolt_nor3_2 fall_power C->Y when !A&!B (min): Liberty 0.0068299, simulated 0.006103 |
| ss_100C_1v60 | input_power | 15 % | 232 | 0 | 14.67 % | udvolt_nor3_2 fall_power pin B when !A&C (min): Liberty 0.0044699, simulated 0.0038982 |
| ss_100C_1v60 | leakage | 10 % | 199 | 0 | 0.00 % | udvolt_isolo_1 cell_leakage_power mean of the states (dc): Liberty 1.2913, simulated 1.2913 |
| ss_100C_1v60 | capacitance | 15 % | 213 | 0 | 1.28 % | udvolt_lsdcvs_1 fall_capacitance pin A (range): Liberty 0.021744, simulated [0.021442, 0.02147] |
| ss_100C_1v60 | findings (model, coverage, missing) | - | 0 | 0 | - | - |
| tt_025C_1v80 | delay | 3 % | 356 | 0 | 0.21 % | udvolt_lsdcvs_en_2 cell_rise EN->X when A (max): Liberty 147.62, simulated 147.31 |
| tt_025C_1v80 | transition | 5 % | 356 | 0 | 1.35 % | udvolt_or2_2 rise_transition B->X when !A (min): Liberty 0.018016, simulated 0.018262 |
| tt_025C_1v80 | power | 10 % | 356 | 0 | 3.08 % | udvolt_o21ai_2 rise_power B1->Y when A1&!A2 (max): Liberty 0.017918, simulated 0.017383 |
| tt_025C_1v80 | input_power | 15 % | 232 | 0 | 8.22 % | udvolt_nor3_1 fall_power pin B when !A&C (min): Liberty 0.0026839, simulated 0.00248 |
| tt_025C_1v80 | leakage | 10 % | 199 | 0 | 0.01 % | udvolt_nor2_2 leakage_power when A&B (dc): Liberty 0.01431, simulated 0.014311 |
| tt_025C_1v80 | capacitance | 15 % | 213 | 0 | 1.99 % | udvolt_lsdcvs_en_2 fall_capacitance pin A (range): Liberty 0.017874, simulated [0.011736, 0.017524] |
| tt_025C_1v80 | findings (model, coverage, missing) | - | 0 | 0 | - | - |

## Internal power below zero

An edge's energy holds the charge its input couples into the supply rails, which the opposite edge returns (README, Liberty): an entry is below zero where that charge is more than what the edge draws besides. The lint refuses a wholly negative table and any point where rise_power + fall_power is below zero (gate `liberty-power-sign`).

| corner | output power tables | with an entry below zero | wholly below zero | entries below zero | lowest entry pJ | where |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 178 | 23 | 0 | 818 | -0.008349 | udvolt_inv_4 A->Y fall_power |
| ss_100C_1v60 | 178 | 23 | 0 | 743 | -0.006462 | udvolt_inv_4 A->Y fall_power |
| ff_n40C_1v95 | 178 | 26 | 0 | 812 | -0.01012 | udvolt_inv_4 A->Y fall_power |
| the kit's sky130_fd_sc_hd__tt_025C_1v80.lib | 2592 | 1376 | 33 | 33472 | -8.03 | sky130_fd_sc_hd__buf_8 A->X fall_power |

## Time step: every step halved

`python -m udvolt bench step` at 3fea521 over 35 cells at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95: every entry characterised again with every time step halved (the max step, the fine step and its growth, the shifters' fine and base steps), against the entry at full step; gate `liberty-step`, within 1% (relative to the larger value, near zero to 1 % of its line's largest). 21 s at full step, 5343 s at half; 349 entries past, 0 not paired.

| entry kind | entries | largest move | where |
|---|---|---|---|
| area | 105 | 0.000 % |  |
| capacitance | 213 | 1.304 % | ss_100C_1v60 udvolt_lsdcvs_4 pin (A): capacitance, line 31: 0.0165 -> 0.016718 |
| cell_fall | 13083 | 0.200 % | ff_n40C_1v95 udvolt_o21ai_2 cell_fall (udvolt_delay_7x7): cell_fall, line 303: 0.0068578 -> 0.0068795 |
| cell_fall index | 3738 | 0.000 % |  |
| cell_leakage_power | 105 | 0.000 % |  |
| cell_rise | 13083 | 0.325 % | ff_n40C_1v95 udvolt_lsdcvs_en_1 cell_rise (udvolt_delay_7x7): cell_rise, line 101: 84.549 -> 84.825 |
| cell_rise index | 3738 | 0.000 % |  |
| fall_capacitance | 213 | 2.501 % | tt_025C_1v80 udvolt_lsdcvs_en_2 pin (A): fall_capacitance, line 41: 0.017874 -> 0.017427 |
| fall_power | 14301 | 25.087 % | tt_025C_1v80 udvolt_nand2_1 fall_power (udvolt_power_7x7): fall_power, line 144: 6.5815e-06 -> 4.9304e-06 |
| fall_power index | 4956 | 0.000 % |  |
| fall_transition | 13083 | 1.853 % | ss_100C_1v60 udvolt_mux2_1 fall_transition (udvolt_delay_7x7): fall_transition, line 463: 0.021154 -> 0.020762 |
| fall_transition index | 3738 | 0.000 % |  |
| input_voltage_range | 30 | 0.000 % |  |
| max_capacitance | 105 | 0.138 % | tt_025C_1v80 udvolt_lsdcvs_4 pin (X): max_capacitance, line 45: 0.42122 -> 0.4218 |
| max_transition | 213 | 0.000 % |  |
| output_voltage_range | 30 | 0.000 % |  |
| rise_capacitance | 213 | 1.658 % | ff_n40C_1v95 udvolt_lsdcvs_en_2 pin (A): rise_capacitance, line 40: 0.017673 -> 0.01738 |
| rise_power | 14301 | 43.396 % | tt_025C_1v80 udvolt_mux2_1 rise_power (udvolt_power_7x7): rise_power, line 251: -0.000106 -> -6e-05 |
| rise_power index | 4956 | 0.000 % |  |
| rise_transition | 13083 | 3.052 % | ff_n40C_1v95 udvolt_lsdcvs_en_1 rise_transition (udvolt_delay_7x7): rise_transition, line 112: 0.15533 -> 0.15059 |
| rise_transition index | 3738 | 0.000 % |  |
| value | 486 | 0.000 % |  |

Entries past the tolerance, per corner, cell and entry (each an UNMET.md row, tests/test_liberty_step.py):

| UNMET.md id | entries past | largest move | where |
|---|---|---|---|
| `liberty-step ff_n40C_1v95 udvolt_isolo_2 fall_power` | 1 | 1.03 % | ff_n40C_1v95 udvolt_isolo_2 fall_power (udvolt_power_7x7): fall_power, line 226: -3.2283e-05 -> -3.2619e-05 (1.03 %) |
| `liberty-step ff_n40C_1v95 udvolt_lsdcvs_1 capacitance pin A` | 1 | 1.10 % | ff_n40C_1v95 udvolt_lsdcvs_1 pin (A): capacitance, line 31: 0.021764 -> 0.022007 (1.10 %) |
| `liberty-step ff_n40C_1v95 udvolt_lsdcvs_1 rise_capacitance pin A` | 1 | 1.55 % | ff_n40C_1v95 udvolt_lsdcvs_1 pin (A): rise_capacitance, line 32: 0.021598 -> 0.021937 (1.55 %) |
| `liberty-step ff_n40C_1v95 udvolt_lsdcvs_2 fall_capacitance pin A` | 1 | 1.21 % | ff_n40C_1v95 udvolt_lsdcvs_2 pin (A): fall_capacitance, line 33: 0.017457 -> 0.01767 (1.21 %) |
| `liberty-step ff_n40C_1v95 udvolt_lsdcvs_2 rise_capacitance pin A` | 1 | 1.30 % | ff_n40C_1v95 udvolt_lsdcvs_2 pin (A): rise_capacitance, line 32: 0.01785 -> 0.017618 (1.30 %) |
| `liberty-step ff_n40C_1v95 udvolt_lsdcvs_4 fall_capacitance pin A` | 1 | 1.16 % | ff_n40C_1v95 udvolt_lsdcvs_4 pin (A): fall_capacitance, line 33: 0.016605 -> 0.0168 (1.16 %) |
| `liberty-step ff_n40C_1v95 udvolt_lsdcvs_en_1 rise_transition` | 22 | 3.05 % | ff_n40C_1v95 udvolt_lsdcvs_en_1 rise_transition (udvolt_delay_7x7): rise_transition, line 112: 0.15533 -> 0.15059 (3.05 %) |
| `liberty-step ff_n40C_1v95 udvolt_lsdcvs_en_2 capacitance pin A` | 1 | 1.22 % | ff_n40C_1v95 udvolt_lsdcvs_en_2 pin (A): capacitance, line 39: 0.017611 -> 0.017397 (1.22 %) |
| `liberty-step ff_n40C_1v95 udvolt_lsdcvs_en_2 rise_capacitance pin A` | 1 | 1.66 % | ff_n40C_1v95 udvolt_lsdcvs_en_2 pin (A): rise_capacitance, line 40: 0.017673 -> 0.01738 (1.66 %) |
| `liberty-step ff_n40C_1v95 udvolt_lsdcvs_en_2 rise_power` | 7 | 6.15 % | ff_n40C_1v95 udvolt_lsdcvs_en_2 rise_power (udvolt_power_in_7): rise_power, line 52: -4.2836e-05 -> -4.5641e-05 (6.15 %) |
| `liberty-step ff_n40C_1v95 udvolt_lsdcvs_en_2 rise_transition` | 5 | 1.94 % | ff_n40C_1v95 udvolt_lsdcvs_en_2 rise_transition (udvolt_delay_7x7): rise_transition, line 186: 0.1715 -> 0.16818 (1.94 %) |
| `liberty-step ff_n40C_1v95 udvolt_mux2_1 fall_transition` | 1 | 1.06 % | ff_n40C_1v95 udvolt_mux2_1 fall_transition (udvolt_delay_7x7): fall_transition, line 462: 0.0099337 -> 0.0098288 (1.06 %) |
| `liberty-step ff_n40C_1v95 udvolt_mux2_1 rise_power` | 31 | 11.19 % | ff_n40C_1v95 udvolt_mux2_1 rise_power (udvolt_power_7x7): rise_power, line 250: -0.0004645 -> -0.0004125 (11.19 %) |
| `liberty-step ff_n40C_1v95 udvolt_mux2_2 rise_power` | 14 | 1.66 % | ff_n40C_1v95 udvolt_mux2_2 rise_power (udvolt_power_7x7): rise_power, line 249: 0.007683 -> 0.007813 (1.66 %) |
| `liberty-step ff_n40C_1v95 udvolt_nand2_2 fall_power` | 2 | 1.13 % | ff_n40C_1v95 udvolt_nand2_2 fall_power (udvolt_power_7x7): fall_power, line 221: -0.00034761 -> -0.00035157 (1.13 %) |
| `liberty-step ff_n40C_1v95 udvolt_nand3_2 fall_power` | 1 | 1.44 % | ff_n40C_1v95 udvolt_nand3_2 fall_power (udvolt_power_7x7): fall_power, line 261: 1.6867e-05 -> 1.6578e-05 (1.44 %) |
| `liberty-step ff_n40C_1v95 udvolt_nor3_1 fall_power` | 1 | 1.67 % | ff_n40C_1v95 udvolt_nor3_1 fall_power (udvolt_power_7x7): fall_power, line 183: 9.1566e-06 -> 9.0036e-06 (1.67 %) |
| `liberty-step ff_n40C_1v95 udvolt_o21ai_2 fall_power` | 13 | 7.31 % | ff_n40C_1v95 udvolt_o21ai_2 fall_power (udvolt_power_7x7): fall_power, line 181: 3.8823e-05 -> 3.5986e-05 (7.31 %) |
| `liberty-step ff_n40C_1v95 udvolt_xnor2_1 fall_power` | 1 | 3.90 % | ff_n40C_1v95 udvolt_xnor2_1 fall_power (udvolt_power_7x7): fall_power, line 123: 7.0804e-06 -> 6.5885e-06 (3.90 %) |
| `liberty-step ff_n40C_1v95 udvolt_xnor2_1 rise_power` | 4 | 1.38 % | ff_n40C_1v95 udvolt_xnor2_1 rise_power (udvolt_power_7x7): rise_power, line 342: 0.0041415 -> 0.0041995 (1.38 %) |
| `liberty-step ss_100C_1v60 udvolt_a21oi_1 fall_power` | 22 | 15.81 % | ss_100C_1v60 udvolt_a21oi_1 fall_power (udvolt_power_7x7): fall_power, line 490: 2.4448e-06 -> 1.9381e-06 (15.81 %) |
| `liberty-step ss_100C_1v60 udvolt_lsdcvs_2 capacitance pin A` | 1 | 1.01 % | ss_100C_1v60 udvolt_lsdcvs_2 pin (A): capacitance, line 31: 0.017476 -> 0.0173 (1.01 %) |
| `liberty-step ss_100C_1v60 udvolt_lsdcvs_2 rise_capacitance pin A` | 1 | 1.05 % | ss_100C_1v60 udvolt_lsdcvs_2 pin (A): rise_capacitance, line 32: 0.017514 -> 0.01733 (1.05 %) |
| `liberty-step ss_100C_1v60 udvolt_lsdcvs_4 capacitance pin A` | 1 | 1.30 % | ss_100C_1v60 udvolt_lsdcvs_4 pin (A): capacitance, line 31: 0.0165 -> 0.016718 (1.30 %) |
| `liberty-step ss_100C_1v60 udvolt_lsdcvs_4 fall_capacitance pin A` | 1 | 1.48 % | ss_100C_1v60 udvolt_lsdcvs_4 pin (A): fall_capacitance, line 33: 0.016493 -> 0.01674 (1.48 %) |
| `liberty-step ss_100C_1v60 udvolt_lsdcvs_4 rise_capacitance pin A` | 1 | 1.13 % | ss_100C_1v60 udvolt_lsdcvs_4 pin (A): rise_capacitance, line 32: 0.016507 -> 0.016696 (1.13 %) |
| `liberty-step ss_100C_1v60 udvolt_lsdcvs_en_2 rise_power` | 1 | 1.82 % | ss_100C_1v60 udvolt_lsdcvs_en_2 rise_power (udvolt_power_in_7): rise_power, line 52: -4.1e-05 -> -4.176e-05 (1.82 %) |
| `liberty-step ss_100C_1v60 udvolt_mux2_1 fall_transition` | 1 | 1.85 % | ss_100C_1v60 udvolt_mux2_1 fall_transition (udvolt_delay_7x7): fall_transition, line 463: 0.021154 -> 0.020762 (1.85 %) |
| `liberty-step ss_100C_1v60 udvolt_mux2_1 rise_power` | 33 | 15.79 % | ss_100C_1v60 udvolt_mux2_1 rise_power (udvolt_power_7x7): rise_power, line 252: -0.000228 -> -0.000192 (15.79 %) |
| `liberty-step ss_100C_1v60 udvolt_mux2_2 rise_power` | 12 | 1.53 % | ss_100C_1v60 udvolt_mux2_2 rise_power (udvolt_power_7x7): rise_power, line 174: 0.005032 -> 0.00511 (1.53 %) |
| `liberty-step ss_100C_1v60 udvolt_nand2_1 fall_power` | 10 | 9.74 % | ss_100C_1v60 udvolt_nand2_1 fall_power (udvolt_power_7x7): fall_power, line 221: -1.4333e-05 -> -1.5879e-05 (9.74 %) |
| `liberty-step ss_100C_1v60 udvolt_nand2_2 fall_power` | 8 | 8.68 % | ss_100C_1v60 udvolt_nand2_2 fall_power (udvolt_power_7x7): fall_power, line 144: -2.7843e-05 -> -3.0489e-05 (8.68 %) |
| `liberty-step ss_100C_1v60 udvolt_nor2_1 fall_power` | 6 | 14.79 % | ss_100C_1v60 udvolt_nor2_1 fall_power (udvolt_power_7x7): fall_power, line 145: -1.3362e-06 -> -1.7998e-06 (14.79 %) |
| `liberty-step ss_100C_1v60 udvolt_nor3_1 fall_power` | 7 | 14.29 % | ss_100C_1v60 udvolt_nor3_1 fall_power (udvolt_power_7x7): fall_power, line 181: 7.3903e-06 -> 6.3345e-06 (14.29 %) |
| `liberty-step ss_100C_1v60 udvolt_o21ai_2 fall_power` | 3 | 14.34 % | ss_100C_1v60 udvolt_o21ai_2 fall_power (udvolt_power_7x7): fall_power, line 490: -7.6532e-06 -> -8.9347e-06 (14.34 %) |
| `liberty-step ss_100C_1v60 udvolt_xnor2_1 rise_power` | 5 | 1.21 % | ss_100C_1v60 udvolt_xnor2_1 rise_power (udvolt_power_7x7): rise_power, line 344: 0.00303 -> 0.003067 (1.21 %) |
| `liberty-step ss_100C_1v60 udvolt_xor2_1 fall_power` | 3 | 6.21 % | ss_100C_1v60 udvolt_xor2_1 fall_power (udvolt_power_7x7): fall_power, line 353: 4.8899e-06 -> 4.5861e-06 (6.21 %) |
| `liberty-step tt_025C_1v80 udvolt_lsdcvs_1 capacitance pin A` | 1 | 1.08 % | tt_025C_1v80 udvolt_lsdcvs_1 pin (A): capacitance, line 31: 0.022115 -> 0.022356 (1.08 %) |
| `liberty-step tt_025C_1v80 udvolt_lsdcvs_1 fall_capacitance pin A` | 1 | 1.09 % | tt_025C_1v80 udvolt_lsdcvs_1 pin (A): fall_capacitance, line 33: 0.022132 -> 0.022375 (1.09 %) |
| `liberty-step tt_025C_1v80 udvolt_lsdcvs_1 rise_capacitance pin A` | 1 | 1.07 % | tt_025C_1v80 udvolt_lsdcvs_1 pin (A): rise_capacitance, line 32: 0.022099 -> 0.022337 (1.07 %) |
| `liberty-step tt_025C_1v80 udvolt_lsdcvs_en_2 fall_capacitance pin A` | 1 | 2.50 % | tt_025C_1v80 udvolt_lsdcvs_en_2 pin (A): fall_capacitance, line 41: 0.017874 -> 0.017427 (2.50 %) |
| `liberty-step tt_025C_1v80 udvolt_lsdcvs_en_2 rise_capacitance pin A` | 1 | 1.02 % | tt_025C_1v80 udvolt_lsdcvs_en_2 pin (A): rise_capacitance, line 40: 0.017529 -> 0.017709 (1.02 %) |
| `liberty-step tt_025C_1v80 udvolt_lsdcvs_en_2 rise_power` | 2 | 2.48 % | tt_025C_1v80 udvolt_lsdcvs_en_2 rise_power (udvolt_power_in_7): rise_power, line 52: -2.9732e-05 -> -3.0488e-05 (2.48 %) |
| `liberty-step tt_025C_1v80 udvolt_mux2_1 fall_transition` | 1 | 1.08 % | tt_025C_1v80 udvolt_mux2_1 fall_transition (udvolt_delay_7x7): fall_transition, line 463: 0.013766 -> 0.013618 (1.08 %) |
| `liberty-step tt_025C_1v80 udvolt_mux2_1 rise_power` | 37 | 43.40 % | tt_025C_1v80 udvolt_mux2_1 rise_power (udvolt_power_7x7): rise_power, line 251: -0.000106 -> -6e-05 (43.40 %) |
| `liberty-step tt_025C_1v80 udvolt_mux2_2 rise_power` | 15 | 1.79 % | tt_025C_1v80 udvolt_mux2_2 rise_power (udvolt_power_7x7): rise_power, line 172: 0.006588 -> 0.006708 (1.79 %) |
| `liberty-step tt_025C_1v80 udvolt_nand2_1 fall_power` | 14 | 25.09 % | tt_025C_1v80 udvolt_nand2_1 fall_power (udvolt_power_7x7): fall_power, line 144: 6.5815e-06 -> 4.9304e-06 (25.09 %) |
| `liberty-step tt_025C_1v80 udvolt_nand2_2 fall_power` | 18 | 12.21 % | tt_025C_1v80 udvolt_nand2_2 fall_power (udvolt_power_7x7): fall_power, line 144: -2.4276e-05 -> -2.7653e-05 (12.21 %) |
| `liberty-step tt_025C_1v80 udvolt_nor2_1 fall_power` | 5 | 1.53 % | tt_025C_1v80 udvolt_nor2_1 fall_power (udvolt_power_7x7): fall_power, line 146: -4.9414e-06 -> -5.0787e-06 (1.53 %) |
| `liberty-step tt_025C_1v80 udvolt_nor3_1 fall_power` | 5 | 3.62 % | tt_025C_1v80 udvolt_nor3_1 fall_power (udvolt_power_7x7): fall_power, line 181: -3.6201e-05 -> -3.7559e-05 (3.62 %) |
| `liberty-step tt_025C_1v80 udvolt_o21ai_2 fall_power` | 9 | 6.53 % | tt_025C_1v80 udvolt_o21ai_2 fall_power (udvolt_power_7x7): fall_power, line 413: 1.7667e-05 -> 1.6514e-05 (6.53 %) |
| `liberty-step tt_025C_1v80 udvolt_xnor2_1 rise_power` | 5 | 1.34 % | tt_025C_1v80 udvolt_xnor2_1 rise_power (udvolt_power_7x7): rise_power, line 342: 0.003816 -> 0.003868 (1.34 %) |
| `liberty-step tt_025C_1v80 udvolt_xor2_1 fall_power` | 7 | 3.13 % | tt_025C_1v80 udvolt_xor2_1 fall_power (udvolt_power_7x7): fall_power, line 351: -0.00012669 -> -0.00013078 (3.13 %) |

## Every timing group at one table point

cell_rise / cell_fall ns at input slew index 3 and load index 3 of each table (the load scales with the drive); one row per timing group: related pin, output, `when`, sense.

| cell | arc | when | sense | slew ns | load pF | tt_025C_1v80 rise / fall ns | ss_100C_1v60 rise / fall ns | ff_n40C_1v95 rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| udvolt_a21oi_1 | A1->Y | A2&!B1 | negative_unate | 0.1225 | 0.0092 | 0.2029 / 0.1231 | 0.2598 / 0.1827 | 0.1744 / 0.08948 |
| udvolt_a21oi_1 | A2->Y | A1&!B1 | negative_unate | 0.1225 | 0.0092 | 0.2182 / 0.1226 | 0.2793 / 0.1868 | 0.1874 / 0.08768 |
| udvolt_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | 0.1225 | 0.0092 | 0.148 / 0.08674 | 0.1834 / 0.1159 | 0.1303 / 0.06303 |
| udvolt_a21oi_1 | B1->Y | !A1&A2 | negative_unate | 0.1225 | 0.0092 | 0.1807 / 0.08709 | 0.2284 / 0.1163 | 0.1565 / 0.06335 |
| udvolt_a21oi_1 | B1->Y | A1&!A2 | negative_unate | 0.1225 | 0.0092 | 0.1975 / 0.08734 | 0.2506 / 0.1165 | 0.1704 / 0.06371 |
| udvolt_a21oi_2 | A1->Y | A2&!B1 | negative_unate | 0.1225 | 0.0184 | 0.1928 / 0.1183 | 0.2455 / 0.1738 | 0.1666 / 0.08628 |
| udvolt_a21oi_2 | A2->Y | A1&!B1 | negative_unate | 0.1225 | 0.0184 | 0.2112 / 0.12 | 0.2692 / 0.1818 | 0.1822 / 0.08594 |
| udvolt_a21oi_2 | B1->Y | !A1&!A2 | negative_unate | 0.1225 | 0.0184 | 0.1425 / 0.08418 | 0.1755 / 0.1124 | 0.126 / 0.06098 |
| udvolt_a21oi_2 | B1->Y | !A1&A2 | negative_unate | 0.1225 | 0.0184 | 0.1736 / 0.08461 | 0.2181 / 0.1129 | 0.1511 / 0.06136 |
| udvolt_a21oi_2 | B1->Y | A1&!A2 | negative_unate | 0.1225 | 0.0184 | 0.193 / 0.08478 | 0.2437 / 0.113 | 0.1671 / 0.06164 |
| udvolt_and2_1 | A->X | B | positive_unate | 0.1225 | 0.0092 | 0.1524 / 0.1348 | 0.2116 / 0.1781 | 0.1176 / 0.1093 |
| udvolt_and2_1 | B->X | A | positive_unate | 0.1225 | 0.0092 | 0.1539 / 0.1449 | 0.2174 / 0.1898 | 0.1193 / 0.1191 |
| udvolt_and2_2 | A->X | B | positive_unate | 0.1225 | 0.0184 | 0.1701 / 0.1538 | 0.2379 / 0.2018 | 0.1318 / 0.1268 |
| udvolt_and2_2 | B->X | A | positive_unate | 0.1225 | 0.0184 | 0.1707 / 0.1631 | 0.2442 / 0.2133 | 0.1317 / 0.1354 |
| udvolt_buf_1 | A->X | - | positive_unate | 0.1225 | 0.0092 | 0.1288 / 0.1309 | 0.1747 / 0.1727 | 0.1006 / 0.1062 |
| udvolt_buf_2 | A->X | - | positive_unate | 0.1225 | 0.0184 | 0.1426 / 0.1518 | 0.1909 / 0.1987 | 0.1125 / 0.1255 |
| udvolt_buf_4 | A->X | - | positive_unate | 0.1225 | 0.0368 | 0.1682 / 0.1901 | 0.2261 / 0.2509 | 0.1343 / 0.158 |
| udvolt_inv_1 | A->Y | - | negative_unate | 0.1225 | 0.0092 | 0.1126 / 0.08331 | 0.1333 / 0.1113 | 0.1027 / 0.06019 |
| udvolt_inv_2 | A->Y | - | negative_unate | 0.1225 | 0.0184 | 0.1099 / 0.08129 | 0.1296 / 0.1086 | 0.1004 / 0.05855 |
| udvolt_inv_4 | A->Y | - | negative_unate | 0.1225 | 0.0368 | 0.1098 / 0.08121 | 0.1294 / 0.1085 | 0.1003 / 0.05848 |
| udvolt_isohi_1 | A->X | !SLEEP | positive_unate | 0.1225 | 0.0092 | 0.1428 / 0.2554 | 0.1981 / 0.3675 | 0.1114 / 0.1906 |
| udvolt_isohi_1 | SLEEP->X | !A | positive_unate | 0.1225 | 0.0092 | 0.1485 / 0.2679 | 0.206 / 0.3911 | 0.116 / 0.1956 |
| udvolt_isohi_2 | A->X | !SLEEP | positive_unate | 0.1225 | 0.0184 | 0.1614 / 0.3361 | 0.2248 / 0.4895 | 0.1271 / 0.2467 |
| udvolt_isohi_2 | SLEEP->X | !A | positive_unate | 0.1225 | 0.0184 | 0.1672 / 0.3527 | 0.2342 / 0.5194 | 0.1318 / 0.2549 |
| udvolt_isolo_1 | A->X | !SLEEP | positive_unate | 0.1225 | 0.0092 | 0.2114 / 0.1802 | 0.2914 / 0.247 | 0.1661 / 0.14 |
| udvolt_isolo_1 | SLEEP->X | A | negative_unate | 0.1225 | 0.0092 | 0.194 / 0.09231 | 0.2482 / 0.1233 | 0.1674 / 0.0679 |
| udvolt_isolo_2 | A->X | !SLEEP | positive_unate | 0.1225 | 0.0184 | 0.2282 / 0.1806 | 0.3146 / 0.2428 | 0.1806 / 0.1417 |
| udvolt_isolo_2 | SLEEP->X | A | negative_unate | 0.1225 | 0.0184 | 0.1884 / 0.08981 | 0.241 / 0.1196 | 0.1627 / 0.06589 |
| udvolt_lsdcvs_1 | A->X | - | positive_unate | 0.1225 | 0.0092 | 221 / 333 | 115.4 / 154.2 | 75.13 / 1057 |
| udvolt_lsdcvs_2 | A->X | - | positive_unate | 0.1225 | 0.0184 | 229.5 / 338 | 117.8 / 162.7 | 77.47 / 1043 |
| udvolt_lsdcvs_4 | A->X | - | positive_unate | 0.1225 | 0.0368 | 243.3 / 339.1 | 125.6 / 164.8 | 83.64 / 1026 |
| udvolt_lsdcvs_en_1 | A->X | EN | positive_unate | 0.1225 | 0.0092 | 249 / 367.8 | 129.6 / 185.1 | 84.16 / 1099 |
| udvolt_lsdcvs_en_1 | EN->X | A | positive_unate | 0.1225 | 0.0092 | 163.9 / 1.054 | 96.21 / 1.685 | 66.56 / 0.7325 |
| udvolt_lsdcvs_en_2 | A->X | EN | positive_unate | 0.1225 | 0.0184 | 237.2 / 336.4 | 123 / 160.7 | 79.31 / 1042 |
| udvolt_lsdcvs_en_2 | EN->X | A | positive_unate | 0.1225 | 0.0184 | 146.1 / 0.9802 | 86.32 / 1.542 | 59.49 / 0.6865 |
| udvolt_mux2_1 | A0->X | !A1&!S | positive_unate | 0.1225 | 0.0092 | 0.1766 / 0.161 | 0.2461 / 0.224 | 0.1327 / 0.1229 |
| udvolt_mux2_1 | A0->X | A1&!S | positive_unate | 0.1225 | 0.0092 | 0.1766 / 0.1609 | 0.2461 / 0.2239 | 0.1327 / 0.1229 |
| udvolt_mux2_1 | A1->X | !A0&S | positive_unate | 0.1225 | 0.0092 | 0.18 / 0.1568 | 0.2513 / 0.2169 | 0.136 / 0.1198 |
| udvolt_mux2_1 | A1->X | A0&S | positive_unate | 0.1225 | 0.0092 | 0.18 / 0.1568 | 0.2513 / 0.2169 | 0.136 / 0.1198 |
| udvolt_mux2_1 | S->X | !A0&A1 | positive_unate | 0.1225 | 0.0092 | 0.2199 / 0.2185 | 0.3175 / 0.3035 | 0.1681 / 0.167 |
| udvolt_mux2_1 | S->X | A0&!A1 | negative_unate | 0.1225 | 0.0092 | 0.2088 / 0.1599 | 0.2795 / 0.2312 | 0.171 / 0.1132 |
| udvolt_mux2_2 | A0->X | !A1&!S | positive_unate | 0.1225 | 0.0184 | 0.2054 / 0.204 | 0.2911 / 0.2844 | 0.1587 / 0.1565 |
| udvolt_mux2_2 | A0->X | A1&!S | positive_unate | 0.1225 | 0.0184 | 0.2054 / 0.204 | 0.2911 / 0.2843 | 0.1587 / 0.1565 |
| udvolt_mux2_2 | A1->X | !A0&S | positive_unate | 0.1225 | 0.0184 | 0.2067 / 0.2002 | 0.2937 / 0.2776 | 0.1598 / 0.1541 |
| udvolt_mux2_2 | A1->X | A0&S | positive_unate | 0.1225 | 0.0184 | 0.2067 / 0.2002 | 0.2936 / 0.2776 | 0.1598 / 0.1541 |
| udvolt_mux2_2 | S->X | !A0&A1 | positive_unate | 0.1225 | 0.0184 | 0.2447 / 0.261 | 0.3593 / 0.3635 | 0.1839 / 0.1981 |
| udvolt_mux2_2 | S->X | A0&!A1 | negative_unate | 0.1225 | 0.0184 | 0.2265 / 0.1985 | 0.3135 / 0.2888 | 0.181 / 0.1398 |
| udvolt_nand2_1 | A->Y | B | negative_unate | 0.1225 | 0.0092 | 0.1147 / 0.1086 | 0.1363 / 0.1568 | 0.1043 / 0.07891 |
| udvolt_nand2_1 | B->Y | A | negative_unate | 0.1225 | 0.0092 | 0.1216 / 0.1079 | 0.1448 / 0.1608 | 0.1105 / 0.07761 |
| udvolt_nand2_2 | A->Y | B | negative_unate | 0.1225 | 0.0184 | 0.113 / 0.1069 | 0.134 / 0.1536 | 0.1029 / 0.07764 |
| udvolt_nand2_2 | B->Y | A | negative_unate | 0.1225 | 0.0184 | 0.1212 / 0.108 | 0.1442 / 0.1609 | 0.1103 / 0.07765 |
| udvolt_nand3_1 | A->Y | B&C | negative_unate | 0.1225 | 0.0092 | 0.119 / 0.1374 | 0.1421 / 0.2125 | 0.1079 / 0.09756 |
| udvolt_nand3_1 | B->Y | A&C | negative_unate | 0.1225 | 0.0092 | 0.1261 / 0.1435 | 0.151 / 0.2269 | 0.1142 / 0.1001 |
| udvolt_nand3_1 | C->Y | A&B | negative_unate | 0.1225 | 0.0092 | 0.132 / 0.1431 | 0.158 / 0.2323 | 0.1199 / 0.09587 |
| udvolt_nand3_2 | A->Y | B&C | negative_unate | 0.1225 | 0.0184 | 0.1161 / 0.1325 | 0.1381 / 0.2034 | 0.1054 / 0.09462 |
| udvolt_nand3_2 | B->Y | A&C | negative_unate | 0.1225 | 0.0184 | 0.1254 / 0.143 | 0.1498 / 0.2255 | 0.1138 / 0.0998 |
| udvolt_nand3_2 | C->Y | A&B | negative_unate | 0.1225 | 0.0184 | 0.1305 / 0.1418 | 0.1557 / 0.2289 | 0.1189 / 0.09515 |
| udvolt_nor2_1 | A->Y | !B | negative_unate | 0.1225 | 0.0092 | 0.1771 / 0.08559 | 0.223 / 0.1142 | 0.1538 / 0.06214 |
| udvolt_nor2_1 | B->Y | !A | negative_unate | 0.1225 | 0.0092 | 0.189 / 0.09097 | 0.2406 / 0.1214 | 0.1636 / 0.06681 |
| udvolt_nor2_2 | A->Y | !B | negative_unate | 0.1225 | 0.0184 | 0.1725 / 0.08409 | 0.2167 / 0.1122 | 0.1502 / 0.0609 |
| udvolt_nor2_2 | B->Y | !A | negative_unate | 0.1225 | 0.0184 | 0.1884 / 0.09036 | 0.2396 / 0.1205 | 0.163 / 0.06632 |
| udvolt_nor3_1 | A->Y | !B&!C | negative_unate | 0.1225 | 0.0092 | 0.2511 / 0.08851 | 0.3269 / 0.1182 | 0.2111 / 0.06459 |
| udvolt_nor3_1 | B->Y | !A&!C | negative_unate | 0.1225 | 0.0092 | 0.2805 / 0.09409 | 0.3673 / 0.126 | 0.2351 / 0.06941 |
| udvolt_nor3_1 | C->Y | !A&!B | negative_unate | 0.1225 | 0.0092 | 0.2921 / 0.09679 | 0.3852 / 0.1297 | 0.2429 / 0.07191 |
| udvolt_nor3_2 | A->Y | !B&!C | negative_unate | 0.1225 | 0.0184 | 0.2393 / 0.08637 | 0.31 / 0.1152 | 0.2021 / 0.06284 |
| udvolt_nor3_2 | B->Y | !A&!C | negative_unate | 0.1225 | 0.0184 | 0.2784 / 0.09326 | 0.3637 / 0.1246 | 0.2336 / 0.06878 |
| udvolt_nor3_2 | C->Y | !A&!B | negative_unate | 0.1225 | 0.0184 | 0.2885 / 0.09542 | 0.3792 / 0.1275 | 0.2405 / 0.07083 |
| udvolt_o21ai_1 | A1->Y | !A2&B1 | negative_unate | 0.1225 | 0.0092 | 0.2056 / 0.1163 | 0.2611 / 0.175 | 0.1771 / 0.08338 |
| udvolt_o21ai_1 | A2->Y | !A1&B1 | negative_unate | 0.1225 | 0.0092 | 0.2179 / 0.1245 | 0.2789 / 0.1894 | 0.1876 / 0.08899 |
| udvolt_o21ai_1 | B1->Y | !A1&A2 | negative_unate | 0.1225 | 0.0092 | 0.1182 / 0.1211 | 0.1412 / 0.1787 | 0.1073 / 0.08821 |
| udvolt_o21ai_1 | B1->Y | A1&!A2 | negative_unate | 0.1225 | 0.0092 | 0.1176 / 0.1112 | 0.1402 / 0.1614 | 0.1067 / 0.08099 |
| udvolt_o21ai_1 | B1->Y | A1&A2 | negative_unate | 0.1225 | 0.0092 | 0.1172 / 0.09908 | 0.1398 / 0.1376 | 0.1065 / 0.07221 |
| udvolt_o21ai_2 | A1->Y | !A2&B1 | negative_unate | 0.1225 | 0.0184 | 0.1947 / 0.1112 | 0.2457 / 0.1661 | 0.1686 / 0.08001 |
| udvolt_o21ai_2 | A2->Y | !A1&B1 | negative_unate | 0.1225 | 0.0184 | 0.2111 / 0.1206 | 0.2689 / 0.1827 | 0.1822 / 0.08644 |
| udvolt_o21ai_2 | B1->Y | !A1&A2 | negative_unate | 0.1225 | 0.0184 | 0.1142 / 0.1179 | 0.1356 / 0.1731 | 0.104 / 0.08606 |
| udvolt_o21ai_2 | B1->Y | A1&!A2 | negative_unate | 0.1225 | 0.0184 | 0.1136 / 0.1072 | 0.1347 / 0.1542 | 0.1034 / 0.07799 |
| udvolt_o21ai_2 | B1->Y | A1&A2 | negative_unate | 0.1225 | 0.0184 | 0.1132 / 0.09562 | 0.1342 / 0.132 | 0.1032 / 0.06946 |
| udvolt_or2_1 | A->X | !B | positive_unate | 0.1225 | 0.0092 | 0.1328 / 0.1759 | 0.1797 / 0.2387 | 0.1039 / 0.1407 |
| udvolt_or2_1 | B->X | !A | positive_unate | 0.1225 | 0.0092 | 0.1418 / 0.1888 | 0.1909 / 0.2589 | 0.1113 / 0.1502 |
| udvolt_or2_2 | A->X | !B | positive_unate | 0.1225 | 0.0184 | 0.1449 / 0.2102 | 0.194 / 0.2866 | 0.1145 / 0.1683 |
| udvolt_or2_2 | B->X | !A | positive_unate | 0.1225 | 0.0184 | 0.1527 / 0.2239 | 0.2045 / 0.3074 | 0.1209 / 0.1787 |
| udvolt_xnor2_1 | A->Y | !B | negative_unate | 0.1225 | 0.0092 | 0.2074 / 0.1189 | 0.2634 / 0.1801 | 0.1786 / 0.0848 |
| udvolt_xnor2_1 | A->Y | B | positive_unate | 0.1225 | 0.0092 | 0.1587 / 0.1683 | 0.2201 / 0.2394 | 0.1228 / 0.13 |
| udvolt_xnor2_1 | B->Y | !A | negative_unate | 0.1225 | 0.0092 | 0.2209 / 0.1271 | 0.2829 / 0.1939 | 0.19 / 0.09062 |
| udvolt_xnor2_1 | B->Y | A | positive_unate | 0.1225 | 0.0092 | 0.1602 / 0.1747 | 0.2262 / 0.2442 | 0.1245 / 0.1374 |
| udvolt_xor2_1 | A->X | !B | positive_unate | 0.1225 | 0.0092 | 0.2191 / 0.1834 | 0.2984 / 0.2497 | 0.1717 / 0.1464 |
| udvolt_xor2_1 | A->X | B | negative_unate | 0.1225 | 0.0092 | 0.2064 / 0.124 | 0.2652 / 0.1843 | 0.1771 / 0.09018 |
| udvolt_xor2_1 | B->X | !A | positive_unate | 0.1225 | 0.0092 | 0.219 / 0.1967 | 0.2968 / 0.2706 | 0.1725 / 0.1562 |
| udvolt_xor2_1 | B->X | A | negative_unate | 0.1225 | 0.0092 | 0.222 / 0.124 | 0.2846 / 0.1892 | 0.1905 / 0.08864 |
