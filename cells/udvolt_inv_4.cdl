* Inverter, drive 4. LVS reference written apart from the layout (not derived from the layout).
.subckt udvolt_inv_4 A Y VDDH VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=2.6 L=0.15 $domain=VDDH
XMP Y A VDDH VDDH sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 $domain=VDDH
.ends
