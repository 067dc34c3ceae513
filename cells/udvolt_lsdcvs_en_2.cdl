* udvolt_lsdcvs_en_2: the udvolt_lsdcvs_2 level shifter with an enable. X = A & EN; EN is in VDDH.
* While EN is low: the footer MNE cuts both pull-down branches (no path from VDDH to VSS
* whatever A does, so a switched-off or floating VDDL domain makes it neither leak nor float),
* and MPE1/MPE2 pull NH and NHH to VDDH, so MP9 is off, MN3 holds Q low and X is clamped low.
* MPE3/MPE4 hold NL, NS at VDDH while EN is low: before them NL, NLL and NS
* had no device driving them in that state (their voltage came from the simulator's gmin:
* NL 1.72 V at gmin 1e-15, 0.63 V at 1e-12, extracted, tt, A low), so the EN-to-X delay depended on
* gmin and on how long EN had been low. With NL high, NLL, BL and BR see only VDDH-high
* nodes through their devices and sit at VDDH. The two cost no site (43 before and after).
* Every EN pull-up is hvt: while EN is high each is off and its leakage (into NL or NH while
* the branch below holds it low, into NS and on through MNE) is what it costs; as plain pfets
* they added about 80 nW at fs/125 in either A state (extracted en_1), hvt none (en_2, A low:
* 320 nW against 319 before MPE3/MPE4; A high 119 against 180, MPE1 hvt).
* NS at VDDH puts MNE's off leakage between VDDH and VSS (extracted, EN low, tt: 185 pA in
* I(VDDH) against 179 pA before); MNE stays the only way to VSS, so there is still no DC path.
* Devices and sizes otherwise those of cells/udvolt_lsdcvs_2.cdl (its comments say why);
* the footer MNE is half as wide as the input pair: only one branch conducts at a time, it
* converts 0.4 V at tt and ss, and the cell is 3 sites narrower than with a full-width footer.
* LVS reference written apart from the layout.
.subckt udvolt_lsdcvs_en_2 A EN X VDDL VDDH VSS
XMPI AN A VDDL VDDL sky130_fd_pr__pfet_01v8 W=3.4 L=0.15 $domain=VDDL
XMNI AN A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.7 L=0.15 $domain=VDDL
XMN1 NH A NS VSS sky130_fd_pr__nfet_01v8_lvt W=5.1 L=0.15 $domain=VDDH
XMN2 NL AN NS VSS sky130_fd_pr__nfet_01v8_lvt W=5.1 L=0.15 $domain=VDDH
* the enable: footer under the input pair, pull-ups holding NH, NHH, NL, NS high while EN is low
XMNE NS EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.55 L=0.15 $domain=VDDH
XMPE1 NH EN VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 $domain=VDDH
XMPE2 NHH EN VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 $domain=VDDH
XMPE3 NL EN VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 $domain=VDDH
XMPE4 NS EN VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 $domain=VDDH
XMP1 NH NH NHH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMP2 NL NL NLL VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMP3 NHH NLL VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 $domain=VDDH
XMP4 NLL NHH VDDH VDDH sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 $domain=VDDH
XMP5 NHH NHH BL VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMP6 BL NL VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMP7 NLL NLL BR VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMP8 BR NH VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 $domain=VDDH
* "The output buffer is driven in a split way by NH and NHH nodes": MP9 on NHH, MN3 on NH
* Output (issue 17): the split input stage no longer drives X. Its nodes reach mid-rail within
* tens of ns but the rails only microseconds later (NHH dwells near 1.2 V, NH near 0.55 V at
* tt), so MP9 driving X itself made X rise in ~0.5 us and the gates X drives burned ~2 pJ each
* between their thresholds. MP9/MN3 now drive Q, one small gate, which crosses in ~10 ns,
* and a buffer's two stages regenerate it: MP14/MN8, a small inverter of L 0.5 um (its crowbar
* current is what Q's slow edge costs: 140 -> 98 fJ against L 0.15 um, and X's edges are
* sharper), then MP15/MN9, udvolt_buf_2's output stage.
* Chosen by measurement (schematic, X into 4 udvolt_inv_1 + 42 fF, tt, sf/-25, sf/125):
* a second DCVS stage on VDDH (cross pull-ups, weak or in series with pfets on NL/NH) made
* X switch in ~0.7 ns but its flip's contention and its inputs' dwell at 0.55 V cost
* 300-600 fJ (twice the core's own) and did not route in one row; a keeper on Q (a pfet on
* XN alone) sharpened X's rise but held Q high against MN3 at sf/-25 (no conversion); a
* Schmitt trigger for MP14/MN8 made clean edges but its feedback pair burned 90-200 fJ more and
* took 7 sites more; a wider MP9 or first inverter gained little edge for more energy.
XMP9 Q NHH VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 $domain=VDDH
XMN3 Q NH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMP14 XN Q VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 $domain=VDDH
XMN8 XN Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 $domain=VDDH
* Q's hysteresis on its fall: MN6/MN7 (on XN and NH) finish Q's fall once XN has risen, and
* are off while Q rises (NH low), so they never fight MP9. Without them, Q lingering at
* MP14/MN8's threshold while the layout couples X back into NH made X switch twice (this
* cell, extracted, at ff/-40 and sf/-25 into the fan-out). The other drives' pfet pair for
* Q's rise (MP18/MP19) is left out here: with it the synthesiser finds no route (issue 18).
XMN6 Q XN KQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMN7 KQ NH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $domain=VDDH
XMP15 X XN VDDH VDDH sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 $domain=VDDH
XMN9 X XN VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 $domain=VDDH
.ends
