* Y = !((A1 & A2) | B1), drive 1; n 0.65 / p 1.0 um per device (kit function a21oi).
* n: A1-A2 series in parallel with B1; p: A1 || A2 in series with B1. LVS reference written apart from the layout.
.subckt udvolt_a21oi_1 A1 A2 B1 Y VDDH VSS
XMNA1 Y A1 na VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMNA2 na A2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMNB1 Y B1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPA1 pm A1 VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMPA2 pm A2 VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMPB1 Y B1 pm VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
