# Synthesis scaling: inverter chains and the library cells (issue 18)

Made by `UDVOLT_JOBS=1 .venv/bin/python -m udvolt bench scaling` (`make bench`) at fad6cf3 (with uncommitted changes in the tree): 8 cores allowed, load average 7.4 when it ended (other jobs share the machine: the seconds move with them).

Each cell synthesised once (place, route, draw on laygo2; imports and rule tables warm): its devices (CDL devices, before folding), sites, wall and CPU seconds, and the work counted against the limits of udvolt.limits (placements tried at most 64, routing attempts at most 640, maze nodes expanded at most 1300000). A cell that fails (a limit reached, a net unrouted) is a row with its one line. The counts bound synthesis and are what tests/test_synth_scaling.py asserts; the seconds are what it took here.

## Inverter chains

`udvolt.bench.chain_cdl(devices)`: devices / 2 inverter stages (nfet W=0.65, pfet W=1.0, L=0.15, VDDH domain; pins A Y VDDH VSS, internal nets n1..nk), generated into build/bench/chains.

| cell | devices | sites | wall s | CPU s | placements tried | routing attempts | maze nodes expanded | result |
|---|---|---|---|---|---|---|---|---|
| udvolt_chain_10 | 10 | 9 | 0.369 | 0.369 | 1 | 1 | 680 | ok |
| udvolt_chain_20 | 20 | 15 | 0.556 | 0.554 | 1 | 3 | 5000 | ok |
| udvolt_chain_30 | 30 | 24 | 0.912 | 0.91 | 1 | 3 | 7389 | ok |
| udvolt_chain_40 | 40 | 30 | 1.44 | 1.428 | 1 | 3 | 10655 | ok |
| udvolt_chain_50 | 50 | 39 | 1.993 | 1.974 | 1 | 3 | 13051 | ok |
| udvolt_chain_60 | 60 | 45 | 2.69 | 2.683 | 1 | 3 | 16292 | ok |
| udvolt_chain_70 | 70 | 54 | 3.476 | 3.473 | 1 | 3 | 17978 | ok |
| udvolt_chain_80 | 80 | 60 | 5.58 | 5.547 | 1 | 3 | 21961 | ok |

Growth exponent against devices (least squares of log count against log devices over the chains that synthesised: 10, 20, 30, 40, 50, 60, 70, 80 devices):

- placements tried: 0.00
- routing attempts: 0.42
- maze nodes expanded: 1.54
- wall seconds (what it took here, not a limit): 1.29
- CPU seconds: 1.29

The router's work against the gate `synthesis-growth` (udvolt.bench.grows_at_most_quadratically, asserted by tests/test_synth_scaling.py) at 10, 20, 40, 80 devices: work(max) * min^2 <= work(min) * max^2 and the least-squares exponent at most 2.

- routing attempts: 1 -> 3 -> 3 -> 3; 10 -> 80: x3.00 (at most x64), exponent 0.48 (at most 2): holds.
- maze nodes expanded: 680 -> 5000 -> 10655 -> 21961; 10 -> 80: x32.30 (at most x64), exponent 1.61 (at most 2): holds.

## Plot

![devices against maze nodes and seconds](synth_scaling.png) (40 KiB)

## Library cells

Every logic cell of udvolt.library.CELLS.

