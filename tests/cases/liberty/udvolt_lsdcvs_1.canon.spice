.subckt udvolt_lsdcvs_1 A X VDDL VSS VDDH
C0 A VDDH 0.07916f
C1 A VDDL 0.68977f
C2 A VSS 1.30743f
C3 A X 0.07932f
C4 A a_1441_625# 0
C5 A a_1767_477# 0.05605f
C6 A a_2085_625# 0
C7 A a_2269_625# 0
C8 A a_245_65# 0.62069f
C9 A a_2821_151# 0
C10 A a_343_625# 0.04517f
C11 A a_406_477# 0.3136f
C12 A a_429_65# 0.74701f
C13 A a_981_65# 0.05401f
C14 VDDH VDDL 0.10093f
C15 VDDH VSS 4.46143f
C16 VDDH X 0.07465f
C17 VDDH a_1441_625# 0.06531f
C18 VDDH a_1767_477# 0.27365f
C19 VDDH a_2085_625# 0.06358f
C20 VDDH a_2269_625# 0.22915f
C21 VDDH a_245_65# 0.03945f
C22 VDDH a_2821_151# 0.00319f
C23 VDDH a_3005_625# 0.065f
C24 VDDH a_343_625# 0.74306f
C25 VDDH a_406_477# 1.40485f
C26 VDDH a_429_65# 0.23119f
C27 VDDH a_981_65# 0.12736f
C28 VDDL VSS 1.53916f
C29 VDDL X 0.11337f
C30 VDDL a_1441_625# 0.00263f
C31 VDDL a_1767_477# 0.20802f
C32 VDDL a_2085_625# 0.00209f
C33 VDDL a_2269_625# 0.05981f
C34 VDDL a_245_65# 0.62777f
C35 VDDL a_2821_151# 0.00285f
C36 VDDL a_3005_625# 0.00235f
C37 VDDL a_343_625# 0.02886f
C38 VDDL a_406_477# 0.0802f
C39 VDDL a_429_65# 0.54887f
C40 VDDL a_981_65# 0.41862f
C41 VSS X 0.15306f
C42 VSS a_1441_625# 0.00929f
C43 VSS a_1767_477# 0.66749f
C44 VSS a_2085_625# 0.00509f
C45 VSS a_2269_625# 0.52694f
C46 VSS a_245_65# 1.15605f
C47 VSS a_2821_151# 0.06247f
C48 VSS a_3005_625# 0.01196f
C49 VSS a_343_625# 0.31245f
C50 VSS a_406_477# 0.58014f
C51 VSS a_429_65# 1.33604f
C52 VSS a_981_65# 2.09889f
C53 X a_1441_625# 0
C54 X a_1767_477# 0.29609f
C55 X a_2085_625# 0
C56 X a_2269_625# 0.01149f
C57 X a_245_65# 0.04046f
C58 X a_2821_151# 0
C59 X a_343_625# 0.0011f
C60 X a_406_477# 0.10097f
C61 X a_429_65# 0.24432f
C62 X a_981_65# 0.09786f
C63 a_1441_625# a_1767_477# 0
C64 a_1441_625# a_245_65# 0.00727f
C65 a_1441_625# a_343_625# 0.02762f
C66 a_1441_625# a_406_477# 0.02626f
C67 a_1441_625# a_429_65# 0.01246f
C68 a_1767_477# a_2085_625# 0.01239f
C69 a_1767_477# a_2269_625# 0.63044f
C70 a_1767_477# a_245_65# 0.02996f
C71 a_1767_477# a_2821_151# 0.00409f
C72 a_1767_477# a_3005_625# 0
C73 a_1767_477# a_343_625# 0.00395f
C74 a_1767_477# a_406_477# 0.44112f
C75 a_1767_477# a_429_65# 0.37801f
C76 a_1767_477# a_981_65# 0.25875f
C77 a_2085_625# a_2269_625# 0.02386f
C78 a_2085_625# a_245_65# 0
C79 a_2085_625# a_343_625# 0
C80 a_2085_625# a_406_477# 0.05102f
C81 a_2085_625# a_429_65# 0.00458f
C82 a_2269_625# a_245_65# 0
C83 a_2269_625# a_2821_151# 0.05102f
C84 a_2269_625# a_3005_625# 0
C85 a_2269_625# a_343_625# 0
C86 a_2269_625# a_406_477# 0.393f
C87 a_2269_625# a_429_65# 0.32014f
C88 a_2269_625# a_981_65# 0.271f
C89 a_245_65# a_343_625# 0.02883f
C90 a_245_65# a_406_477# 0.00495f
C91 a_245_65# a_429_65# 0.41137f
C92 a_245_65# a_981_65# 0.34498f
C93 a_2821_151# a_406_477# 0.00485f
C94 a_2821_151# a_429_65# 0.02781f
C95 a_2821_151# a_981_65# 0.00419f
C96 a_3005_625# a_406_477# 0.05623f
C97 a_3005_625# a_429_65# 0.02071f
C98 a_3005_625# a_981_65# 0.0045f
C99 a_343_625# a_406_477# 0.54166f
C100 a_343_625# a_429_65# 0.09527f
C101 a_343_625# a_981_65# 0.10577f
C102 a_406_477# a_429_65# 0.45749f
C103 a_406_477# a_981_65# 0.19808f
C104 a_429_65# a_981_65# 0.54733f
X0 VDDH a_1767_477# X VDDH sky130_fd_pr__pfet_01v8 ad=0.1729 pd=1.27 as=0.0775 ps=0.81 w=0.5 l=0.15
X1 VDDH a_2269_625# a_1767_477# VDDH sky130_fd_pr__pfet_01v8 ad=0.17325 pd=1.245 as=0.1407 ps=1.51 w=0.42 l=0.5
X2 VDDH a_406_477# a_2269_625# VDDH sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X3 VDDH a_406_477# a_343_625# VDDH sky130_fd_pr__pfet_01v8_hvt ad=0.1764 pd=1.26 as=0.1323 ps=1.47 w=0.42 l=1
X4 VDDH a_429_65# a_1441_625# VDDH sky130_fd_pr__pfet_01v8 ad=0.1729 pd=1.27 as=0.1617 ps=1.19 w=0.42 l=0.15
X5 VDDL A a_245_65# VDDL sky130_fd_pr__pfet_01v8 ad=0.1054 pd=0.99 as=0.1054 ps=0.99 w=0.68 l=0.15
X6 VDDL A a_245_65# VDDL sky130_fd_pr__pfet_01v8 ad=0.1054 pd=0.99 as=0.1054 ps=0.99 w=0.68 l=0.15
X7 VSS A a_245_65# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X8 VSS A a_429_65# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X9 VSS A a_429_65# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X10 VSS A a_429_65# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X11 VSS a_1767_477# X VSS sky130_fd_pr__nfet_01v8 ad=0.1939 pd=1.42 as=0.182 ps=1.86 w=0.65 l=0.15
X12 VSS a_245_65# a_981_65# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X13 VSS a_245_65# a_981_65# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X14 VSS a_245_65# a_981_65# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.238 pd=2.26 as=0.13175 ps=1.16 w=0.85 l=0.15
X15 VSS a_429_65# a_2821_151# VSS sky130_fd_pr__nfet_01v8 ad=0.17325 pd=1.245 as=0.1617 ps=1.19 w=0.42 l=0.15
X16 X a_1767_477# VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.0775 pd=0.81 as=0.1729 ps=1.27 w=0.5 l=0.15
X17 a_1441_625# a_343_625# a_343_625# VDDH sky130_fd_pr__pfet_01v8 ad=0.1617 pd=1.19 as=0.1617 ps=1.19 w=0.42 l=0.15
X18 a_1767_477# a_2269_625# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1407 pd=1.51 as=0.17325 ps=1.245 w=0.42 l=0.5
X19 a_2085_625# a_406_477# VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.1617 pd=1.19 as=0.1729 ps=1.27 w=0.42 l=0.15
X20 a_2269_625# a_1767_477# a_2085_625# VDDH sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.1617 ps=1.19 w=0.42 l=0.15
X21 a_2269_625# a_406_477# VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.17325 ps=1.245 w=0.42 l=0.15
X22 a_2269_625# a_429_65# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1617 pd=1.19 as=0.1939 ps=1.42 w=0.42 l=0.15
X23 a_245_65# A VDDL VDDL sky130_fd_pr__pfet_01v8 ad=0.1054 pd=0.99 as=0.1054 ps=0.99 w=0.68 l=0.15
X24 a_245_65# A VDDL VDDL sky130_fd_pr__pfet_01v8 ad=0.1054 pd=0.99 as=0.1904 ps=1.92 w=0.68 l=0.15
X25 a_245_65# A VDDL VDDL sky130_fd_pr__pfet_01v8 ad=0.1904 pd=1.92 as=0.1054 ps=0.99 w=0.68 l=0.15
X26 a_245_65# A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.238 ps=2.26 w=0.85 l=0.15
X27 a_2821_151# a_1767_477# a_2269_625# VSS sky130_fd_pr__nfet_01v8 ad=0.1617 pd=1.19 as=0.1617 ps=1.19 w=0.42 l=0.15
X28 a_3005_625# a_981_65# VDDH VDDH sky130_fd_pr__pfet_01v8 ad=0.1617 pd=1.19 as=0.0651 ps=0.73 w=0.42 l=0.15
X29 a_343_625# a_981_65# a_981_65# VDDH sky130_fd_pr__pfet_01v8 ad=0.1617 pd=1.19 as=0.1176 ps=1.4 w=0.42 l=0.15
X30 a_406_477# a_343_625# VDDH VDDH sky130_fd_pr__pfet_01v8_hvt ad=0.1323 pd=1.47 as=0.1764 ps=1.26 w=0.42 l=1
X31 a_406_477# a_406_477# a_3005_625# VDDH sky130_fd_pr__pfet_01v8 ad=0.1617 pd=1.19 as=0.1617 ps=1.19 w=0.42 l=0.15
X32 a_429_65# A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X33 a_429_65# A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X34 a_429_65# A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X35 a_429_65# a_429_65# a_406_477# VDDH sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.1617 ps=1.19 w=0.42 l=0.15
X36 a_981_65# a_245_65# VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X37 a_981_65# a_245_65# VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
X38 a_981_65# a_245_65# VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.13175 pd=1.16 as=0.13175 ps=1.16 w=0.85 l=0.15
.ends
