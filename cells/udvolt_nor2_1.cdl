* Two-input NOR, drive 1: parallel n pull-down, series p pull-up (A at the output).
* Sized as the kit's sky130_fd_sc_hd__nor2_1 (n 0.65 um per input, p 1.0 um per input). LVS reference written apart from the layout.
.subckt udvolt_nor2_1 A B Y VDDH VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPA Y A pmid VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMPB pmid B VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
