* W = 50 um: no finger count near the row height keeps 50/n on the grid (58 fingers
* of 0.862); the synthesiser folds it into more fingers (80 x 0.625), it does not stop.
.subckt big_inv A Y VDDH VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.15 $domain=VDDH
XMP Y A VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
