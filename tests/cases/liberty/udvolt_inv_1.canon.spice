.subckt udvolt_inv_1 A Y VSS VDDH
C0 A VDDH 0.10985f
C1 A VSS 0.25258f
C2 A Y 0.04248f
C3 VDDH VSS 0.6362f
C4 VDDH Y 0.13288f
C5 VSS Y 0.30922f
X0 Y A VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.15
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 as=0.17225 ps=1.83 w=0.65 l=0.15
.ends
