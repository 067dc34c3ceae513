.subckt udvolt_nand2_1 A B Y VSS VDDH
C0 A B 0.11509f
C1 A VDDH 0.08298f
C2 A VSS 0.18835f
C3 A Y 0.06298f
C4 A a_110_105# 0.00905f
C5 B VDDH 0.10096f
C6 B VSS 0.19458f
C7 B Y 0.03555f
C8 B a_110_105# 0.00719f
C9 VDDH VSS 0.6581f
C10 VDDH Y 0.20204f
C11 VDDH a_110_105# 0
C12 VSS Y 0.24905f
C13 VSS a_110_105# 0.0613f
C14 Y a_110_105# 0.06547f
X0 VDDH B Y VDDH sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X1 VSS B a_110_105# VSS sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 as=0.091 ps=0.93 w=0.65 l=0.15
X2 Y A VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
X3 a_110_105# A Y VSS sky130_fd_pr__nfet_01v8 ad=0.091 pd=0.93 as=0.17225 ps=1.83 w=0.65 l=0.15
.ends
