* Buffer, drive 4: an input inverter into an output inverter. LVS reference written apart from the layout.
.subckt udvolt_buf_4 A X VDDH VSS
XMN1 mid A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMP1 mid A VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMN2 X mid VSS VSS sky130_fd_pr__nfet_01v8 W=2.6 L=0.15 $domain=VDDH
XMP2 X mid VDDH VDDH sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 $domain=VDDH
.ends
