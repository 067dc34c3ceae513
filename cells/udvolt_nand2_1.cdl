* Two-input NAND, drive 1: series n pull-down (A at the output), parallel p pull-up.
* Sized as the kit's sky130_fd_sc_hd__nand2_1 (n 0.65 um per input, p 1.0 um per input). LVS reference written apart from the layout.
.subckt udvolt_nand2_1 A B Y VDDH VSS
XMNA Y A nmid VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMNB nmid B VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPA Y A VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMPB Y B VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
