* three-input NOR, drive 1. Parallel n pull-down, series p pull-up
* (A at the output); n 0.65 / p 1.0 um per input. LVS reference written apart from the layout.
.subckt udvolt_nor3_1 A B C Y VDDH VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMNC Y C VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPA Y A p1 VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMPB p1 B p2 VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMPC p2 C VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
