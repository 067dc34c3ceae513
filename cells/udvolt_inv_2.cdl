* Inverter, drive 2. LVS reference written apart from the layout (not derived from the layout).
.subckt udvolt_inv_2 A Y VDDH VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 $domain=VDDH
XMP Y A VDDH VDDH sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 $domain=VDDH
.ends
