* udvolt_isohi_2: isolation clamp-high, drive 2. X = A | SLEEP: while SLEEP is high X is held high
* whatever A does. XN = NOR(A, SLEEP) (SLEEP's nfet pulls XN low, its series pfet cuts the pull-up),
* then X = !XN. LVS reference written apart from the layout.
.subckt udvolt_isohi_2 A SLEEP X VDDH VSS
XMNA XN A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMNS XN SLEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMPA XN A pmid VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMPS pmid SLEEP VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMNO X XN VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 $domain=VDDH
XMPO X XN VDDH VDDH sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 $domain=VDDH
.ends
