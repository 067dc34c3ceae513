# Liberty (make lib)

Written by `python -m udvolt libreport` from lib/*.lib, build/results/lib.json (`make lib`: src/udvolt/characterise/liberty.py, checked by `libcheck`) and, where it was run, build/bench/liberty_step.json (`python -m udvolt bench step`). Level shifters: their data input swings 0..VDDL, the library's voltage_map VDDL at that corner.

| corner | VDDH V | VDDL V | lint | OpenSTA | cells | worst arrival ns |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.8 | 0.4 | clean | ok | 41 | 1714.4364 |
| ss_100C_1v60 | 1.6 | 0.4 | clean | ok | 41 | 834.334 |
| ff_n40C_1v95 | 1.95 | 0.45 | clean | ok | 41 | 5115.0835 |

## Independent re-simulation (libcheck, src/udvolt/verify/libresim.py)

`python -m udvolt libcheck` at 73ac8e7: every cell at every corner, the smallest slew with the smallest load and the largest with the largest, on a bench written apart from the characteriser (README 'Independent Liberty check'). Per entry kind the largest deviation found:

| corner | kind | tolerance | entries | failing | largest | where |
|---|---|---|---|---|---|---|
| ff_n40C_1v95 | delay | 3 % | 356 | 0 | 0.47 % | udvolt_inv_4 cell_rise A->Y (min): Liberty 0.014225, simulated 0.014293 |
| ff_n40C_1v95 | transition | 5 % | 356 | 0 | 1.76 % | udvolt_buf_4 rise_transition A->X (min): Liberty 0.01672, simulated 0.01702 |
| ff_n40C_1v95 | power | 10 % | 356 | 0 | 3.24 % | udvolt_isohi_2 rise_power A->X when !SLEEP (max): Liberty 0.02054, simulated 0.01968 |
| ff_n40C_1v95 | input_power | 15 % | 232 | 0 | 8.09 % | udvolt_nor3_2 rise_power pin C when !A&B (min): Liberty -0.0074346, simulated -0.0081532 |
| ff_n40C_1v95 | leakage | 10 % | 199 | 0 | 0.01 % | udvolt_a21oi_2 leakage_power when !A1&!A2&!B1 (dc): Liberty 1.2597e-05, simulated 1.2381e-05 |
| ff_n40C_1v95 | capacitance | 15 % | 213 | 0 | 0.58 % | udvolt_lsdcvs_1 rise_capacitance pin A (range): Liberty 0.02164, simulated [0.02104, 0.021515] |
| ff_n40C_1v95 | findings (model, coverage, missing) | - | 0 | 0 | - | - |
| ss_100C_1v60 | delay | 3 % | 356 | 0 | 0.40 % | udvolt_inv_4 cell_rise A->Y (min): Liberty 0.021153, simulated 0.021238 |
| ss_100C_1v60 | transition | 5 % | 356 | 0 | 2.11 % | udvolt_buf_4 rise_transition A->X (min): Liberty 0.030855, simulated 0.031519 |
| ss_100C_1v60 | power | 10 % | 356 | 0 | 5.53 % | udvolt_inv_4 rise_power A->Y (max): Liberty 0.023252, simulated 0.022033 |
| ss_100C_1v60 | input_power | 15 % | 232 | 0 | 12.18 % | udvolt_nor3_2 rise_power pin C when !A&B (min): Liberty -0.0046355, simulated -0.0053796 |
| ss_100C_1v60 | leakage | 10 % | 199 | 0 | 0.00 % | udvolt_lsdcvs_2 leakage_power when !A (dc): Liberty 3.3653, simulated 3.3652 |
| ss_100C_1v60 | capacitance | 15 % | 213 | 0 | 0.72 % | udvolt_lsdcvs_4 fall_capacitance pin A (range): Liberty 0.016567, simulated [0.016166, 0.016449] |
| ss_100C_1v60 | findings (model, coverage, missing) | - | 0 | 0 | - | - |
| tt_025C_1v80 | delay | 3 % | 356 | 0 | 0.44 % | udvolt_inv_1 cell_rise A->Y (min): Liberty 0.019497, simulated 0.019584 |
| tt_025C_1v80 | transition | 5 % | 356 | 0 | 1.98 % | udvolt_buf_4 rise_transition A->X (min): Liberty 0.021313, simulated 0.021745 |
| tt_025C_1v80 | power | 10 % | 356 | 0 | 4.53 % | udvolt_inv_4 rise_power A->Y (max): Liberty 0.033898, simulated 0.03243 |
| tt_025C_1v80 | input_power | 15 % | 232 | 0 | 9.67 % | udvolt_nor3_2 rise_power pin C when !A&B (min): Liberty -0.0061345, simulated -0.0068751 |
| tt_025C_1v80 | leakage | 10 % | 199 | 0 | 0.01 % | udvolt_o21ai_1 leakage_power when A1&!A2&!B1 (dc): Liberty 0.00020501, simulated 0.00020515 |
| tt_025C_1v80 | capacitance | 15 % | 213 | 0 | 0.62 % | udvolt_lsdcvs_en_1 fall_capacitance pin A (range): Liberty 0.017573, simulated [0.011219, 0.017465] |
| tt_025C_1v80 | findings (model, coverage, missing) | - | 0 | 0 | - | - |

## Input-pin energy: toggling against a pin at rest

Every Liberty edge follows the opposite edge of its input T_H earlier (`udvolt_history_ns`, README 'The history rule'): steady toggling, what a power tool multiplies by the toggle rate. Beside it the same edges from DC, each pin held at its level long enough for every node to settle: the bound for a pin at rest. fJ at the input slew shown, the outputs held by `when` (lib/udvolt.rest.json, written by `make lib`).

| corner | cell | pin | when | slew ns | rise toggling | rise from DC | fall toggling | fall from DC | fall from DC / toggling |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | udvolt_a21oi_1 | A1 | !A2&!B1 | 0.1225 | -4.522 | -3.327 | 4.552 | 4.549 | 1.00 |
| tt_025C_1v80 | udvolt_a21oi_1 | A2 | !A1&!B1 | 0.1225 | -4.01 | -3.983 | 4.015 | 4.015 | 1.00 |
| tt_025C_1v80 | udvolt_a21oi_1 | B1 | A1&A2 | 0.1225 | -1.878 | -1.878 | 1.882 | 4.338 | 2.31 |
| tt_025C_1v80 | udvolt_a21oi_2 | A1 | !A2&!B1 | 0.1225 | -8.985 | -5.159 | 9.072 | 9.065 | 1.00 |
| tt_025C_1v80 | udvolt_a21oi_2 | A2 | !A1&!B1 | 0.1225 | -8.24 | -8.078 | 8.242 | 8.242 | 1.00 |
| tt_025C_1v80 | udvolt_a21oi_2 | B1 | A1&A2 | 0.1225 | -3.652 | -3.652 | 3.661 | 7.721 | 2.11 |
| tt_025C_1v80 | udvolt_and2_1 | A | !B | 0.1225 | -4.579 | -3.409 | 4.61 | 4.606 | 1.00 |
| tt_025C_1v80 | udvolt_and2_1 | B | !A | 0.1225 | -4.423 | -4.397 | 4.426 | 4.426 | 1.00 |
| tt_025C_1v80 | udvolt_and2_2 | A | !B | 0.1225 | -4.599 | -3.439 | 4.63 | 4.626 | 1.00 |
| tt_025C_1v80 | udvolt_and2_2 | B | !A | 0.1225 | -4.714 | -4.685 | 4.716 | 4.716 | 1.00 |
| tt_025C_1v80 | udvolt_isohi_1 | A | SLEEP | 0.1225 | -0.7628 | -0.7628 | 0.7628 | 1.34 | 1.76 |
| tt_025C_1v80 | udvolt_isohi_1 | SLEEP | A | 0.1225 | -1.988 | -1.988 | 2.028 | 2.076 | 1.02 |
| tt_025C_1v80 | udvolt_isohi_2 | A | SLEEP | 0.1225 | -0.7586 | -0.7586 | 0.7587 | 1.325 | 1.75 |
| tt_025C_1v80 | udvolt_isohi_2 | SLEEP | A | 0.1225 | -2.447 | -2.447 | 2.499 | 2.556 | 1.02 |
| tt_025C_1v80 | udvolt_isolo_1 | A | SLEEP | 0.1225 | 1.233 | 2.361 | 9.108 | 9.102 | 1.00 |
| tt_025C_1v80 | udvolt_isolo_1 | SLEEP | !A | 0.1225 | -4.677 | -4.676 | 5.019 | 5.083 | 1.01 |
| tt_025C_1v80 | udvolt_isolo_2 | A | SLEEP | 0.1225 | 3.009 | 5.282 | 13.56 | 13.54 | 1.00 |
| tt_025C_1v80 | udvolt_isolo_2 | SLEEP | !A | 0.1225 | -8.332 | -8.332 | 8.828 | 8.992 | 1.02 |
| tt_025C_1v80 | udvolt_lsdcvs_en_1 | A | !EN | 0.1225 | 0.3079 | 0.3078 | 1.445 | 1.445 | 1.00 |
| tt_025C_1v80 | udvolt_lsdcvs_en_1 | EN | !A | 0.1225 | 9.832 | 16.41 | 58 | 57.86 | 1.00 |
| tt_025C_1v80 | udvolt_lsdcvs_en_2 | A | !EN | 0.1225 | -0.002784 | -0.004284 | 1.769 | 1.77 | 1.00 |
| tt_025C_1v80 | udvolt_lsdcvs_en_2 | EN | !A | 0.1225 | 11.55 | 24.61 | 52.13 | 52.07 | 1.00 |
| tt_025C_1v80 | udvolt_mux2_1 | A0 | !A1&S | 0.1225 | -1.082 | -1.082 | 1.082 | 1.082 | 1.00 |
| tt_025C_1v80 | udvolt_mux2_1 | A1 | !A0&!S | 0.1225 | -2.119 | -2.119 | 2.119 | 2.119 | 1.00 |
| tt_025C_1v80 | udvolt_mux2_1 | S | !A0&!A1 | 0.1225 | -1.146 | -1.146 | 12.19 | 12.19 | 1.00 |
| tt_025C_1v80 | udvolt_mux2_2 | A0 | !A1&S | 0.1225 | -1.719 | -1.719 | 1.719 | 1.719 | 1.00 |
| tt_025C_1v80 | udvolt_mux2_2 | A1 | !A0&!S | 0.1225 | -1.891 | -1.891 | 1.891 | 1.891 | 1.00 |
| tt_025C_1v80 | udvolt_mux2_2 | S | !A0&!A1 | 0.1225 | -0.9526 | -0.9526 | 12.31 | 12.31 | 1.00 |
| tt_025C_1v80 | udvolt_nand2_1 | A | !B | 0.1225 | -4.563 | -3.404 | 4.595 | 4.59 | 1.00 |
| tt_025C_1v80 | udvolt_nand2_1 | B | !A | 0.1225 | -4.015 | -3.987 | 4.017 | 4.017 | 1.00 |
| tt_025C_1v80 | udvolt_nand2_2 | A | !B | 0.1225 | -8.964 | -5.548 | 9.048 | 9.039 | 1.00 |
| tt_025C_1v80 | udvolt_nand2_2 | B | !A | 0.1225 | -7.875 | -7.783 | 7.877 | 7.877 | 1.00 |
| tt_025C_1v80 | udvolt_nand3_1 | A | !B&!C | 0.1225 | -4.564 | -3.439 | 4.595 | 4.591 | 1.00 |
| tt_025C_1v80 | udvolt_nand3_1 | B | !A&!C | 0.1225 | -4.08 | -4.076 | 4.08 | 4.635 | 1.14 |
| tt_025C_1v80 | udvolt_nand3_1 | C | !A&!B | 0.1225 | -3.917 | -3.914 | 3.917 | 3.917 | 1.00 |
| tt_025C_1v80 | udvolt_nand3_2 | A | !B&!C | 0.1225 | -9.016 | -5.161 | 9.112 | 9.101 | 1.00 |
| tt_025C_1v80 | udvolt_nand3_2 | B | !A&!C | 0.1225 | -8.367 | -8.367 | 8.367 | 9.219 | 1.10 |
| tt_025C_1v80 | udvolt_nand3_2 | C | !A&!B | 0.1225 | -7.693 | -7.683 | 7.693 | 7.693 | 1.00 |
| tt_025C_1v80 | udvolt_nor2_1 | A | B | 0.1225 | -1.846 | -1.846 | 1.848 | 3.007 | 1.63 |
| tt_025C_1v80 | udvolt_nor2_1 | B | A | 0.1225 | -3.573 | -3.573 | 3.885 | 3.989 | 1.03 |
| tt_025C_1v80 | udvolt_nor2_2 | A | B | 0.1225 | -3.717 | -3.717 | 3.72 | 7.044 | 1.89 |
| tt_025C_1v80 | udvolt_nor2_2 | B | A | 0.1225 | -7.07 | -7.07 | 7.668 | 7.958 | 1.04 |
| tt_025C_1v80 | udvolt_nor3_1 | A | !B&C | 0.1225 | -1.837 | -1.839 | 1.834 | 4.836 | 2.64 |
| tt_025C_1v80 | udvolt_nor3_1 | B | !A&C | 0.1225 | -2.071 | -2.009 | 2.101 | 2.771 | 1.32 |
| tt_025C_1v80 | udvolt_nor3_1 | C | !A&B | 0.1225 | -3.63 | -3.677 | 3.842 | 3.898 | 1.01 |
| tt_025C_1v80 | udvolt_nor3_2 | A | !B&C | 0.1225 | -3.732 | -3.732 | 3.732 | 11 | 2.95 |
| tt_025C_1v80 | udvolt_nor3_2 | B | !A&C | 0.1225 | -4.313 | -4.23 | 4.391 | 5.27 | 1.20 |
| tt_025C_1v80 | udvolt_nor3_2 | C | !A&B | 0.1225 | -7.23 | -7.327 | 7.587 | 7.76 | 1.02 |
| tt_025C_1v80 | udvolt_o21ai_1 | A1 | !A2&!B1 | 0.1225 | -3.912 | -3.879 | 3.913 | 3.913 | 1.00 |
| tt_025C_1v80 | udvolt_o21ai_1 | A2 | !A1&!B1 | 0.1225 | -3.99 | -3.958 | 3.99 | 3.99 | 1.00 |
| tt_025C_1v80 | udvolt_o21ai_1 | B1 | !A1&!A2 | 0.1225 | -4.489 | -1.823 | 4.546 | 4.541 | 1.00 |
| tt_025C_1v80 | udvolt_o21ai_2 | A1 | !A2&!B1 | 0.1225 | -7.792 | -7.716 | 7.794 | 7.794 | 1.00 |
| tt_025C_1v80 | udvolt_o21ai_2 | A2 | !A1&!B1 | 0.1225 | -8.171 | -8.096 | 8.172 | 8.172 | 1.00 |
| tt_025C_1v80 | udvolt_o21ai_2 | B1 | !A1&!A2 | 0.1225 | -8.85 | -4.109 | 8.953 | 8.945 | 1.00 |
| tt_025C_1v80 | udvolt_or2_1 | A | B | 0.1225 | -1.848 | -1.848 | 1.848 | 2.973 | 1.61 |
| tt_025C_1v80 | udvolt_or2_1 | B | A | 0.1225 | -3.623 | -3.623 | 3.877 | 3.997 | 1.03 |
| tt_025C_1v80 | udvolt_or2_2 | A | B | 0.1225 | -1.848 | -1.848 | 1.849 | 2.972 | 1.61 |
| tt_025C_1v80 | udvolt_or2_2 | B | A | 0.1225 | -3.861 | -3.861 | 4.103 | 4.224 | 1.03 |
| ss_100C_1v60 | udvolt_a21oi_1 | A1 | !A2&!B1 | 0.1225 | -3.542 | -2.456 | 3.578 | 3.573 | 1.00 |
| ss_100C_1v60 | udvolt_a21oi_1 | A2 | !A1&!B1 | 0.1225 | -3.162 | -3.146 | 3.182 | 3.182 | 1.00 |
| ss_100C_1v60 | udvolt_a21oi_1 | B1 | A1&A2 | 0.1225 | -1.412 | -1.411 | 1.475 | 3.719 | 2.52 |
| ss_100C_1v60 | udvolt_a21oi_2 | A1 | !A2&!B1 | 0.1225 | -7.022 | -3.612 | 7.124 | 7.113 | 1.00 |
| ss_100C_1v60 | udvolt_a21oi_2 | A2 | !A1&!B1 | 0.1225 | -6.503 | -6.397 | 6.517 | 6.517 | 1.00 |
| ss_100C_1v60 | udvolt_a21oi_2 | B1 | A1&A2 | 0.1225 | -2.738 | -2.735 | 2.869 | 6.558 | 2.29 |
| ss_100C_1v60 | udvolt_and2_1 | A | !B | 0.1225 | -3.587 | -2.533 | 3.624 | 3.618 | 1.00 |
| ss_100C_1v60 | udvolt_and2_1 | B | !A | 0.1225 | -3.489 | -3.473 | 3.5 | 3.5 | 1.00 |
| ss_100C_1v60 | udvolt_and2_2 | A | !B | 0.1225 | -3.603 | -2.557 | 3.64 | 3.634 | 1.00 |
| ss_100C_1v60 | udvolt_and2_2 | B | !A | 0.1225 | -3.719 | -3.7 | 3.729 | 3.728 | 1.00 |
| ss_100C_1v60 | udvolt_isohi_1 | A | SLEEP | 0.1225 | -0.5726 | -0.5725 | 0.5726 | 1.097 | 1.92 |
| ss_100C_1v60 | udvolt_isohi_1 | SLEEP | A | 0.1225 | -1.521 | -1.521 | 1.586 | 1.615 | 1.02 |
| ss_100C_1v60 | udvolt_isohi_2 | A | SLEEP | 0.1225 | -0.5694 | -0.5693 | 0.5695 | 1.084 | 1.90 |
| ss_100C_1v60 | udvolt_isohi_2 | SLEEP | A | 0.1225 | -1.885 | -1.885 | 1.961 | 1.994 | 1.02 |
| ss_100C_1v60 | udvolt_isolo_1 | A | SLEEP | 0.1225 | 1.02 | 2.079 | 7.224 | 7.222 | 1.00 |
| ss_100C_1v60 | udvolt_isolo_1 | SLEEP | !A | 0.1225 | -3.576 | -3.576 | 3.978 | 4.002 | 1.01 |
| ss_100C_1v60 | udvolt_isolo_2 | A | SLEEP | 0.1225 | 2.383 | 4.595 | 10.64 | 10.64 | 1.00 |
| ss_100C_1v60 | udvolt_isolo_2 | SLEEP | !A | 0.1225 | -6.232 | -6.232 | 7.019 | 7.075 | 1.01 |
| ss_100C_1v60 | udvolt_lsdcvs_en_1 | A | !EN | 0.1225 | 0.2595 | 0.2595 | 1.523 | 1.523 | 1.00 |
| ss_100C_1v60 | udvolt_lsdcvs_en_1 | EN | !A | 0.1225 | 13.73 | 13.73 | 49.77 | 49.77 | 1.00 |
| ss_100C_1v60 | udvolt_lsdcvs_en_2 | A | !EN | 0.1225 | -0.04412 | -0.04413 | 1.839 | 1.839 | 1.00 |
| ss_100C_1v60 | udvolt_lsdcvs_en_2 | EN | !A | 0.1225 | 20.95 | 20.95 | 49.42 | 49.42 | 1.00 |
| ss_100C_1v60 | udvolt_mux2_1 | A0 | !A1&S | 0.1225 | -0.9393 | -0.9393 | 0.9393 | 0.9393 | 1.00 |
| ss_100C_1v60 | udvolt_mux2_1 | A1 | !A0&!S | 0.1225 | -1.762 | -1.762 | 1.762 | 1.762 | 1.00 |
| ss_100C_1v60 | udvolt_mux2_1 | S | !A0&!A1 | 0.1225 | -0.81 | -0.81 | 9.63 | 9.63 | 1.00 |
| ss_100C_1v60 | udvolt_mux2_2 | A0 | !A1&S | 0.1225 | -1.442 | -1.442 | 1.442 | 1.442 | 1.00 |
| ss_100C_1v60 | udvolt_mux2_2 | A1 | !A0&!S | 0.1225 | -1.582 | -1.582 | 1.582 | 1.582 | 1.00 |
| ss_100C_1v60 | udvolt_mux2_2 | S | !A0&!A1 | 0.1225 | -0.653 | -0.653 | 9.737 | 9.737 | 1.00 |
| ss_100C_1v60 | udvolt_nand2_1 | A | !B | 0.1225 | -3.575 | -2.529 | 3.611 | 3.606 | 1.00 |
| ss_100C_1v60 | udvolt_nand2_1 | B | !A | 0.1225 | -3.167 | -3.148 | 3.177 | 3.177 | 1.00 |
| ss_100C_1v60 | udvolt_nand2_2 | A | !B | 0.1225 | -7.011 | -3.951 | 7.11 | 7.097 | 1.00 |
| ss_100C_1v60 | udvolt_nand2_2 | B | !A | 0.1225 | -6.213 | -6.154 | 6.222 | 6.222 | 1.00 |
| ss_100C_1v60 | udvolt_nand3_1 | A | !B&!C | 0.1225 | -3.575 | -2.536 | 3.611 | 3.606 | 1.00 |
| ss_100C_1v60 | udvolt_nand3_1 | B | !A&!C | 0.1225 | -3.213 | -3.212 | 3.213 | 3.6 | 1.12 |
| ss_100C_1v60 | udvolt_nand3_1 | C | !A&!B | 0.1225 | -3.09 | -3.088 | 3.09 | 3.09 | 1.00 |
| ss_100C_1v60 | udvolt_nand3_2 | A | !B&!C | 0.1225 | -7.051 | -3.577 | 7.162 | 7.148 | 1.00 |
| ss_100C_1v60 | udvolt_nand3_2 | B | !A&!C | 0.1225 | -6.588 | -6.592 | 6.588 | 7.181 | 1.09 |
| ss_100C_1v60 | udvolt_nand3_2 | C | !A&!B | 0.1225 | -6.069 | -6.063 | 6.07 | 6.07 | 1.00 |
| ss_100C_1v60 | udvolt_nor2_1 | A | B | 0.1225 | -1.39 | -1.389 | 1.42 | 2.494 | 1.76 |
| ss_100C_1v60 | udvolt_nor2_1 | B | A | 0.1225 | -2.715 | -2.715 | 3.096 | 3.138 | 1.01 |
| ss_100C_1v60 | udvolt_nor2_2 | A | B | 0.1225 | -2.798 | -2.796 | 2.853 | 5.941 | 2.08 |
| ss_100C_1v60 | udvolt_nor2_2 | B | A | 0.1225 | -5.311 | -5.311 | 6.125 | 6.253 | 1.02 |
| ss_100C_1v60 | udvolt_nor3_1 | A | !B&C | 0.1225 | -1.379 | -1.379 | 1.395 | 4.137 | 2.96 |
| ss_100C_1v60 | udvolt_nor3_1 | B | !A&C | 0.1225 | -1.522 | -1.452 | 1.569 | 2.363 | 1.51 |
| ss_100C_1v60 | udvolt_nor3_1 | C | !A&B | 0.1225 | -2.748 | -2.757 | 3.063 | 3.042 | 0.99 |
| ss_100C_1v60 | udvolt_nor3_2 | A | !B&C | 0.1225 | -2.8 | -2.799 | 2.832 | 9.477 | 3.35 |
| ss_100C_1v60 | udvolt_nor3_2 | B | !A&C | 0.1225 | -3.175 | -3.014 | 3.284 | 4.589 | 1.40 |
| ss_100C_1v60 | udvolt_nor3_2 | C | !A&B | 0.1225 | -5.452 | -5.499 | 6.1 | 6.044 | 0.99 |
| ss_100C_1v60 | udvolt_o21ai_1 | A1 | !A2&!B1 | 0.1225 | -3.087 | -3.065 | 3.092 | 3.092 | 1.00 |
| ss_100C_1v60 | udvolt_o21ai_1 | A2 | !A1&!B1 | 0.1225 | -3.148 | -3.127 | 3.152 | 3.152 | 1.00 |
| ss_100C_1v60 | udvolt_o21ai_1 | B1 | !A1&!A2 | 0.1225 | -3.507 | -1.159 | 3.573 | 3.567 | 1.00 |
| ss_100C_1v60 | udvolt_o21ai_2 | A1 | !A2&!B1 | 0.1225 | -6.148 | -6.096 | 6.159 | 6.159 | 1.00 |
| ss_100C_1v60 | udvolt_o21ai_2 | A2 | !A1&!B1 | 0.1225 | -6.447 | -6.396 | 6.458 | 6.458 | 1.00 |
| ss_100C_1v60 | udvolt_o21ai_2 | B1 | !A1&!A2 | 0.1225 | -6.917 | -2.793 | 7.036 | 7.025 | 1.00 |
| ss_100C_1v60 | udvolt_or2_1 | A | B | 0.1225 | -1.393 | -1.393 | 1.404 | 2.468 | 1.76 |
| ss_100C_1v60 | udvolt_or2_1 | B | A | 0.1225 | -2.761 | -2.761 | 3.087 | 3.145 | 1.02 |
| ss_100C_1v60 | udvolt_or2_2 | A | B | 0.1225 | -1.393 | -1.393 | 1.404 | 2.467 | 1.76 |
| ss_100C_1v60 | udvolt_or2_2 | B | A | 0.1225 | -2.948 | -2.948 | 3.266 | 3.325 | 1.02 |
| ff_n40C_1v95 | udvolt_a21oi_1 | A1 | !A2&!B1 | 0.1225 | -5.351 | -4.099 | 5.377 | 5.374 | 1.00 |
| ff_n40C_1v95 | udvolt_a21oi_1 | A2 | !A1&!B1 | 0.1225 | -4.716 | -4.685 | 4.717 | 4.717 | 1.00 |
| ff_n40C_1v95 | udvolt_a21oi_1 | B1 | A1&A2 | 0.1225 | -2.31 | -2.31 | 2.31 | 4.641 | 2.01 |
| ff_n40C_1v95 | udvolt_a21oi_2 | A1 | !A2&!B1 | 0.1225 | -10.65 | -6.523 | 10.73 | 10.72 | 1.00 |
| ff_n40C_1v95 | udvolt_a21oi_2 | A2 | !A1&!B1 | 0.1225 | -9.687 | -9.508 | 9.687 | 9.687 | 1.00 |
| ff_n40C_1v95 | udvolt_a21oi_2 | B1 | A1&A2 | 0.1225 | -4.497 | -4.497 | 4.497 | 8.345 | 1.86 |
| ff_n40C_1v95 | udvolt_and2_1 | A | !B | 0.1225 | -5.417 | -4.185 | 5.444 | 5.441 | 1.00 |
| ff_n40C_1v95 | udvolt_and2_1 | B | !A | 0.1225 | -5.201 | -5.17 | 5.201 | 5.201 | 1.00 |
| ff_n40C_1v95 | udvolt_and2_2 | A | !B | 0.1225 | -5.442 | -4.22 | 5.468 | 5.465 | 1.00 |
| ff_n40C_1v95 | udvolt_and2_2 | B | !A | 0.1225 | -5.541 | -5.508 | 5.541 | 5.541 | 1.00 |
| ff_n40C_1v95 | udvolt_isohi_1 | A | SLEEP | 0.1225 | -0.9251 | -0.9251 | 0.9251 | 1.493 | 1.61 |
| ff_n40C_1v95 | udvolt_isohi_1 | SLEEP | A | 0.1225 | -2.393 | -2.393 | 2.402 | 2.47 | 1.03 |
| ff_n40C_1v95 | udvolt_isohi_2 | A | SLEEP | 0.1225 | -0.9199 | -0.9199 | 0.9199 | 1.476 | 1.60 |
| ff_n40C_1v95 | udvolt_isohi_2 | SLEEP | A | 0.1225 | -2.936 | -2.936 | 2.951 | 3.034 | 1.03 |
| ff_n40C_1v95 | udvolt_isolo_1 | A | SLEEP | 0.1225 | 1.501 | 2.546 | 10.79 | 10.78 | 1.00 |
| ff_n40C_1v95 | udvolt_isolo_1 | SLEEP | !A | 0.1225 | -5.659 | -5.659 | 5.878 | 5.993 | 1.02 |
| ff_n40C_1v95 | udvolt_isolo_2 | A | SLEEP | 0.1225 | 3.614 | 5.806 | 16.22 | 16.2 | 1.00 |
| ff_n40C_1v95 | udvolt_isolo_2 | SLEEP | !A | 0.1225 | -9.98 | -9.98 | 10.36 | 10.61 | 1.02 |
| ff_n40C_1v95 | udvolt_lsdcvs_en_1 | A | !EN | 0.1225 | 0.3319 | 0.3318 | 1.836 | 1.836 | 1.00 |
| ff_n40C_1v95 | udvolt_lsdcvs_en_1 | EN | !A | 0.1225 | 5.321 | 15.68 | 65.96 | 65.28 | 0.99 |
| ff_n40C_1v95 | udvolt_lsdcvs_en_2 | A | !EN | 0.1225 | -0.04323 | -0.04326 | 2.229 | 2.229 | 1.00 |
| ff_n40C_1v95 | udvolt_lsdcvs_en_2 | EN | !A | 0.1225 | 12.6 | 24.69 | 58.87 | 58.36 | 0.99 |
| ff_n40C_1v95 | udvolt_mux2_1 | A0 | !A1&S | 0.1225 | -1.152 | -1.152 | 1.152 | 1.152 | 1.00 |
| ff_n40C_1v95 | udvolt_mux2_1 | A1 | !A0&!S | 0.1225 | -2.371 | -2.371 | 2.371 | 2.371 | 1.00 |
| ff_n40C_1v95 | udvolt_mux2_1 | S | !A0&!A1 | 0.1225 | -1.387 | -1.387 | 14.59 | 14.59 | 1.00 |
| ff_n40C_1v95 | udvolt_mux2_2 | A0 | !A1&S | 0.1225 | -1.899 | -1.899 | 1.899 | 1.899 | 1.00 |
| ff_n40C_1v95 | udvolt_mux2_2 | A1 | !A0&!S | 0.1225 | -2.104 | -2.104 | 2.104 | 2.104 | 1.00 |
| ff_n40C_1v95 | udvolt_mux2_2 | S | !A0&!A1 | 0.1225 | -1.167 | -1.167 | 14.71 | 14.71 | 1.00 |
| ff_n40C_1v95 | udvolt_nand2_1 | A | !B | 0.1225 | -5.4 | -4.152 | 5.426 | 5.423 | 1.00 |
| ff_n40C_1v95 | udvolt_nand2_1 | B | !A | 0.1225 | -4.722 | -4.689 | 4.722 | 4.722 | 1.00 |
| ff_n40C_1v95 | udvolt_nand2_2 | A | !B | 0.1225 | -10.62 | -6.888 | 10.69 | 10.68 | 1.00 |
| ff_n40C_1v95 | udvolt_nand2_2 | B | !A | 0.1225 | -9.26 | -9.156 | 9.26 | 9.26 | 1.00 |
| ff_n40C_1v95 | udvolt_nand3_1 | A | !B&!C | 0.1225 | -5.401 | -4.164 | 5.426 | 5.423 | 1.00 |
| ff_n40C_1v95 | udvolt_nand3_1 | B | !A&!C | 0.1225 | -4.806 | -4.803 | 4.806 | 5.675 | 1.18 |
| ff_n40C_1v95 | udvolt_nand3_1 | C | !A&!B | 0.1225 | -4.605 | -4.601 | 4.605 | 4.605 | 1.00 |
| ff_n40C_1v95 | udvolt_nand3_2 | A | !B&!C | 0.1225 | -10.68 | -6.334 | 10.76 | 10.75 | 1.00 |
| ff_n40C_1v95 | udvolt_nand3_2 | B | !A&!C | 0.1225 | -9.862 | -9.865 | 9.862 | 11.35 | 1.15 |
| ff_n40C_1v95 | udvolt_nand3_2 | C | !A&!B | 0.1225 | -9.046 | -9.034 | 9.046 | 9.046 | 1.00 |
| ff_n40C_1v95 | udvolt_nor2_1 | A | B | 0.1225 | -2.27 | -2.27 | 2.27 | 3.344 | 1.47 |
| ff_n40C_1v95 | udvolt_nor2_1 | B | A | 0.1225 | -4.347 | -4.347 | 4.53 | 4.713 | 1.04 |
| ff_n40C_1v95 | udvolt_nor2_2 | A | B | 0.1225 | -4.57 | -4.57 | 4.57 | 7.693 | 1.68 |
| ff_n40C_1v95 | udvolt_nor2_2 | B | A | 0.1225 | -8.648 | -8.648 | 8.931 | 9.418 | 1.05 |
| ff_n40C_1v95 | udvolt_nor3_1 | A | !B&C | 0.1225 | -2.257 | -2.258 | 2.255 | 5.237 | 2.32 |
| ff_n40C_1v95 | udvolt_nor3_1 | B | !A&C | 0.1225 | -2.544 | -2.501 | 2.568 | 3.126 | 1.22 |
| ff_n40C_1v95 | udvolt_nor3_1 | C | !A&B | 0.1225 | -4.378 | -4.396 | 4.461 | 4.601 | 1.03 |
| ff_n40C_1v95 | udvolt_nor3_2 | A | !B&C | 0.1225 | -4.589 | -4.589 | 4.589 | 11.84 | 2.58 |
| ff_n40C_1v95 | udvolt_nor3_2 | B | !A&C | 0.1225 | -5.305 | -5.27 | 5.357 | 5.961 | 1.11 |
| ff_n40C_1v95 | udvolt_nor3_2 | C | !A&B | 0.1225 | -8.701 | -8.716 | 8.817 | 9.166 | 1.04 |
| ff_n40C_1v95 | udvolt_o21ai_1 | A1 | !A2&!B1 | 0.1225 | -4.6 | -4.562 | 4.6 | 4.6 | 1.00 |
| ff_n40C_1v95 | udvolt_o21ai_1 | A2 | !A1&!B1 | 0.1225 | -4.69 | -4.654 | 4.69 | 4.69 | 1.00 |
| ff_n40C_1v95 | udvolt_o21ai_1 | B1 | !A1&!A2 | 0.1225 | -5.32 | -2.471 | 5.368 | 5.364 | 1.00 |
| ff_n40C_1v95 | udvolt_o21ai_2 | A1 | !A2&!B1 | 0.1225 | -9.161 | -9.075 | 9.161 | 9.161 | 1.00 |
| ff_n40C_1v95 | udvolt_o21ai_2 | A2 | !A1&!B1 | 0.1225 | -9.606 | -9.52 | 9.606 | 9.606 | 1.00 |
| ff_n40C_1v95 | udvolt_o21ai_2 | B1 | !A1&!A2 | 0.1225 | -10.49 | -5.38 | 10.58 | 10.57 | 1.00 |
| ff_n40C_1v95 | udvolt_or2_1 | A | B | 0.1225 | -2.271 | -2.271 | 2.271 | 3.314 | 1.46 |
| ff_n40C_1v95 | udvolt_or2_1 | B | A | 0.1225 | -4.387 | -4.387 | 4.528 | 4.722 | 1.04 |
| ff_n40C_1v95 | udvolt_or2_2 | A | B | 0.1225 | -2.271 | -2.271 | 2.271 | 3.313 | 1.46 |
| ff_n40C_1v95 | udvolt_or2_2 | B | A | 0.1225 | -4.664 | -4.664 | 4.793 | 4.989 | 1.04 |

## Internal power below zero

An edge's energy holds the charge its input couples into the supply rails, which the opposite edge returns (README, Liberty): an entry is below zero where that charge is more than what the edge draws besides. The specification, [liberty] power_pair_floor_pj, holds rise_power + fall_power of each arc and input pin at or above its floor at every table point (the lint, gate `liberty-power-sign`); one edge alone may be below zero, as in the kit's own Liberty. These counts are information.

| corner | output power tables | with an entry below zero | wholly below zero | entries below zero | lowest entry pJ | where |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 178 | 24 | 0 | 838 | -0.008349 | udvolt_inv_4 A->Y fall_power |
| ss_100C_1v60 | 178 | 24 | 0 | 751 | -0.006462 | udvolt_inv_4 A->Y fall_power |
| ff_n40C_1v95 | 178 | 27 | 0 | 850 | -0.01012 | udvolt_inv_4 A->Y fall_power |
| the kit's sky130_fd_sc_hd__tt_025C_1v80.lib | 2592 | 1376 | 33 | 33472 | -8.03 | sky130_fd_sc_hd__buf_8 A->X fall_power |

## Time step: every step halved

`python -m udvolt bench step` at 53138b4 over 35 cells at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95: every entry characterised again with every time step halved (the maximum step halved and the truncation-error tolerance TRTOL divided by 8), against the entry at full step; gate `liberty-step`, within 1% (relative to the larger value, near zero to 1 % of its line's largest). 5 s at full step, 4 s at half (that run's wall seconds: decks the deck cache held were read, not simulated); 0 entries past, 0 not paired.

| entry kind | entries | largest move | where |
|---|---|---|---|
| area | 105 | 0.000 % |  |
| capacitance | 213 | 0.008 % | ss_100C_1v60 udvolt_nor3_1 pin (A): capacitance, line 47: 0.0026216 -> 0.0026218 |
| cell_fall | 13083 | 0.119 % | ff_n40C_1v95 udvolt_nor2_2 cell_fall (udvolt_delay_7x7): cell_fall, line 190: 0.0052386 -> 0.0052487 |
| cell_fall index | 3738 | 0.000 % |  |
| cell_leakage_power | 105 | 0.000 % |  |
| cell_rise | 13083 | 0.049 % | ff_n40C_1v95 udvolt_mux2_1 cell_rise (udvolt_delay_7x7): cell_rise, line 511: 1.0192 -> 1.0187 |
| cell_rise index | 3738 | 0.000 % |  |
| fall_capacitance | 213 | 0.011 % | ss_100C_1v60 udvolt_nor3_1 pin (A): fall_capacitance, line 49: 0.0026215 -> 0.0026218 |
| fall_power | 14301 | 0.969 % | ss_100C_1v60 udvolt_xnor2_1 fall_power (udvolt_power_7x7): fall_power, line 127: 5.895e-06 -> 5.8293e-06 |
| fall_power index | 4956 | 0.000 % |  |
| fall_transition | 13083 | 0.175 % | ss_100C_1v60 udvolt_lsdcvs_4 fall_transition (udvolt_delay_7x7): fall_transition, line 88: 0.72634 -> 0.72507 |
| fall_transition index | 3738 | 0.000 % |  |
| input_voltage_range | 30 | 0.000 % |  |
| max_capacitance | 105 | 0.321 % | ss_100C_1v60 udvolt_lsdcvs_en_2 pin (X): max_capacitance, line 87: 0.1679 -> 0.16844 |
| max_transition | 213 | 0.000 % |  |
| output_voltage_range | 30 | 0.000 % |  |
| rise_capacitance | 213 | 0.008 % | ss_100C_1v60 udvolt_and2_2 pin (A): rise_capacitance, line 32: 0.0026361 -> 0.0026363 |
| rise_power | 14301 | 0.523 % | ff_n40C_1v95 udvolt_mux2_1 rise_power (udvolt_power_7x7): rise_power, line 481: 0.0024653 -> 0.0024524 |
| rise_power index | 4956 | 0.000 % |  |
| rise_transition | 13083 | 0.208 % | ss_100C_1v60 udvolt_lsdcvs_2 rise_transition (udvolt_delay_7x7): rise_transition, line 66: 0.56241 -> 0.56124 |
| rise_transition index | 3738 | 0.000 % |  |
| udvolt_history_ns | 105 | 0.000 % |  |
| value | 486 | 0.000 % |  |

What moved, and what was changed. At d7b7e4e the same run found 192 entries past 1 % in 70 groups: every level shifter's pin capacitance (1.5-7.7 %), the enabled shifters' input-pin energies (up to 187 %) and falling-output energies of logic cells near zero (1.0-5.2 %). The shifters' entries were charges summed by the trapezoidal rule over currents Gear had integrated, and a measure's 7 digits and a string's 6 over a 256 us span that carries 1e-13 C of leakage: at 73ac8e7 they were read from integrators Gear integrates too, at full precision, a shifter's input ramp cut in 4 pieces (README, 'Charges'; tests/test_table_deck_charge.py holds both on a probe of known charges), and 33 entries in 14 groups were left.

Those 33, and what was changed for them (each found on single table points in scratch decks of one cell and corner written from the characteriser's own, at every step halved and halved again; the scripts are not kept):

- udvolt_lsdcvs_en_2's A rise at ss (7 entries, 2.4-3.1 %): -44 aJ beside 0.83 pJ of leakage over its 256 us span. The transient's settled supply power sat -3.4e-15 W off the operating point's at full step and +2.0e-15 W at half, constant from 50 us after the edge to the span's end: 1e-6 of the leakage, 1.4 aJ over the span. A level shifter's energy is now counted beyond the transient's own current over the span's last fifth (README, 'Measures'; tests/test_table_deck_charge.py: the probe's aJ edge to 1e-4 that way too).
- udvolt_xnor2_1's A fall at tt (line 121, up to 5.2 %): the level after each edge had two corners, where each span's last two fifths start, put there so that their charges start on a time point. A corner is a breakpoint, where ngspice restarts at first order, and the trapezoidal rule's step-to-step ripple left from the 17 ps edge stayed in the charge summed across it: -0.45 aJ at the corner 24 ns after the edge, at every step size. Without the corners the entry moved 0.13 %.
- the logic cells' falling-output energies near zero (1.0-3.9 %): what is left of charges stored in and returned through VDDH during the edge (udvolt_nand2_1's A fall at ss, 0.65 ns and 1.3 fF: -9.5 aJ beside 1.7 fJ that flows out and back in the first 0.8 ns). Two errors, each some 1e-4 of that charge: the trajectory's truncation error, which grew over the ramp's middle as the step squared (-9.49, -9.66, -9.70, -9.72 aJ with every step halved three times), and Newton's, a noise from point to point that did not shrink with the step (udvolt_xor2_1's B fall at ss: 3.20, 3.16 and 3.10 aJ at TRTOL 0.125, 0.03 and 0.0046, and 3.11, 3.11 and 3.16 with every step halved). A logic cell now runs at RELTOL 2e-5 and TRTOL 0.625 (the same truncation-error control, which scales with their product, and Newton's tolerance five times tighter), and its table points whose energy is below 0.3 of the largest in its table line, or in a line whose largest is below 0.1 of its table's, run again at RELTOL / 2 and TRTOL / 6 (README, 'Energies near zero, run again'). With every cell at every corner, every step halved, the near-zero points at TRTOL / 8 left udvolt_xor2_1's B fall at ss at 1.09 % and at TRTOL / 12 udvolt_xnor2_1's A fall at tt at 1.05 % (a move of 0.03 aJ, Newton's noise from point to point), each the one entry past; the largest move above, under 1 %, is that noise's size. At the tighter RELTOL ngspice stopped at ramp corners ('timestep too small': udvolt_a21oi_2 at ss and ff, udvolt_o21ai_2 and udvolt_buf_1 at ff), Newton's test failing on a source's current, a sum of capacitor currents whose round-off grows as the step shrinks: each input now drives its pin through 1 Ohm, and the transients run at ABSTOL 1e-12 A (the leakage's operating points at 1e-15 A and RELTOL 1e-4, as before: at RELTOL 2e-5 udvolt_nand3_2's at ff and gmin 1e-21 S went to nW). Tried and left: the near-zero points at TRTOL / 27 (stopped at a ramp's first corner, udvolt_inv_2 at ff, on the VDDH sense source's current), 1 mOhm between each supply's sense source and the cell (its round-off, 1000 S against fA, moved a tie cell's leakage to -0.4 pW), TRTOL / 10 on every point (2.1x the time points, and the noise left), Gear of order 3 to 6 (no better than order 2).

Entries past the tolerance, per corner, cell and entry (each an UNMET.md row, tests/test_liberty_step.py):

| UNMET.md id | entries past | largest move | where |
|---|---|---|---|
| (none) | 0 | - | - |

## Every timing group at one table point

cell_rise / cell_fall ns at input slew index 3 and load index 3 of each table (the load scales with the drive); one row per timing group: related pin, output, `when`, sense.

| cell | arc | when | sense | slew ns | load pF | tt_025C_1v80 rise / fall ns | ss_100C_1v60 rise / fall ns | ff_n40C_1v95 rise / fall ns |
|---|---|---|---|---|---|---|---|---|
| udvolt_a21oi_1 | A1->Y | A2&!B1 | negative_unate | 0.1225 | 0.0092 | 0.2018 / 0.1231 | 0.2593 / 0.1827 | 0.1731 / 0.08948 |
| udvolt_a21oi_1 | A2->Y | A1&!B1 | negative_unate | 0.1225 | 0.0092 | 0.2171 / 0.1219 | 0.2788 / 0.1857 | 0.1862 / 0.08724 |
| udvolt_a21oi_1 | B1->Y | !A1&!A2 | negative_unate | 0.1225 | 0.0092 | 0.148 / 0.08674 | 0.1834 / 0.1159 | 0.1303 / 0.06303 |
| udvolt_a21oi_1 | B1->Y | !A1&A2 | negative_unate | 0.1225 | 0.0092 | 0.1807 / 0.08708 | 0.2284 / 0.1163 | 0.1565 / 0.06335 |
| udvolt_a21oi_1 | B1->Y | A1&!A2 | negative_unate | 0.1225 | 0.0092 | 0.1975 / 0.08731 | 0.2506 / 0.1165 | 0.1704 / 0.06365 |
| udvolt_a21oi_2 | A1->Y | A2&!B1 | negative_unate | 0.1225 | 0.0184 | 0.192 / 0.1183 | 0.2452 / 0.1738 | 0.1656 / 0.08628 |
| udvolt_a21oi_2 | A2->Y | A1&!B1 | negative_unate | 0.1225 | 0.0184 | 0.2104 / 0.1189 | 0.2688 / 0.18 | 0.1812 / 0.08523 |
| udvolt_a21oi_2 | B1->Y | !A1&!A2 | negative_unate | 0.1225 | 0.0184 | 0.1426 / 0.08418 | 0.1755 / 0.1124 | 0.126 / 0.06097 |
| udvolt_a21oi_2 | B1->Y | !A1&A2 | negative_unate | 0.1225 | 0.0184 | 0.1736 / 0.0846 | 0.2181 / 0.1129 | 0.1511 / 0.06136 |
| udvolt_a21oi_2 | B1->Y | A1&!A2 | negative_unate | 0.1225 | 0.0184 | 0.193 / 0.08475 | 0.2437 / 0.113 | 0.1671 / 0.06158 |
| udvolt_and2_1 | A->X | B | positive_unate | 0.1225 | 0.0092 | 0.1524 / 0.1348 | 0.2116 / 0.1781 | 0.1176 / 0.1093 |
| udvolt_and2_1 | B->X | A | positive_unate | 0.1225 | 0.0092 | 0.153 / 0.1449 | 0.216 / 0.1898 | 0.1187 / 0.119 |
| udvolt_and2_2 | A->X | B | positive_unate | 0.1225 | 0.0184 | 0.1701 / 0.1538 | 0.2379 / 0.2018 | 0.1318 / 0.1268 |
| udvolt_and2_2 | B->X | A | positive_unate | 0.1225 | 0.0184 | 0.1698 / 0.1631 | 0.2428 / 0.2133 | 0.1312 / 0.1354 |
| udvolt_buf_1 | A->X | - | positive_unate | 0.1225 | 0.0092 | 0.1288 / 0.1309 | 0.1747 / 0.1727 | 0.1006 / 0.1062 |
| udvolt_buf_2 | A->X | - | positive_unate | 0.1225 | 0.0184 | 0.1426 / 0.1518 | 0.1909 / 0.1987 | 0.1125 / 0.1254 |
| udvolt_buf_4 | A->X | - | positive_unate | 0.1225 | 0.0368 | 0.1682 / 0.1901 | 0.2261 / 0.2509 | 0.1343 / 0.158 |
| udvolt_inv_1 | A->Y | - | negative_unate | 0.1225 | 0.0092 | 0.1126 / 0.08331 | 0.1333 / 0.1113 | 0.1027 / 0.06019 |
| udvolt_inv_2 | A->Y | - | negative_unate | 0.1225 | 0.0184 | 0.1099 / 0.08129 | 0.1296 / 0.1086 | 0.1004 / 0.05854 |
| udvolt_inv_4 | A->Y | - | negative_unate | 0.1225 | 0.0368 | 0.1098 / 0.08121 | 0.1295 / 0.1085 | 0.1003 / 0.05848 |
| udvolt_isohi_1 | A->X | !SLEEP | positive_unate | 0.1225 | 0.0092 | 0.1428 / 0.2554 | 0.1981 / 0.3675 | 0.1114 / 0.1906 |
| udvolt_isohi_1 | SLEEP->X | !A | positive_unate | 0.1225 | 0.0092 | 0.1485 / 0.2666 | 0.206 / 0.3898 | 0.1161 / 0.1944 |
| udvolt_isohi_2 | A->X | !SLEEP | positive_unate | 0.1225 | 0.0184 | 0.1614 / 0.3361 | 0.2248 / 0.4895 | 0.1272 / 0.2467 |
| udvolt_isohi_2 | SLEEP->X | !A | positive_unate | 0.1225 | 0.0184 | 0.1672 / 0.3514 | 0.2342 / 0.5181 | 0.1318 / 0.2537 |
| udvolt_isolo_1 | A->X | !SLEEP | positive_unate | 0.1225 | 0.0092 | 0.2114 / 0.1802 | 0.2914 / 0.247 | 0.1661 / 0.14 |
| udvolt_isolo_1 | SLEEP->X | A | negative_unate | 0.1225 | 0.0092 | 0.1935 / 0.09231 | 0.2479 / 0.1233 | 0.1669 / 0.0679 |
| udvolt_isolo_2 | A->X | !SLEEP | positive_unate | 0.1225 | 0.0184 | 0.2282 / 0.1806 | 0.3146 / 0.2428 | 0.1806 / 0.1417 |
| udvolt_isolo_2 | SLEEP->X | A | negative_unate | 0.1225 | 0.0184 | 0.1877 / 0.08981 | 0.2407 / 0.1196 | 0.1621 / 0.06589 |
| udvolt_lsdcvs_1 | A->X | - | positive_unate | 0.1225 | 0.0092 | 220.5 / 332.1 | 115.4 / 154.2 | 73.71 / 1028 |
| udvolt_lsdcvs_2 | A->X | - | positive_unate | 0.1225 | 0.0184 | 229.1 / 337 | 117.8 / 162.7 | 76.08 / 1011 |
| udvolt_lsdcvs_4 | A->X | - | positive_unate | 0.1225 | 0.0368 | 242.9 / 337.9 | 125.6 / 164.8 | 82.37 / 995.4 |
| udvolt_lsdcvs_en_1 | A->X | EN | positive_unate | 0.1225 | 0.0092 | 249 / 367.5 | 129.6 / 185.1 | 82.41 / 1064 |
| udvolt_lsdcvs_en_1 | EN->X | A | positive_unate | 0.1225 | 0.0092 | 163.9 / 1.054 | 96.21 / 1.686 | 66.58 / 0.7342 |
| udvolt_lsdcvs_en_2 | A->X | EN | positive_unate | 0.1225 | 0.0184 | 236.4 / 335.2 | 123 / 160.7 | 77.63 / 1012 |
| udvolt_lsdcvs_en_2 | EN->X | A | positive_unate | 0.1225 | 0.0184 | 144.6 / 0.9812 | 86.31 / 1.542 | 59.37 / 0.6875 |
| udvolt_mux2_1 | A0->X | !A1&!S | positive_unate | 0.1225 | 0.0092 | 0.1766 / 0.161 | 0.2461 / 0.224 | 0.1327 / 0.1229 |
| udvolt_mux2_1 | A0->X | A1&!S | positive_unate | 0.1225 | 0.0092 | 0.1766 / 0.1609 | 0.2461 / 0.2239 | 0.1327 / 0.1229 |
| udvolt_mux2_1 | A1->X | !A0&S | positive_unate | 0.1225 | 0.0092 | 0.1799 / 0.1568 | 0.2513 / 0.2169 | 0.136 / 0.1198 |
| udvolt_mux2_1 | A1->X | A0&S | positive_unate | 0.1225 | 0.0092 | 0.1799 / 0.1568 | 0.2513 / 0.2169 | 0.136 / 0.1198 |
| udvolt_mux2_1 | S->X | !A0&A1 | positive_unate | 0.1225 | 0.0092 | 0.2199 / 0.2185 | 0.3175 / 0.3035 | 0.1681 / 0.167 |
| udvolt_mux2_1 | S->X | A0&!A1 | negative_unate | 0.1225 | 0.0092 | 0.2088 / 0.16 | 0.2795 / 0.2313 | 0.171 / 0.1132 |
| udvolt_mux2_2 | A0->X | !A1&!S | positive_unate | 0.1225 | 0.0184 | 0.2054 / 0.204 | 0.2912 / 0.2844 | 0.1587 / 0.1565 |
| udvolt_mux2_2 | A0->X | A1&!S | positive_unate | 0.1225 | 0.0184 | 0.2054 / 0.204 | 0.2911 / 0.2843 | 0.1587 / 0.1565 |
| udvolt_mux2_2 | A1->X | !A0&S | positive_unate | 0.1225 | 0.0184 | 0.2067 / 0.2003 | 0.2937 / 0.2776 | 0.1598 / 0.1541 |
| udvolt_mux2_2 | A1->X | A0&S | positive_unate | 0.1225 | 0.0184 | 0.2067 / 0.2002 | 0.2936 / 0.2776 | 0.1598 / 0.1541 |
| udvolt_mux2_2 | S->X | !A0&A1 | positive_unate | 0.1225 | 0.0184 | 0.2447 / 0.2611 | 0.3593 / 0.3635 | 0.1839 / 0.1981 |
| udvolt_mux2_2 | S->X | A0&!A1 | negative_unate | 0.1225 | 0.0184 | 0.2265 / 0.1986 | 0.3135 / 0.2888 | 0.181 / 0.1398 |
| udvolt_nand2_1 | A->Y | B | negative_unate | 0.1225 | 0.0092 | 0.1147 / 0.1086 | 0.1363 / 0.1568 | 0.1043 / 0.07891 |
| udvolt_nand2_1 | B->Y | A | negative_unate | 0.1225 | 0.0092 | 0.1216 / 0.1071 | 0.1448 / 0.1595 | 0.1105 / 0.07715 |
| udvolt_nand2_2 | A->Y | B | negative_unate | 0.1225 | 0.0184 | 0.113 / 0.1069 | 0.134 / 0.1536 | 0.1029 / 0.07764 |
| udvolt_nand2_2 | B->Y | A | negative_unate | 0.1225 | 0.0184 | 0.1212 / 0.1069 | 0.1442 / 0.159 | 0.1103 / 0.07696 |
| udvolt_nand3_1 | A->Y | B&C | negative_unate | 0.1225 | 0.0092 | 0.119 / 0.1374 | 0.1421 / 0.2125 | 0.1079 / 0.09756 |
| udvolt_nand3_1 | B->Y | A&C | negative_unate | 0.1225 | 0.0092 | 0.1261 / 0.1423 | 0.151 / 0.2248 | 0.1142 / 0.09943 |
| udvolt_nand3_1 | C->Y | A&B | negative_unate | 0.1225 | 0.0092 | 0.132 / 0.1404 | 0.158 / 0.228 | 0.1199 / 0.0944 |
| udvolt_nand3_2 | A->Y | B&C | negative_unate | 0.1225 | 0.0184 | 0.1161 / 0.1325 | 0.1381 / 0.2034 | 0.1055 / 0.09462 |
| udvolt_nand3_2 | B->Y | A&C | negative_unate | 0.1225 | 0.0184 | 0.1254 / 0.141 | 0.1498 / 0.222 | 0.1138 / 0.09867 |
| udvolt_nand3_2 | C->Y | A&B | negative_unate | 0.1225 | 0.0184 | 0.1305 / 0.1382 | 0.1557 / 0.2235 | 0.1189 / 0.09316 |
| udvolt_nor2_1 | A->Y | !B | negative_unate | 0.1225 | 0.0092 | 0.1771 / 0.08558 | 0.223 / 0.1142 | 0.1538 / 0.06214 |
| udvolt_nor2_1 | B->Y | !A | negative_unate | 0.1225 | 0.0092 | 0.1886 / 0.09097 | 0.2404 / 0.1214 | 0.1631 / 0.06681 |
| udvolt_nor2_2 | A->Y | !B | negative_unate | 0.1225 | 0.0184 | 0.1725 / 0.08409 | 0.2167 / 0.1122 | 0.1502 / 0.06089 |
| udvolt_nor2_2 | B->Y | !A | negative_unate | 0.1225 | 0.0184 | 0.1876 / 0.09036 | 0.2391 / 0.1205 | 0.1622 / 0.06632 |
| udvolt_nor3_1 | A->Y | !B&!C | negative_unate | 0.1225 | 0.0092 | 0.2511 / 0.08851 | 0.3269 / 0.1182 | 0.2111 / 0.06459 |
| udvolt_nor3_1 | B->Y | !A&!C | negative_unate | 0.1225 | 0.0092 | 0.2798 / 0.09409 | 0.367 / 0.126 | 0.2344 / 0.06941 |
| udvolt_nor3_1 | C->Y | !A&!B | negative_unate | 0.1225 | 0.0092 | 0.2901 / 0.09679 | 0.3839 / 0.1297 | 0.2409 / 0.0719 |
| udvolt_nor3_2 | A->Y | !B&!C | negative_unate | 0.1225 | 0.0184 | 0.2393 / 0.08637 | 0.31 / 0.1152 | 0.2021 / 0.06284 |
| udvolt_nor3_2 | B->Y | !A&!C | negative_unate | 0.1225 | 0.0184 | 0.2767 / 0.09326 | 0.3627 / 0.1246 | 0.2321 / 0.06878 |
| udvolt_nor3_2 | C->Y | !A&!B | negative_unate | 0.1225 | 0.0184 | 0.2854 / 0.09542 | 0.377 / 0.1275 | 0.2374 / 0.07083 |
| udvolt_o21ai_1 | A1->Y | !A2&B1 | negative_unate | 0.1225 | 0.0092 | 0.2056 / 0.1148 | 0.2611 / 0.1727 | 0.1771 / 0.08242 |
| udvolt_o21ai_1 | A2->Y | !A1&B1 | negative_unate | 0.1225 | 0.0092 | 0.2175 / 0.1231 | 0.2787 / 0.1872 | 0.1871 / 0.08805 |
| udvolt_o21ai_1 | B1->Y | !A1&A2 | negative_unate | 0.1225 | 0.0092 | 0.1182 / 0.1211 | 0.1412 / 0.1787 | 0.1072 / 0.08821 |
| udvolt_o21ai_1 | B1->Y | A1&!A2 | negative_unate | 0.1225 | 0.0092 | 0.1176 / 0.1112 | 0.1402 / 0.1614 | 0.1067 / 0.08099 |
| udvolt_o21ai_1 | B1->Y | A1&A2 | negative_unate | 0.1225 | 0.0092 | 0.1172 / 0.09908 | 0.1398 / 0.1377 | 0.1065 / 0.07221 |
| udvolt_o21ai_2 | A1->Y | !A2&B1 | negative_unate | 0.1225 | 0.0184 | 0.1947 / 0.1099 | 0.2457 / 0.1641 | 0.1686 / 0.07913 |
| udvolt_o21ai_2 | A2->Y | !A1&B1 | negative_unate | 0.1225 | 0.0184 | 0.2103 / 0.1193 | 0.2684 / 0.1806 | 0.1814 / 0.08559 |
| udvolt_o21ai_2 | B1->Y | !A1&A2 | negative_unate | 0.1225 | 0.0184 | 0.1141 / 0.1179 | 0.1356 / 0.1731 | 0.1038 / 0.08606 |
| udvolt_o21ai_2 | B1->Y | A1&!A2 | negative_unate | 0.1225 | 0.0184 | 0.1136 / 0.1072 | 0.1347 / 0.1542 | 0.1034 / 0.07799 |
| udvolt_o21ai_2 | B1->Y | A1&A2 | negative_unate | 0.1225 | 0.0184 | 0.1132 / 0.09562 | 0.1342 / 0.132 | 0.1032 / 0.06946 |
| udvolt_or2_1 | A->X | !B | positive_unate | 0.1225 | 0.0092 | 0.1328 / 0.1759 | 0.1797 / 0.2387 | 0.1039 / 0.1407 |
| udvolt_or2_1 | B->X | !A | positive_unate | 0.1225 | 0.0092 | 0.1418 / 0.1882 | 0.1909 / 0.2584 | 0.1113 / 0.1496 |
| udvolt_or2_2 | A->X | !B | positive_unate | 0.1225 | 0.0184 | 0.1449 / 0.2102 | 0.1941 / 0.2866 | 0.1145 / 0.1683 |
| udvolt_or2_2 | B->X | !A | positive_unate | 0.1225 | 0.0184 | 0.1527 / 0.2233 | 0.2045 / 0.3069 | 0.1209 / 0.1781 |
| udvolt_xnor2_1 | A->Y | !B | negative_unate | 0.1225 | 0.0092 | 0.2074 / 0.1163 | 0.2634 / 0.1755 | 0.1786 / 0.08342 |
| udvolt_xnor2_1 | A->Y | B | positive_unate | 0.1225 | 0.0092 | 0.1587 / 0.1654 | 0.2201 / 0.2339 | 0.1228 / 0.1284 |
| udvolt_xnor2_1 | B->Y | !A | negative_unate | 0.1225 | 0.0092 | 0.2205 / 0.1254 | 0.2827 / 0.1912 | 0.1896 / 0.08952 |
| udvolt_xnor2_1 | B->Y | A | positive_unate | 0.1225 | 0.0092 | 0.1593 / 0.1747 | 0.225 / 0.2442 | 0.1239 / 0.1374 |
| udvolt_xor2_1 | A->X | !B | positive_unate | 0.1225 | 0.0092 | 0.217 / 0.1834 | 0.2934 / 0.2497 | 0.1707 / 0.1464 |
| udvolt_xor2_1 | A->X | B | negative_unate | 0.1225 | 0.0092 | 0.2047 / 0.124 | 0.2635 / 0.1843 | 0.1753 / 0.09018 |
| udvolt_xor2_1 | B->X | !A | positive_unate | 0.1225 | 0.0092 | 0.219 / 0.1963 | 0.2968 / 0.2704 | 0.1725 / 0.1557 |
| udvolt_xor2_1 | B->X | A | negative_unate | 0.1225 | 0.0092 | 0.2208 / 0.1233 | 0.284 / 0.188 | 0.1891 / 0.08819 |
