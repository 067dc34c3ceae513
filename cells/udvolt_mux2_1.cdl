* 2:1 multiplexer, drive 1: X = S ? A1 : A0.
* An inverter makes SB from S; two clocked inverters (A0 enabled by SB/S, A1 by S/SB)
* drive the internal node XB; an output inverter drives X. The data inputs sit at XB
* in each stack. Stacks n 0.42 / p 0.64 um, output n 0.65 / p 1.0 um as the kit's
* sky130_fd_sc_hd__mux2_1 output stage. Hand-written LVS reference.
.subckt udvolt_mux2_1 A0 A1 S X VDDH VSS
XMNS SB S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMPS SB S VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 $domain=VDDH
XMN0 XB A0 n0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMN0E n0 SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMP0 XB A0 p0 VDDH sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 $domain=VDDH
XMP0E p0 S VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 $domain=VDDH
XMN1 XB A1 n1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMN1E n1 S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMP1 XB A1 p1 VDDH sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 $domain=VDDH
XMP1E p1 SB VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 $domain=VDDH
XMNO X XB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
XMPO X XB VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 $domain=VDDH
.ends
