* A two-domain pair whose pfets are swapped between wells: XMP1 is tagged VDDL
* but sits in the VDDH well (body VDDH), XMP2 the other way round (line 5).
.subckt bad_pair A Y Z VDDH VDDL VSS
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDL
XMP1 Y A VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDL
XMN2 Z Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMP2 Z Y VDDL VDDL sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
