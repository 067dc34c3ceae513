* udvolt_lsdcvs_en_1 as extracted (Magic, parasitic C; canonical element order) at bfb200c, before
* MPE3-MPE5: while EN is low no device drives NL (a_895_625#), NLL (a_67_625#), NS (a_2269_65#),
* BR (a_1165_625#) or PK (a_1809_625#). Written by this project's flow (python -m udvolt cells, then
* udvolt.flow.shifter_netlist), the subckt renamed; the failing case of tests/test_enable_driven.py.
.subckt udvolt_lsdcvs_en_1_floating A EN X VDDL VDDH VSS
C0 A EN 0.26953f
C1 A VDDH 0.04611f
C2 A VDDL 0.43835f
C3 A VSS 1.09285f
C4 A X 0
C5 A a_130_477# 0.25461f
C6 A a_1441_163# 0.41166f
C7 A a_1809_625# 0.0047f
C8 A a_203_273# 0.13979f
C9 A a_2269_65# 0.07678f
C10 A a_2729_625# 0
C11 A a_387_273# 0.17296f
C12 A a_429_151# 0.17471f
C13 A a_613_151# 0
C14 A a_895_625# 0.09299f
C15 EN VDDH 0.14739f
C16 EN VDDL 0.17672f
C17 EN VSS 0.6703f
C18 EN a_130_477# 0.10572f
C19 EN a_1441_163# 0.21888f
C20 EN a_2269_65# 0.06252f
C21 EN a_2729_625# 0
C22 EN a_387_273# 0.133f
C23 EN a_429_151# 0.05005f
C24 EN a_895_625# 0.58909f
C25 VDDH VDDL 0.10794f
C26 VDDH VSS 4.7912f
C27 VDDH X 0.09956f
C28 VDDH a_1165_625# 0.06536f
C29 VDDH a_130_477# 0.99957f
C30 VDDH a_1441_163# 0.00983f
C31 VDDH a_1809_625# 0.06034f
C32 VDDH a_203_273# 0.25192f
C33 VDDH a_2269_65# 0.02269f
C34 VDDH a_2729_625# 0.05999f
C35 VDDH a_387_273# 0.18879f
C36 VDDH a_429_151# 0.42343f
C37 VDDH a_613_151# 0.00243f
C38 VDDH a_67_625# 0.6561f
C39 VDDH a_895_625# 0.83138f
C40 VDDL VSS 1.68196f
C41 VDDL X 0.1421f
C42 VDDL a_1165_625# 0.00256f
C43 VDDL a_130_477# 0.35425f
C44 VDDL a_1441_163# 0.46725f
C45 VDDL a_1809_625# 0.00262f
C46 VDDL a_203_273# 0.27958f
C47 VDDL a_2269_65# 0.03777f
C48 VDDL a_2729_625# 0.00338f
C49 VDDL a_387_273# 0.33859f
C50 VDDL a_429_151# 0.25084f
C51 VDDL a_613_151# 0.00344f
C52 VDDL a_67_625# 0.0288f
C53 VDDL a_895_625# 0.19639f
C54 VSS X 0.30125f
C55 VSS a_1165_625# 0.01069f
C56 VSS a_130_477# 0.75664f
C57 VSS a_1441_163# 0.67959f
C58 VSS a_1809_625# 0.00564f
C59 VSS a_203_273# 1.17393f
C60 VSS a_2269_65# 0.80511f
C61 VSS a_2729_625# 0.01067f
C62 VSS a_387_273# 0.83172f
C63 VSS a_429_151# 1.04855f
C64 VSS a_613_151# 0.06359f
C65 VSS a_67_625# 0.34948f
C66 VSS a_895_625# 0.52555f
C67 X a_1165_625# 0.00617f
C68 X a_130_477# 0.76238f
C69 X a_1809_625# 0.00164f
C70 X a_203_273# 0.33565f
C71 X a_387_273# 0.02319f
C72 X a_429_151# 0.00259f
C73 X a_613_151# 0
C74 X a_67_625# 0.07297f
C75 X a_895_625# 0.36644f
C76 a_1165_625# a_130_477# 0.00152f
C77 a_1165_625# a_203_273# 0.01085f
C78 a_1165_625# a_387_273# 0.0036f
C79 a_1165_625# a_429_151# 0
C80 a_1165_625# a_67_625# 0.02722f
C81 a_1165_625# a_895_625# 0.02726f
C82 a_130_477# a_1441_163# 0.08255f
C83 a_130_477# a_1809_625# 0.00349f
C84 a_130_477# a_203_273# 0.53338f
C85 a_130_477# a_2269_65# 0.00839f
C86 a_130_477# a_2729_625# 0.06047f
C87 a_130_477# a_387_273# 0.55161f
C88 a_130_477# a_429_151# 0.36913f
C89 a_130_477# a_613_151# 0.00997f
C90 a_130_477# a_67_625# 0.44336f
C91 a_130_477# a_895_625# 0.54846f
C92 a_1441_163# a_203_273# 0.01569f
C93 a_1441_163# a_2269_65# 0.27447f
C94 a_1441_163# a_387_273# 0.841f
C95 a_1441_163# a_429_151# 0.12473f
C96 a_1441_163# a_895_625# 0.31791f
C97 a_1809_625# a_203_273# 0.04361f
C98 a_1809_625# a_429_151# 0.02275f
C99 a_1809_625# a_67_625# 0
C100 a_1809_625# a_895_625# 0.0185f
C101 a_203_273# a_387_273# 0.46434f
C102 a_203_273# a_429_151# 0.49796f
C103 a_203_273# a_613_151# 0.00949f
C104 a_203_273# a_67_625# 0.02948f
C105 a_203_273# a_895_625# 0.23496f
C106 a_2269_65# a_387_273# 0.67192f
C107 a_2269_65# a_429_151# 0.00171f
C108 a_2269_65# a_895_625# 0.52723f
C109 a_2729_625# a_387_273# 0.01064f
C110 a_2729_625# a_429_151# 0
C111 a_2729_625# a_895_625# 0.01097f
C112 a_387_273# a_429_151# 0.67823f
C113 a_387_273# a_613_151# 0.01067f
C114 a_387_273# a_67_625# 0.03279f
C115 a_387_273# a_895_625# 0.13659f
C116 a_429_151# a_613_151# 0.05576f
C117 a_429_151# a_67_625# 0.0089f
C118 a_429_151# a_895_625# 0.17993f
C119 a_613_151# a_67_625# 0.00201f
C120 a_67_625# a_895_625# 0.25129f
X0 VDDH EN a_387_273# VDDH sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.1617 ps=1.19 w=0.42 l=0.15
X1 VDDH a_130_477# a_429_151# VDDH sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X2 VDDH a_130_477# a_67_625# VDDH sky130_fd_pr__pfet_01v8_hvt ad=0.1764 pd=1.26 as=0.1323 ps=1.47 w=0.42 l=1
X3 VDDH a_203_273# X VDDH sky130_fd_pr__pfet_01v8 ad=0.1729 pd=1.27 as=0.0775 ps=0.81 w=0.5 l=0.15
X4 VDDH a_387_273# a_1165_625# VDDH sky130_fd_pr__pfet_01v8 ad=0.1729 pd=1.27 as=0.1617 ps=1.19 w=0.42 l=0.15
X5 VDDH a_429_151# a_203_273# VDDH sky130_fd_pr__pfet_01v8 ad=0.17325 pd=1.245 as=0.1407 ps=1.51 w=0.42 l=0.5
X6 VDDL A a_1441_163# VDDL sky130_fd_pr__pfet_01v8 ad=0.1054 pd=0.99 as=0.1054 ps=0.99 w=0.68 l=0.15
X7 VDDL A a_1441_163# VDDL sky130_fd_pr__pfet_01v8 ad=0.1054 pd=0.99 as=0.1054 ps=0.99 w=0.68 l=0.15
X8 VSS A a_1441_163# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X9 VSS EN a_2269_65# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X10 VSS a_203_273# X VSS sky130_fd_pr__nfet_01v8 ad=0.1939 pd=1.42 as=0.182 ps=1.86 w=0.65 l=0.15
X11 VSS a_387_273# a_613_151# VSS sky130_fd_pr__nfet_01v8 ad=0.17325 pd=1.245 as=0.1617 ps=1.19 w=0.42 l=0.15
X12 X a_203_273# VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.0775 pd=0.81 as=0.1729 ps=1.27 w=0.5 l=0.15
X13 a_1165_625# a_67_625# a_67_625# VDDH sky130_fd_pr__pfet_01v8 ad=0.1617 pd=1.19 as=0.1617 ps=1.19 w=0.42 l=0.15
X14 a_130_477# EN VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.0651 ps=0.73 w=0.42 l=0.15
X15 a_130_477# a_130_477# a_2729_625# VDDH sky130_fd_pr__pfet_01v8 ad=0.1617 pd=1.19 as=0.1617 ps=1.19 w=0.42 l=0.15
X16 a_130_477# a_67_625# VDDH VDDH sky130_fd_pr__pfet_01v8_hvt ad=0.1323 pd=1.47 as=0.1764 ps=1.26 w=0.42 l=1
X17 a_1441_163# A VDDL VDDL sky130_fd_pr__pfet_01v8 ad=0.1054 pd=0.99 as=0.1054 ps=0.99 w=0.68 l=0.15
X18 a_1441_163# A VDDL VDDL sky130_fd_pr__pfet_01v8 ad=0.1054 pd=0.99 as=0.1904 ps=1.92 w=0.68 l=0.15
X19 a_1441_163# A VDDL VDDL sky130_fd_pr__pfet_01v8 ad=0.1904 pd=1.92 as=0.1054 ps=0.99 w=0.68 l=0.15
X20 a_1441_163# A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.238 ps=2.26 w=0.85 l=0.15
X21 a_1809_625# a_130_477# VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.1617 pd=1.19 as=0.1729 ps=1.27 w=0.42 l=0.15
X22 a_203_273# a_429_151# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1407 pd=1.51 as=0.17325 ps=1.245 w=0.42 l=0.5
X23 a_2269_65# A a_387_273# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X24 a_2269_65# A a_387_273# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X25 a_2269_65# A a_387_273# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X26 a_2269_65# EN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X27 a_2269_65# EN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.238 pd=2.26 as=0.13175 ps=1.16 w=0.85 l=0.15
X28 a_2269_65# a_1441_163# a_895_625# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X29 a_2269_65# a_1441_163# a_895_625# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X30 a_2269_65# a_1441_163# a_895_625# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X31 a_2729_625# a_895_625# VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.1617 pd=1.19 as=0.0651 ps=0.73 w=0.42 l=0.15
X32 a_387_273# A a_2269_65# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X33 a_387_273# A a_2269_65# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X34 a_387_273# A a_2269_65# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X35 a_387_273# a_387_273# a_130_477# VDDH sky130_fd_pr__pfet_01v8 ad=0.1617 pd=1.19 as=0.1617 ps=1.19 w=0.42 l=0.15
X36 a_429_151# a_130_477# VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.17325 ps=1.245 w=0.42 l=0.15
X37 a_429_151# a_203_273# a_1809_625# VDDH sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.1617 ps=1.19 w=0.42 l=0.15
X38 a_429_151# a_387_273# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1617 pd=1.19 as=0.1939 ps=1.42 w=0.42 l=0.15
X39 a_613_151# a_203_273# a_429_151# VSS sky130_fd_pr__nfet_01v8 ad=0.1617 pd=1.19 as=0.1617 ps=1.19 w=0.42 l=0.15
X40 a_67_625# a_895_625# a_895_625# VDDH sky130_fd_pr__pfet_01v8 ad=0.1617 pd=1.19 as=0.1176 ps=1.4 w=0.42 l=0.15
X41 a_895_625# a_1441_163# a_2269_65# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X42 a_895_625# a_1441_163# a_2269_65# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X43 a_895_625# a_1441_163# a_2269_65# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
.ends
