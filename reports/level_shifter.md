# Level shifters: udvolt_lsdcvs beside the kit's lpflow_lsbuf_lh_isowell_tap

Written by `make shifter report` (src/udvolt/flow.py `run_shifter`, benches in src/udvolt/characterise/shifter.py); the same rows are in level_shifter.csv, the plot in level_shifter_vs_vddl.png.

Topology: ref. 000_639164b2297a667c Sec. II.A (input inverter in VDDL, pull-downs MN1/MN2, diode limiters MP1/MP2, cross pull-ups MP3/MP4, boosts MP5..MP8, split-input buffer MP9/MN3); every device's connection and the sentence that fixes it are in cells/udvolt_lsdcvs_*.cdl.

Bench: Magic-extracted netlist with parasitic C (ours) or the kit's SPICE netlist where it lies (kit), VDDH 1.8 V, 100 kHz square input 0..VDDL with 1 ns edges, load 20 x C_in of udvolt_inv_1 = 53.92 fF (C_in = 2.696 fF, measured by charge on the extracted inverter at tt 27 C). Corners: tt at 27 C, sf at -25 C. Delay: 50% of VDDL at A to 50% of VDDH at X. Energy: per transition, both supplies, mean of the rising and falling half periods (static current included). Leakage: end of each 5 us held half period. 'converts': X within 5% of both rails within half a period. Min VDDL: 100 mV scan down from 0.8 V (ours) or 1.8 V (kit) while the cell converts, then 10 mV steps. Time step: at most 20 ps around the input edges.

| cell | corner | area um2 | converts 0.4 V | rise ns | fall ns | energy fJ (VDDH/VDDL) | leak A high / low nW | V(X) high / low | min VDDL V |
|---|---|---|---|---|---|---|---|---|---|
| udvolt_lsdcvs_1 | sf | 58.18 | yes | 546 | 1.8e+03 | 247 (247/0.0) | 60.9 / 3.38 | 1.800 / 0.000 | 0.35 |
| udvolt_lsdcvs_1 | tt | 58.18 | yes | 858 | 66.9 | 934 (934/0.4) | 237 / 0.412 | 1.775 / 0.000 | 0.40 |
| udvolt_lsdcvs_2 | sf | 58.18 | yes | 193 | 2.06e+03 | 290 (290/0.0) | 60.9 / 23.6 | 1.800 / 0.002 | 0.32 |
| udvolt_lsdcvs_2 | tt | 58.18 | yes | 718 | 56 | 1388 (1388/0.4) | 391 / 0.788 | 1.765 / 0.000 | 0.40 |
| udvolt_lsdcvs_4 | sf | 60.06 | yes | 163 | 2.07e+03 | 361 (361/0.0) | 61.2 / 60.6 | 1.800 / 0.004 | 0.32 |
| udvolt_lsdcvs_4 | tt | 60.06 | yes | 1.51e+03 | 53 | 1896 (1895/0.4) | 587 / 1.32 | 1.746 / 0.000 | 0.40 |
| lpflow_lsbuf_lh_isowell_tap_1 | sf | 35.03 | NO | - | - | 86 (86/0.0) | 34.3 / 0.0244 | 0.000 / 0.000 | 0.80 |
| lpflow_lsbuf_lh_isowell_tap_1 | tt | 35.03 | NO | - | - | 70 (70/0.1) | 27.8 / 0.0298 | 0.000 / 0.000 | 0.83 |
| lpflow_lsbuf_lh_isowell_tap_2 | sf | 35.03 | NO | - | - | 86 (86/0.0) | 34.3 / 0.0304 | 0.000 / 0.000 | 0.80 |
| lpflow_lsbuf_lh_isowell_tap_2 | tt | 35.03 | NO | - | - | 70 (70/0.1) | 27.8 / 0.0358 | 0.000 / 0.000 | 0.83 |
| lpflow_lsbuf_lh_isowell_tap_4 | sf | 40.04 | NO | - | - | 86 (86/0.0) | 34.3 / 0.0423 | 0.000 / 0.000 | 0.80 |
| lpflow_lsbuf_lh_isowell_tap_4 | tt | 40.04 | NO | - | - | 70 (70/0.1) | 27.8 / 0.0478 | 0.000 / 0.000 | 0.83 |

At each cell's own minimum VDDL:

| cell | corner | min VDDL V | rise ns | fall ns | energy fJ |
|---|---|---|---|---|---|
| udvolt_lsdcvs_1 | sf | 0.35 | 1.65e+03 | 1.76e+03 | 165 |
| udvolt_lsdcvs_1 | tt | 0.40 | 858 | 66.9 | 934 |
| udvolt_lsdcvs_2 | sf | 0.32 | 1.16e+03 | 1.97e+03 | 192 |
| udvolt_lsdcvs_2 | tt | 0.40 | 718 | 56 | 1388 |
| udvolt_lsdcvs_4 | sf | 0.32 | 916 | 1.97e+03 | 296 |
| udvolt_lsdcvs_4 | tt | 0.40 | 1.51e+03 | 53 | 1896 |
| lpflow_lsbuf_lh_isowell_tap_1 | sf | 0.80 | 746 | 2.06e+03 | 147075 |
| lpflow_lsbuf_lh_isowell_tap_1 | tt | 0.83 | 2.85e+03 | 2.9e+03 | 296045 |
| lpflow_lsbuf_lh_isowell_tap_2 | sf | 0.80 | 754 | 2.05e+03 | 147007 |
| lpflow_lsbuf_lh_isowell_tap_2 | tt | 0.83 | 2.85e+03 | 2.91e+03 | 296112 |
| lpflow_lsbuf_lh_isowell_tap_4 | sf | 0.80 | 754 | 2.05e+03 | 147026 |
| lpflow_lsbuf_lh_isowell_tap_4 | tt | 0.83 | 2.85e+03 | 2.9e+03 | 296065 |

## Reading the table

- Ours, extracted: every drive converts 0.4 V to 1.8 V at tt/27 C and sf/-25 C. Worst high level 1.746 V, worst low level 0.0044 V. Min VDDL 0.32...0.40 V.
- The kit's lpflow_lsbuf_lh_isowell_tap cells convert 0.4 V at 0 of 6 corner/drive points; their lowest converting VDDL is tap_1 sf 0.80 V, tap_1 tt 0.83 V, tap_2 sf 0.80 V, tap_2 tt 0.83 V, tap_4 sf 0.80 V, tap_4 tt 0.83 V.
- Where the kit is better: area (35.03 um2 against our 58.18 um2, though double height), leakage with A held low (0.0244 nW against our 0.412 nW at best), and speed where it does convert (see the min-VDDL table).
- Where ours is weak: with A held high at 0.4 V the cross pull-up MP3 is not fully cut off, so a contention current flows (587 nW at worst, udvolt_lsdcvs_4 tt); it dominates the energy per transition at 100 kHz and the rising delay is hundreds of ns. The paper's 60 pW / 93 fJ / 32 ns (180 nm) are not reached.
