* udvolt_lsdcvs_1: single-stage DCVS level shifter with self-adapting pull-ups and a
* split-input output buffer (ref. 000_639164b2297a667c, Sec. II.A, Fig. 1, Table I),
* re-sized for SKY130. X = A; A swings 0..VDDL, X swings 0..VDDH.
* Hand-written LVS reference: not derived from the layout. Sizes: make sweep
* (reports/level_shifter_sizing.md) on the schematic with every device folded
* as drawn (binned models): lvt input pair W=5.1 (6 x 0.85),
* hvt cross pull-ups L=1.0, plain-Vt diodes (reports/level_shifter.md).
.subckt udvolt_lsdcvs_1 A X VDDL VDDH VSS
* "an input inverter to provide differential low-voltage signals": AN = !A in VDDL
XMPI AN A VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDL
XMNI AN A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDL
* "A low-to-high (high-to-low) input signal A (AN) transition causes MN1 (MN2) to be switched ON (OFF) and ... the NH node starts to be discharged"
XMN1 NH A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5.1 L=0.15 $domain=VDDH
XMN2 NL AN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5.1 L=0.15 $domain=VDDH
* "Two p-MOS diodes (i.e. MP1 and MP2), acting as current limiters"; "NH and NHH nodes, whose voltage values differ from the voltage drop (VD) on MP1"
XMP1 NH NH NHH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
* "MP2 which forms a voltage divider to keep the node NLL at a voltage higher than GND"
XMP2 NL NL NLL VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
* "the pull-up devices (i.e. MP3 and MP4) of the conventional DCVS structure"; "|VGS| of MP3 is reduced" as NLL stays above GND: MP3 gate on NLL
XMP3 NHH NLL VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1.0 $domain=VDDH
* cross-coupled partner: "causing MP3 to be completely turned OFF"; "the pull-up of the right branch is now weakened due to the reduced |VGS| of MP4": MP4 gate on NHH
XMP4 NLL NHH VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1.0 $domain=VDDH
* "two pull-up boost circuits were introduced in parallel to the pull-up devices": left boost, diode MP5 into NHH
XMP5 NHH NHH BL VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
* left boost switch MP6, turned on as NL discharges (mirror of the right branch)
XMP6 BL NL VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 $domain=VDDH
* "the pull-up boost of the right branch turns OFF (i.e. the MP7 diode becomes OFF)": diode MP7 into NLL, "NLL ... charged towards the VDDH-VD,MP7"
XMP7 NLL NLL BR VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
* "As NH discharges through MN1, the pull-up boost of right branch turns ON": switch MP8 gated by NH
XMP8 BR NH VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 $domain=VDDH
* "The output buffer is driven in a split way by NH and NHH nodes": pull-up MP9 on NHH, pull-down MN3 on NH
XMP9 X NHH VDDH VDDH sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 $domain=VDDH
XMN3 X NH VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 $domain=VDDH
.ends
