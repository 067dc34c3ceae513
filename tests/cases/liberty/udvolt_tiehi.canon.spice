.subckt udvolt_tiehi HI VSS VDDH
C0 HI VDDH 0.05732f
C1 HI VSS 0.0787f
C2 HI a_21_273# 0.0204f
C3 VDDH VSS 0.64531f
C4 VDDH a_21_273# 0.10371f
C5 VSS a_21_273# 0.36992f
X0 HI a_21_273# VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X1 a_21_273# a_21_273# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
.ends
