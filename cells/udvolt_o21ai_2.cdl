* Y = !((A1 | A2) & B1), drive 2; n 1.3 / p 2.0 um per device (kit function o21ai).
* n: A1 || A2 in series with B1; p: A1-A2 series in parallel with B1. LVS reference written apart from the layout.
.subckt udvolt_o21ai_2 A1 A2 B1 Y VDDH VSS
XMNA1 nm A1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 $domain=VDDH
XMNA2 nm A2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 $domain=VDDH
XMNB1 Y B1 nm VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 $domain=VDDH
XMPA1 Y A1 pa VDDH sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 $domain=VDDH
XMPA2 pa A2 VDDH VDDH sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 $domain=VDDH
XMPB1 Y B1 VDDH VDDH sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 $domain=VDDH
.ends
