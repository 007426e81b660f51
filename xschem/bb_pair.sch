v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=b}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=vss}
T {bb_pair: one pair of opposite baseband nodes} -400 -700 0 0 0.4 0.4 {}
T {a and b always carry opposite signal voltages, so C_f between them counts twice for the
differential signal: C_BB = 2 C_f + C_g + node parasitic, about 100 pF a node drawn.
Unit: 25.5 x 25.5 um cap_cmim, 0.9795 pF (the unit of C_ref). Top plate (c0, PLUS) first.} -400 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CFA[21:0] model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=b}
T {C_f, top plate on a: 22 units} 60 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=CFB[21:0] model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 360 30 0 0 {name=l4 sig_type=std_logic lab=a}
T {C_f, top plate on b: 22 units; with CFA, 43.1 pF, and each node carries 22 bottom plates} 420 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CGA[9:0] model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 230 0 0 {name=l6 sig_type=std_logic lab=vss}
T {C_g on a: 10 units, 9.8 pF. The common mode sees only C_g and the parasitics: the core cmfb's
plant, and the capacitance on which the switches' overlap charge lands (a step of about
C_ov V_on / (C_g + C_par) at each phase's end)} 60 240 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 360 200 0 0 {name=CGB[9:0] model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 360 230 0 0 {name=l8 sig_type=std_logic lab=vss}
T {C_g on b: 10 units} 420 240 0 0 0.18 0.18 {}
