* Buffer, drive 1: an input inverter into an output inverter; the input stage has the
* output stage's finger width (as the kit's buf cells), so both share one diffusion. LVS reference written apart from the layout.
.subckt udvolt_buf_1 A X VDDH VSS
XMN1 mid A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMP1 mid A VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMN2 X mid VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMP2 X mid VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
