* udvolt_isolo_2: isolation clamp-low, drive 2. X = A & !SLEEP: while SLEEP is high X is held low
* whatever A does (A may float when its domain is off). AN = !A, then X = NOR(AN, SLEEP): SLEEP's
* nfet pulls X low and its series pfet cuts the pull-up. LVS reference written apart from the layout.
.subckt udvolt_isolo_2 A SLEEP X VDDH VSS
XMNI AN A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMPI AN A VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 $domain=VDDH
XMNA X AN VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 $domain=VDDH
XMNS X SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 $domain=VDDH
XMPA X AN pmid VDDH sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 $domain=VDDH
XMPS pmid SLEEP VDDH VDDH sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 $domain=VDDH
.ends
