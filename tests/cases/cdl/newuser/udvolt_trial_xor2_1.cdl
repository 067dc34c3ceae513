* Trial (new-user) cell: X = A ^ B, static CMOS, 12 devices: inverters AN = !A, BN = !B and a
* complementary stage (pfets conduct on a low gate):
*   pull-up   X <- (AN, B) series | (A, BN) series   [X high when exactly one input is high]
*   pull-down X -> (A, B) series  | (AN, BN) series  [X low when both inputs are equal]
* n 0.65 / p 1.0 um. LVS reference written apart from the layout.
.subckt udvolt_trial_xor2_1 A B X VDDH VSS
XMNIA AN A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPIA AN A VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMNIB BN B VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPIB BN B VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMN1 X A n1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMN3 X AN n2 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMN4 n2 BN VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMP1 X AN p1 VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMP2 p1 B VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMP3 X A p2 VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
XMP4 p2 BN VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
