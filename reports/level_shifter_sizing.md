Written by `make sweep` (src/udvolt/characterise/shifter.py `sweep_sizes`), on the hand-written schematic, VDDL 0.4 V, load 53.92 fF, tt at 27 C and sf at -25 C. Labels: mn<W of MN1/MN2> pu<flavour><L of MP3/MP4> b<boost W> o<MP9>-<MN3> (_dsvt: plain-Vt diodes MP1/MP2/MP5/MP7).

Core, with the X1 buffer:

| label | tt_converts | tt_delay_ps | tt_energy_fj | tt_leak_nw | sf_converts | sf_delay_ps | sf_energy_fj | sf_leak_nw | sf_min_vddl |
|---|---|---|---|---|---|---|---|---|---|
| mn1.7_puhvt0.5_b0.42_o0.84-0.42 | True | 3.1e+05 | 352 | 1.03 | False | - | 25.2 | 4.99 | inf |
| mn1.7_puhvt0.5_b0.42_o0.84-0.42_dsvt | True | 1.48e+06 | 394 | 0.178 | True | 5.57e+05 | 97.3 | 10.8 | 0.38 |
| mn1.7_puhvt0.75_b0.42_o0.84-0.42 | True | 1.72e+05 | 401 | 41.7 | False | - | 27.8 | 4.98 | inf |
| mn1.7_puhvt0.75_b0.42_o0.84-0.42_dsvt | True | 1.49e+06 | 402 | 0.204 | True | 4.41e+05 | 97.6 | 13.7 | 0.38 |
| mn1.7_puhvt1_b0.42_o0.84-0.42 | True | 1.71e+05 | 417 | 46.2 | False | - | 27.4 | 4.98 | inf |
| mn1.7_puhvt1_b0.42_o0.84-0.42_dsvt | True | 1.49e+06 | 409 | 0.231 | True | 4.52e+05 | 98.9 | 13.9 | 0.38 |
| mn3.4_puhvt0.5_b0.42_o0.84-0.42 | True | 1.74e+05 | 452 | 31.8 | False | - | 25.2 | 5.12 | inf |
| mn3.4_puhvt0.5_b0.42_o0.84-0.42_dsvt | True | 9.41e+05 | 722 | 2.49 | False | - | 5.57 | 15.6 | inf |
| mn3.4_puhvt0.75_b0.42_o0.84-0.42 | True | 1.73e+05 | 544 | 32.2 | False | - | 25.1 | 5.09 | inf |
| mn3.4_puhvt0.75_b0.42_o0.84-0.42_dsvt | True | 8.53e+05 | 747 | 2.51 | True | 4.8e+05 | 101 | 22.8 | 0.36 |
| mn3.4_puhvt1_b0.42_o0.84-0.42 | True | 1.63e+05 | 553 | 66.7 | False | - | 24.9 | 5.09 | inf |
| mn3.4_puhvt1_b0.42_o0.84-0.42_dsvt | True | 7.86e+05 | 769 | 2.55 | True | 4.92e+05 | 104 | 23.2 | 0.36 |
| mn5.1_puhvt0.5_b0.42_o0.84-0.42 | True | 1.74e+05 | 567 | 45.6 | False | - | 24 | 5.01 | inf |
| mn5.1_puhvt0.5_b0.42_o0.84-0.42_dsvt | True | 5.56e+05 | 879 | 109 | True | 5.23e+05 | 100 | 28 | 0.36 |
| mn5.1_puhvt0.75_b0.42_o0.84-0.42 | True | 1.75e+05 | 659 | 45.6 | False | - | 23.8 | 4.97 | inf |
| mn5.1_puhvt0.75_b0.42_o0.84-0.42_dsvt | True | 3.79e+05 | 933 | 108 | True | 5.54e+05 | 110 | 29.8 | 0.36 |
| mn5.1_puhvt1_b0.42_o0.84-0.42 | True | 1.77e+05 | 737 | 46.5 | False | - | 23.6 | 4.94 | inf |
| mn5.1_puhvt1_b0.42_o0.84-0.42_dsvt | True | 2.24e+05 | 1e+03 | 107 | True | 5.69e+05 | 120 | 30.1 | 0.36 |
| mn3.4_puhvt0.15_b0.42_o0.84-0.42_dsvt | True | 1.32e+06 | 593 | 2.29 | False | - | -0.209 | 0.0719 | inf |
| mn3.4_pusvt0.5_b0.42_o0.84-0.42_dsvt | True | 1.12e+06 | 673 | 2.43 | False | - | -0.134 | 0.0921 | inf |
| mn5.1_puhvt0.75_b0.84_o0.84-0.42_dsvt | False | 6.51e+05 | 1.25e+03 | 164 | True | 5.75e+05 | 142 | 35.2 | 0.38 |

Output buffer per drive (load n x):

| drive | label | tt_converts | tt_delay_ps | tt_energy_fj | tt_leak_nw | sf_converts | sf_delay_ps | sf_energy_fj | sf_leak_nw | sf_min_vddl |
|---|---|---|---|---|---|---|---|---|---|---|
| X1 | mn5.1_puhvt1_b0.42_o0.84-0.42_dsvt | True | 2.24e+05 | 1e+03 | 107 | True | 5.69e+05 | 120 | 30.1 | - |
| X1 | mn5.1_puhvt1_b0.42_o1.26-0.65_dsvt | True | 1.54e+05 | 1.28e+03 | 149 | True | 5.56e+05 | 152 | 34.2 | - |
| X2 | mn5.1_puhvt1_b0.42_o1.68-0.84_dsvt | True | 1.87e+05 | 1.52e+03 | 176 | True | 7.12e+05 | 239 | 34.6 | - |
| X2 | mn5.1_puhvt1_b0.42_o2.52-1.3_dsvt | True | 1.68e+05 | 1.93e+03 | 231 | True | 7.08e+05 | 292 | 42.6 | - |
| X4 | mn5.1_puhvt1_b0.42_o3.36-1.68_dsvt | True | 2.06e+05 | 2.42e+03 | 285 | True | 9.36e+05 | 465 | 45.1 | - |
| X4 | mn5.1_puhvt1_b0.42_o5.04-2.6_dsvt | True | 1.91e+05 | 3.36e+03 | 397 | True | 9.96e+05 | 635 | 90.5 | - |
| X4 | mn5.1_puhvt1_b0.42_o2.52-1.3_dsvt | True | 2.07e+05 | 2.07e+03 | 234 | True | 8.33e+05 | 459 | 43.2 | - |

Choice: core mn5.1_puhvt1_b0.42_o0.84-0.42_dsvt: lowest tt/27 energy*delay (2.24e+08 ps*fJ) of the 8 of 21 points converting at tt/27 and sf/-25 (none met the min-VDDL margin) (this one 0.36 V); buffers: lowest tt energy*delay at n x 53.9 fF converting at both corners

- X1: mn_w=5.1, pu_l=1.0, pu_model=pfet_01v8_hvt, pu_w=0.42, boost_w=0.42, mp9_w=1.26, mn3_w=0.65, diode_model=pfet_01v8
- X2: mn_w=5.1, pu_l=1.0, pu_model=pfet_01v8_hvt, pu_w=0.42, boost_w=0.42, mp9_w=1.68, mn3_w=0.84, diode_model=pfet_01v8
- X4: mn_w=5.1, pu_l=1.0, pu_model=pfet_01v8_hvt, pu_w=0.42, boost_w=0.42, mp9_w=2.52, mn3_w=1.3, diode_model=pfet_01v8
