# Synthesis scaling: inverter chains and the library cells (issue 18)

Made by `UDVOLT_JOBS=2 .venv/bin/python -m udvolt bench` (`make bench`) at 39b8ff9 (with uncommitted changes in the tree): 8 cores allowed, load average 9.1 when it ended (other jobs share the machine: the seconds move with them).

Each cell synthesised once (place, route, draw on laygo2; imports and rule tables warm): its devices (CDL devices, before folding), sites, wall and CPU seconds, and the work counted against the limits of udvolt.limits (placements tried at most 64, routing attempts at most 640, maze nodes expanded at most 1300000). A cell that fails (a limit reached, a net unrouted) is a row with its one line. The counts bound synthesis and are what tests/test_synth_scaling.py asserts; the seconds are what it took here.

## Inverter chains

`udvolt.bench.chain_cdl(devices)`: devices / 2 inverter stages (nfet W=0.65, pfet W=1.0, L=0.15, VDDH domain; pins A Y VDDH VSS, internal nets n1..nk), generated into build/bench/chains.

| cell | devices | sites | wall s | CPU s | placements tried | routing attempts | maze nodes expanded | result |
|---|---|---|---|---|---|---|---|---|
| udvolt_chain_10 | 10 | 9 | 0.525 | 0.433 | 1 | 1 | 680 | ok |
| udvolt_chain_20 | 20 | 15 | 0.577 | 0.577 | 1 | 3 | 5000 | ok |
| udvolt_chain_30 | 30 | 24 | 1.095 | 0.968 | 1 | 3 | 7389 | ok |
| udvolt_chain_40 | 40 | 30 | 1.535 | 1.51 | 1 | 3 | 10655 | ok |
| udvolt_chain_50 | 50 | 39 | 2.323 | 2.062 | 1 | 3 | 13051 | ok |
| udvolt_chain_60 | 60 | 45 | 3.167 | 2.778 | 1 | 3 | 16292 | ok |
| udvolt_chain_70 | 70 | 54 | 4.292 | 3.571 | 1 | 3 | 17978 | ok |
| udvolt_chain_80 | 80 | 60 | 5.075 | 4.531 | 1 | 3 | 21961 | ok |

Growth exponent against devices (least squares of log count against log devices over the chains that synthesised: 10, 20, 30, 40, 50, 60, 70, 80 devices):

- placements tried: 0.00
- routing attempts: 0.42
- maze nodes expanded: 1.54
- wall seconds (what it took here, not a limit): 1.19
- CPU seconds: 1.18

The router's work against the gate `synthesis-growth` (udvolt.bench.grows_at_most_quadratically, asserted by tests/test_synth_scaling.py) at 10, 20, 40, 80 devices: work(max) * min^2 <= work(min) * max^2 and the least-squares exponent at most 2.

- routing attempts: 1 -> 3 -> 3 -> 3; 10 -> 80: x3.00 (at most x64), exponent 0.48 (at most 2): holds.
- maze nodes expanded: 680 -> 5000 -> 10655 -> 21961; 10 -> 80: x32.30 (at most x64), exponent 1.61 (at most 2): holds.

## Plot

![devices against maze nodes and seconds](synth_scaling.png) (41 KiB)

## Library cells

Every logic cell of udvolt.library.CELLS.

