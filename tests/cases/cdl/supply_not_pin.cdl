* VDDL-domain pfets on a VDDL net that is not a pin (line 4).
.subckt bad_ls A X VDDH VSS
* two pfets, so the net is used twice and passes the used-once check
XMP AN A VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDL
XMP3 AN A VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDL
XMN AN A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDL
XMP2 X AN VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMN2 X AN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
.ends
