* Two-input XNOR, drive 1: Y = !(A ^ B) = !((A | B) & !(A & B)): a NAND2 (n 0.65 / p 1.0 um) into the side
* input of an OAI21 (n 0.65 / p 1.0 um per device), whose other inputs are A and B. LVS reference written apart from the layout.
.subckt udvolt_xnor2_1 A B Y VDDH VSS
XMNN1 nb A nn VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMNN2 nn B VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPN1 nb A VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMPN2 nb B VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMNA nm A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMNB nm B VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMNC Y nb nm VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPA Y A pa VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMPB pa B VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMPC Y nb VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
