* Trial (new-user) cell: Y = !((A1 | A2) & B1), drive 1 (kit peer o21ai_1).
* n: A1 || A2 in series with B1; p: A1-A2 series in parallel with B1. LVS reference written apart from the layout.
.subckt udvolt_trial_oai21_1 A1 A2 B1 Y VDDH VSS
XMNA1 nm A1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMNA2 nm A2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMNB1 Y B1 nm VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPA1 Y A1 pa VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMPA2 pa A2 VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMPB1 Y B1 VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
