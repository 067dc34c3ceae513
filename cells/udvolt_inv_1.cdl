* Inverter, drive 1. LVS reference written apart from the layout (not derived from the layout).
.subckt udvolt_inv_1 A Y VDDH VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMP Y A VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
