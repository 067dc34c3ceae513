* three-input NAND, drive 1. Series n pull-down (A at the output),
* parallel p pull-up; n 0.65 / p 1.0 um per input. LVS reference written apart from the layout.
.subckt udvolt_nand3_1 A B C Y VDDH VSS
XMNA Y A n1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMNC n2 C VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPA Y A VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMPB Y B VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMPC Y C VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