| cell | devices | sites | wall s | CPU s | placements tried | routing attempts | maze nodes expanded | result |
|---|---|---|---|---|---|---|---|---|
| udvolt_inv_1 | 2 | 3 | 0.019 | 0.019 | 1 | 1 | 72 | ok |
| udvolt_inv_2 | 2 | 3 | 0.038 | 0.022 | 1 | 1 | 68 | ok |
| udvolt_inv_4 | 2 | 5 | 0.104 | 0.052 | 1 | 1 | 217 | ok |
| udvolt_buf_1 | 4 | 3 | 0.128 | 0.064 | 1 | 3 | 710 | ok |
| udvolt_buf_2 | 4 | 4 | 0.103 | 0.05 | 1 | 1 | 272 | ok |
| udvolt_buf_4 | 4 | 6 | 0.084 | 0.08 | 1 | 1 | 449 | ok |
| udvolt_nand2_1 | 4 | 3 | 0.027 | 0.027 | 1 | 1 | 108 | ok |
| udvolt_nand2_2 | 4 | 5 | 0.059 | 0.059 | 1 | 1 | 200 | ok |
| udvolt_nor2_1 | 4 | 3 | 0.027 | 0.027 | 1 | 1 | 111 | ok |
| udvolt_nor2_2 | 4 | 5 | 0.058 | 0.058 | 1 | 1 | 199 | ok |
| udvolt_mux2_1 | 10 | 9 | 0.573 | 0.523 | 1 | 1 | 1005 | ok |
| udvolt_mux2_2 | 10 | 9 | 0.978 | 0.794 | 1 | 8 | 4161 | ok |
| udvolt_nand3_1 | 6 | 4 | 0.047 | 0.045 | 1 | 1 | 175 | ok |
| udvolt_nand3_2 | 6 | 7 | 0.151 | 0.151 | 1 | 1 | 453 | ok |
| udvolt_nor3_1 | 6 | 4 | 0.045 | 0.045 | 1 | 1 | 168 | ok |
| udvolt_nor3_2 | 6 | 7 | 0.146 | 0.146 | 1 | 1 | 458 | ok |
| udvolt_a21oi_1 | 6 | 4 | 0.062 | 0.062 | 1 | 3 | 345 | ok |
| udvolt_a21oi_2 | 6 | 7 | 0.288 | 0.156 | 1 | 1 | 528 | ok |
| udvolt_o21ai_1 | 6 | 4 | 0.082 | 0.065 | 1 | 3 | 375 | ok |
| udvolt_o21ai_2 | 6 | 7 | 0.151 | 0.151 | 1 | 1 | 525 | ok |
| udvolt_and2_1 | 6 | 4 | 0.313 | 0.301 | 1 | 18 | 5637 | ok |
| udvolt_and2_2 | 6 | 5 | 0.125 | 0.068 | 1 | 1 | 351 | ok |
| udvolt_or2_1 | 6 | 4 | 0.33 | 0.33 | 1 | 19 | 6250 | ok |
| udvolt_or2_2 | 6 | 5 | 0.065 | 0.065 | 1 | 1 | 346 | ok |
| udvolt_xor2_1 | 10 | 7 | 0.586 | 0.394 | 1 | 4 | 2508 | ok |
| udvolt_xnor2_1 | 10 | 7 | 0.399 | 0.39 | 1 | 4 | 2552 | ok |
| udvolt_isolo_1 | 6 | 5 | 0.071 | 0.071 | 1 | 1 | 439 | ok |
| udvolt_isolo_2 | 6 | 6 | 0.132 | 0.123 | 1 | 3 | 1034 | ok |
| udvolt_isohi_1 | 6 | 5 | 0.052 | 0.051 | 1 | 1 | 278 | ok |
| udvolt_isohi_2 | 6 | 5 | 0.062 | 0.062 | 1 | 1 | 331 | ok |
| udvolt_lsdcvs_en_1 | 25 | 41 | 28.307 | 24.522 | 2 | 80 | 357430 | ok |
| udvolt_lsdcvs_en_2 | 23 | 43 | 3.175 | 2.695 | 1 | 9 | 30623 | ok |
| udvolt_tiehi | 2 | 3 | 0.007 | 0.007 | 1 | 1 | 0 | ok |
| udvolt_tielo | 2 | 3 | 0.007 | 0.007 | 1 | 1 | 0 | ok |
| udvolt_lsdcvs_1 | 22 | 38 | 3.202 | 2.886 | 1 | 10 | 36418 | ok |
| udvolt_lsdcvs_2 | 22 | 40 | 2.879 | 2.419 | 1 | 11 | 27227 | ok |
| udvolt_lsdcvs_4 | 22 | 42 | 2.307 | 1.938 | 1 | 6 | 19387 | ok |
| udvolt_lscc_1 | 8 | 29 | 0.49 | 0.393 | 1 | 1 | 1895 | ok |
| udvolt_lsdiode_1 | 10 | 29 | 1.105 | 1.056 | 1 | 7 | 13142 | ok |
| udvolt_lscc_2 | 8 | 29 | 0.44 | 0.347 | 1 | 1 | 1881 | ok |
| udvolt_lsdiode_2 | 10 | 29 | 1.282 | 1.06 | 1 | 6 | 11723 | ok |
| udvolt_dlxtp_1 | 12 | 9 | 8.697 | 7.625 | 2 | 78 | 114008 | ok |
| udvolt_dfxtp_1 | 22 | 18 | 32.697 | 28.824 | 3 | 121 | 417776 | ok |
