v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sc_resistor: C_ref = 10.5 units of the bb_pair unit (cap_cmim 25.5 x 25.5 um, 0.98 pF) = 10.3 pF,
charged to a in ck1 and dumped to b in ck2 (non-overlapping): R = 1/(f_ref C_ref) = 2.43 kohm at 40 MHz.
The ratio C_ref/C_BB of one unit type sets the calibrated shift: 10.5 units against the pairs' 2 x 44 + 10
(about 99 pF a node drawn with the node's wiring); the N-path sits a few % below G_m/(2 pi C_BB)} -900 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -1100 -800 0 0 {name=p1 lab=a}
C {iopin.sym} -1100 -760 0 0 {name=p2 lab=b}
C {ipin.sym} -1100 -720 0 0 {name=p3 lab=ck1}
C {ipin.sym} -1100 -680 0 0 {name=p4 lab=ck2}
C {iopin.sym} -1100 -640 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MA l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l1 lab=ck1}
C {lab_pin.sym} 20 -530 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -470 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=vss}
T {20/0.13 um: R_on 60 to 110 ohm, tau under 1.2 ns against an 11.5 ns phase at every corner (0.1 % settled)} 40 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=MB l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -500 0 0 {name=l5 lab=ck2}
C {lab_pin.sym} 420 -530 0 0 {name=l6 lab=x}
C {lab_pin.sym} 420 -470 0 0 {name=l7 lab=b}
C {lab_pin.sym} 420 -500 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=CR[9:0] model=cap_cmim w=25.5u l=25.5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l9 lab=x}
C {lab_pin.sym} 200 -270 0 0 {name=l10 lab=vss}
T {10 repeated units; top plate (c0) on the switched node} 230 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=CRH model=cap_cmim w=25.5u l=12.75u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l13 lab=x}
C {lab_pin.sym} 200 -70 0 0 {name=l14 lab=vss}
T {half a unit (its perimeter adds about 1 % of its 0.49 pF): C_ref = 10.5 units. 10 units put
the passband at 4.74 MHz at tt on the drawn core (whole), 11 at about 5.2} 230 -140 0 0 0.2 0.2 {}
C {capa.sym} 500 -300 0 0 {name=CW value=20f}
C {lab_pin.sym} 500 -330 0 0 {name=l11 lab=x}
C {lab_pin.sym} 500 -270 0 0 {name=l12 lab=vss}
T {wire estimate: 20 fF of strap between the units and switches} 530 -340 0 0 0.2 0.2 {}
