* Tie-high: a diode-connected nfet holds the pfet gate low, the pfet drives HI
* to VDDH; no gate connects to an output.
.subckt udvolt_tiehi HI VDDH VSS
XMN lo lo VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMP HI lo VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
.ends