| cell | devices | sites | wall s | CPU s | placements tried | routing attempts | maze nodes expanded | result |
|---|---|---|---|---|---|---|---|---|
| udvolt_inv_1 | 2 | 3 | 0.018 | 0.018 | 1 | 1 | 72 | ok |
| udvolt_inv_2 | 2 | 3 | 0.02 | 0.02 | 1 | 1 | 68 | ok |
| udvolt_inv_4 | 2 | 5 | 0.047 | 0.047 | 1 | 1 | 217 | ok |
| udvolt_buf_1 | 4 | 3 | 0.058 | 0.058 | 1 | 3 | 710 | ok |
| udvolt_buf_2 | 4 | 4 | 0.047 | 0.047 | 1 | 1 | 272 | ok |
| udvolt_buf_4 | 4 | 6 | 0.078 | 0.077 | 1 | 1 | 449 | ok |
| udvolt_nand2_1 | 4 | 3 | 0.026 | 0.026 | 1 | 1 | 108 | ok |
| udvolt_nand2_2 | 4 | 5 | 0.058 | 0.058 | 1 | 1 | 200 | ok |
| udvolt_nor2_1 | 4 | 3 | 0.027 | 0.027 | 1 | 1 | 111 | ok |
| udvolt_nor2_2 | 4 | 5 | 0.057 | 0.057 | 1 | 1 | 199 | ok |
| udvolt_mux2_1 | 10 | 9 | 0.512 | 0.511 | 1 | 1 | 1005 | ok |
| udvolt_mux2_2 | 10 | 9 | 0.715 | 0.715 | 1 | 8 | 4161 | ok |
| udvolt_nand3_1 | 6 | 4 | 0.044 | 0.044 | 1 | 1 | 175 | ok |
| udvolt_nand3_2 | 6 | 7 | 0.178 | 0.178 | 1 | 1 | 453 | ok |
| udvolt_nor3_1 | 6 | 4 | 0.043 | 0.043 | 1 | 1 | 168 | ok |
| udvolt_nor3_2 | 6 | 7 | 0.144 | 0.144 | 1 | 1 | 458 | ok |
| udvolt_a21oi_1 | 6 | 4 | 0.06 | 0.06 | 1 | 3 | 345 | ok |
| udvolt_a21oi_2 | 6 | 7 | 0.148 | 0.148 | 1 | 1 | 528 | ok |
| udvolt_o21ai_1 | 6 | 4 | 0.061 | 0.061 | 1 | 3 | 375 | ok |
| udvolt_o21ai_2 | 6 | 7 | 0.148 | 0.148 | 1 | 1 | 525 | ok |
| udvolt_and2_1 | 6 | 4 | 0.285 | 0.284 | 1 | 18 | 5637 | ok |
| udvolt_and2_2 | 6 | 5 | 0.063 | 0.063 | 1 | 1 | 351 | ok |
| udvolt_or2_1 | 6 | 4 | 0.312 | 0.31 | 1 | 19 | 6250 | ok |
| udvolt_or2_2 | 6 | 5 | 0.063 | 0.063 | 1 | 1 | 346 | ok |
| udvolt_xor2_1 | 10 | 7 | 0.375 | 0.374 | 1 | 4 | 2508 | ok |
| udvolt_xnor2_1 | 10 | 7 | 0.379 | 0.378 | 1 | 4 | 2552 | ok |
| udvolt_isolo_1 | 6 | 5 | 0.068 | 0.068 | 1 | 1 | 439 | ok |
| udvolt_isolo_2 | 6 | 6 | 0.12 | 0.119 | 1 | 3 | 1034 | ok |
| udvolt_isohi_1 | 6 | 5 | 0.05 | 0.05 | 1 | 1 | 278 | ok |
| udvolt_isohi_2 | 6 | 5 | 0.059 | 0.059 | 1 | 1 | 331 | ok |
| udvolt_lsdcvs_en_1 | 25 | 41 | 20.713 | 20.699 | 2 | 80 | 357430 | ok |
| udvolt_lsdcvs_en_2 | 23 | 43 | 2.347 | 2.345 | 1 | 9 | 30623 | ok |
| udvolt_tiehi | 2 | 3 | 0.007 | 0.007 | 1 | 1 | 0 | ok |
| udvolt_tielo | 2 | 3 | 0.007 | 0.007 | 1 | 1 | 0 | ok |
| udvolt_lsdcvs_1 | 22 | 38 | 2.445 | 2.444 | 1 | 10 | 36418 | ok |
| udvolt_lsdcvs_2 | 22 | 40 | 2.043 | 2.043 | 1 | 11 | 27227 | ok |
| udvolt_lsdcvs_4 | 22 | 42 | 1.699 | 1.698 | 1 | 6 | 19387 | ok |
| udvolt_lscc_1 | 8 | 29 | 0.315 | 0.314 | 1 | 1 | 1895 | ok |
| udvolt_lsdiode_1 | 10 | 29 | 0.915 | 0.915 | 1 | 7 | 13142 | ok |
| udvolt_lscc_2 | 8 | 29 | 0.316 | 0.316 | 1 | 1 | 1881 | ok |
| udvolt_lsdiode_2 | 10 | 29 | 0.906 | 0.905 | 1 | 6 | 11723 | ok |
| udvolt_dlxtp_1 | 12 | 9 | 6.557 | 6.545 | 2 | 78 | 114008 | ok |
| udvolt_dfxtp_1 | 22 | 18 | 23.996 | 23.811 | 3 | 121 | 417776 | ok |
