* W = 3.335 um (667 grid steps = 23 x 29): no count of equal on-grid fingers
* between the minimum width and the row height makes it; the synthesiser folds it
* into 4 fingers one grid step apart (3 x 0.835 + 0.83, LVS adds them).
.subckt odd_inv A Y VDDH VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=3.335 L=0.15 $domain=VDDH
XMP Y A VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
