* udvolt_lsdcvs_en_2: the udvolt_lsdcvs_2 level shifter with an enable. X = A & EN; EN is in VDDH.
* While EN is low: the footer MNE cuts both pull-down branches (no path from VDDH to VSS
* whatever A does, so a switched-off or floating VDDL domain makes it neither leak nor float),
* and MPE1/MPE2 pull NH and NHH to VDDH, so MP9 is off, MN3 on and X is clamped low.
* Devices and sizes otherwise those of cells/udvolt_lsdcvs_2.cdl (its comments say why);
* the footer MNE is half as wide as the input pair: only one branch conducts at a time, it
* converts 0.4 V at tt and ss, and the cell is 3 sites narrower than with a full-width footer.
* Hand-written LVS reference: not derived from the layout.
.subckt udvolt_lsdcvs_en_2 A EN X VDDL VDDH VSS
XMPI AN A VDDL VDDL sky130_fd_pr__pfet_01v8 W=3.4 L=0.15 $domain=VDDL
XMNI AN A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.7 L=0.15 $domain=VDDL
XMN1 NH A NS VSS sky130_fd_pr__nfet_01v8_lvt W=5.1 L=0.15 $domain=VDDH
XMN2 NL AN NS VSS sky130_fd_pr__nfet_01v8_lvt W=5.1 L=0.15 $domain=VDDH
* the enable: footer under the input pair, pull-ups holding NH and NHH high while EN is low
XMNE NS EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.55 L=0.15 $domain=VDDH
XMPE1 NH EN VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMPE2 NHH EN VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMP1 NH NH NHH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMP2 NL NL NLL VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMP3 NHH NLL VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 $domain=VDDH
XMP4 NLL NHH VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 $domain=VDDH
XMP5 NHH NHH BL VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMP6 BL NL VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMP7 NLL NLL BR VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMP8 BR NH VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMP9 X NHH VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 $domain=VDDH
XMN3 X NH VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 $domain=VDDH
.ends
