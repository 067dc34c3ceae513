* Tie-low: a diode-connected pfet holds the nfet gate high, the nfet drives LO to VSS.
.subckt udvolt_tielo LO VDDH VSS
XMN LO hi VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMP hi hi VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
.ends
