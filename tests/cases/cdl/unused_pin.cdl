* A NAND2 whose pin list names C, which no device uses: refused at the .subckt line (2).
.subckt bad_nand A B C Y VDDH VSS
XMNA Y A n1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPA Y A VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMPB Y B VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
