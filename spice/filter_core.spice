* filter_core: the drawn core
* The passband lies G_m/(2 pi C_BB) below f0 with p1..p4 in time order (R2);
* one reversed cell makes the loop latch. One cmfb owns the b nodes' CM (R5).
.subckt filter_core rfp rfn p1 p2 p3 p4 vtail vcm vdd vss
xd1 p1 g1 vdd vss phase_driver
xd2 p2 g2 vdd vss phase_driver
xd3 p3 g3 vdd vss phase_driver
xd4 p4 g4 vdd vss phase_driver
xsw rfp rfn g1 g2 g3 g4 b1 b2 b3 b4 vss switch_bank
* baseband pairs: opposite nodes carry opposite voltages, so C_f floats between them
xp13 b1 b3 vss bb_pair
xp24 b2 b4 vss bb_pair
* I: (inp b4, inn b2) -> (outp b1, outn b3); Q: (inp b1, inn b3) -> (outp b2, outn b4)
xsi b4 b2 b1 b3 vtail vctl vdd vss shift_cell
xsq b1 b3 b2 b4 vtail vctl vdd vss shift_cell
xcm b1 b2 b3 b4 vcm vctl vdd vss cmfb_core
.ends filter_core
