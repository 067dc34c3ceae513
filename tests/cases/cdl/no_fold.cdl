* A VDDH pfet of a cell with a VDDL island (line 9): the raised VDDH diffusions
* are at most 0.76 um tall, so W = 0.8 fits in one finger nowhere and two
* fingers would be narrower than the kit's minimum width.
.subckt bad_ls A X VDDL VDDH VSS
XMP AN A VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDL
XMN AN A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDL
XMN2 X AN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
* the 0.8 um pfet
XMP2 X AN VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.8 L=0.15 $domain=VDDH
.ends
