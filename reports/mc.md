# Mismatch Monte Carlo of the shifter topologies (issue 9)

Written by `make mc` from commit ee18e45, command `make mc`: 1000 samples per topology, seed 20260916 (sample i: ngspice `setseed 20260916 + i`, then `mc_source`), 4 s on 3 jobs.

VDDL 0.4 V, tt/27C, the kit's mismatch models (section `tt_mm` of sky130.lib.spice: MC_MM_SWITCH=1, every device instance of the extracted netlist draws its own threshold offset). Bench: shifter.py `shifter_bench_mc`, the acceptance's deck builder and stimulus (100 kHz, load 51.84 fF) without the held step, step 100 ps at the edges. Delay: mean of rise and fall (50 % VDDL to 50 % VDDH), over the samples that convert; energy per transition over every sample; fails: X not within 5 % of its rail at the end of every 5 us half period.

| topology | samples | fail to convert | delay mean ns | sigma ns | sigma/mu | energy mean fJ | sigma fJ | sigma/mu |
|---|---|---|---|---|---|---|---|---|
| udvolt_lsdcvs_1 | 1000 | 0.0 % | 329.1 | 200.6 | 0.610 | 732 | 174 | 0.237 |
| udvolt_lscc_1 | 1000 | 100.0 % | - | - | - | 1533 | 213 | 0.139 |
| udvolt_lsdiode_1 | 1000 | 100.0 % | - | - | - | 1628 | 1774 | 1.090 |
| paper | | | | | 0.21 | | | 0.26 |

Rise and fall apart (converting samples), sigma/mu: udvolt_lsdcvs_1 rise 1.133, fall 0.133; udvolt_lscc_1 rise -, fall -; udvolt_lsdiode_1 rise -, fall -.

![histograms](mc_hist.png)
