* Trial (new-user) cell: X = A & B, drive 1: NAND2 into an inverter; n 0.65 / p 1.0 um. LVS reference written apart from the layout.
.subckt udvolt_trial_and2_1 A B X VDDH VSS
XMNA nx A n1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPA nx A VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMPB nx B VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMNO X nx VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPO X nx VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
