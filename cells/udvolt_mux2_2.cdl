* 2:1 multiplexer, drive 2: X = S ? A1 : A0.
* Transmission-gate mux: an inverter makes SB from S; two transmission gates (A0 on
* when S = 0: n gate SB, p gate S; A1 on when S = 1: n gate S, p gate SB) share the
* internal node M = S ? A1 : A0; two inverters M -> MB -> X restore the level and give
* X the polarity of M.
* Why this netlist: every gate net drives as many n as p fingers (S: the S inverter and
* one device of each pass gate), and the diffusion nets close into two Euler chains, so
* the compact placer needs a single diffusion break (the clocked-inverter netlist had
* three diffusion islands: two breaks, 11 sites):
*   SB -S- VSS -MB- X -MB- VSS -M- MB  |  A1/A0 -S- M -SB- A0/A1
* The output folds to two fingers (X between them), whose VSS/VDDH contacts join the
* S inverter's and the M inverter's.
* Pass gates n 0.5 / p 0.64 um, S and M inverters n 0.42 / p 0.64 um, output
* n 1.3 / p 2.0 um as the kit's sky130_fd_sc_hd__mux2_2 output stage.
* LVS reference written apart from the layout.
.subckt udvolt_mux2_2 A0 A1 S X VDDH VSS
XMNS SB S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMPS SB S VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 $domain=VDDH
XMN0 M SB A0 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 $domain=VDDH
XMP0 M S A0 VDDH sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 $domain=VDDH
XMN1 M S A1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 $domain=VDDH
XMP1 M SB A1 VDDH sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 $domain=VDDH
XMNM MB M VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMPM MB M VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 $domain=VDDH
XMNO X MB VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 $domain=VDDH
XMPO X MB VDDH VDDH sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 $domain=VDDH
.ends
