* filter_core: the drawn core of the 4-path shifted filter.
* switch_bank + 4 bb_cap + 4 phase_driver + 2 shift_cell + the shared cmfb.
*   b_k sees rfp in phase k and rfn in phase k+2 (switch_bank).
*   shift_cell I: (inp b4, inn b2) -> (outp b1, outn b3)
*   shift_cell Q: (inp b1, inn b3) -> (outp b2, outn b4)
* With p1..p4 in time order this rotates the baseband so that the passband lies
* G_m/(2 pi C_BB) below f0 (design-review R2); one reversed cell makes the loop latch.
* One cmfb senses b1..b4 and drives both cells' loads (R5).
* Supply straps (estimated wire resistance, 0.5 ohm each) split vdd into the phase-driver
* rail vdd_drv and the shift-cell rail vdd_sc, so a bench can read each block's current
* from its strap's drop.
* Ports: rfp rfn p1 p2 p3 p4 vtail vcm vdd vss
.subckt filter_core rfp rfn p1 p2 p3 p4 vtail vcm vdd vss
rsdrv vdd vdd_drv 0.5
rssc  vdd vdd_sc  0.5
xd1 p1 g1 vdd_drv vss phase_driver
xd2 p2 g2 vdd_drv vss phase_driver
xd3 p3 g3 vdd_drv vss phase_driver
xd4 p4 g4 vdd_drv vss phase_driver
xsw rfp rfn g1 g2 g3 g4 b1 b2 b3 b4 vss switch_bank
xc1 b1 vss bb_cap
xc2 b2 vss bb_cap
xc3 b3 vss bb_cap
xc4 b4 vss bb_cap
xsi b4 b2 b1 b3 vtail vctl vdd_sc vss shift_cell
xsq b1 b3 b2 b4 vtail vctl vdd_sc vss shift_cell
xcm b1 b2 b3 b4 vcm vctl vdd_sc vss cmfb
* RF line bias: the lines are AC-coupled on both sides (source and LNA), so with the phases
* off (before done) nothing holds their DC. 20 kohm rhigh (0.5 x 7.4 um, 1360 ohm/sq) from
* each line to vcm sets it at vcm with no DC current; beside the 50 ohm source it costs
* 0.25 % of the signal and of the noise (0.02 dB).
xrbp rfp vcm vss rhigh w=0.5u l=7.4u m=1 b=0
xrbn rfn vcm vss rhigh w=0.5u l=7.4u m=1 b=0
* wire estimates: the vtail and vctl lines run across both cells (about 0.4 mm each)
cwt vtail vss 60f
cwc vctl vss 60f
.ends filter_core
