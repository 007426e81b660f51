v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=rfp}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=rfn}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=g1}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=g2}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=g3}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=g4}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=b1}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=b2}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=b3}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=b4}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vss}
T {switch_bank: 4-path commutator with RF-line capacitance compensation} -400 -700 0 0 0.4 0.4 {}
T {Phase k (g_k high): rfp - b_k and rfn - b_(k+2). Drains on the RF line (the shared inner diffusions of an even finger count: the smaller junction on the line). Lines and b nodes at vcm = 0.30 V, gates 0..vdd.
Compensation (RF-line capacitance C_p): cp onto b1 b4 b3 b2 and cn onto b3 b2 b1 b4 in phases 1..4, the reverse of the lines' order, so the charge the lines carry from phase to phase is cancelled at any f0.
C_p per line = LNA gate 0.30 pF + 4 off switch drains on the line (94.5 fF each at 160u, tt, from an AC run of one off switch at 0.30 V: junction + overlap) + wire 30 fF = 0.71 pF.
C_c = cap_cmim 18.6 um x 18.6 um (0.52 pF) + 4 compensation-switch drains (about 12 fF each at 20 um) + wire 5 fF = 0.57 pF, about 0.8 C_p:
the lines hand on only part of their charge (each line hangs on the 50 ohm source through 1 nF), the isolated compensation nodes all of theirs.
Measured at 0.9 GHz, tt, code 30 (filter_core with pulse phases): the passband moves 1.5 MHz per pF of line capacitance and -2.5 to -2.9 MHz per pF of C_c;
with C_c = C_p (20.8 um) the offset was 3.63 MHz, with 14.6 um 4.58 MHz.} -400 -360 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mp1 l=0.13u w=168u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l12 sig_type=std_logic lab=rfp}
C {lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 30 0 0 {name=l14 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {rfp-b1 in phase 1; 168u/0.13u, 32 fingers: R_on 7.0 ohm tt, 10.1 slow_hot (DC at vcm; 160u measured 7.3, 10.6); 168 rather than 160 for the attenuation at slow_hot} 60 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=Mn1 l=0.13u w=168u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l16 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 340 0 0 0 {name=l17 sig_type=std_logic lab=g1}
C {lab_pin.sym} 380 30 0 0 {name=l18 sig_type=std_logic lab=b3}
C {lab_pin.sym} 380 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {rfn-b3 in phase 1; same size as Mp1} 420 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=Mp2 l=0.13u w=168u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l20 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 700 0 0 0 {name=l21 sig_type=std_logic lab=g2}
C {lab_pin.sym} 740 30 0 0 {name=l22 sig_type=std_logic lab=b2}
C {lab_pin.sym} 740 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {rfp-b2 in phase 2; 168u/0.13u, 32 fingers: R_on 7.0 ohm tt, 10.1 slow_hot (DC at vcm; 160u measured 7.3, 10.6); 168 rather than 160 for the attenuation at slow_hot} 780 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=Mn2 l=0.13u w=168u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l24 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1060 0 0 0 {name=l25 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1100 30 0 0 {name=l26 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1100 0 0 0 {name=l27 sig_type=std_logic lab=vss}
T {rfn-b4 in phase 2; same size as Mp2} 1140 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=Mp3 l=0.13u w=168u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l28 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1420 0 0 0 {name=l29 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1460 30 0 0 {name=l30 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1460 0 0 0 {name=l31 sig_type=std_logic lab=vss}
T {rfp-b3 in phase 3; 168u/0.13u, 32 fingers: R_on 7.0 ohm tt, 10.1 slow_hot (DC at vcm; 160u measured 7.3, 10.6); 168 rather than 160 for the attenuation at slow_hot} 1500 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mn3 l=0.13u w=168u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l32 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1780 0 0 0 {name=l33 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1820 30 0 0 {name=l34 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1820 0 0 0 {name=l35 sig_type=std_logic lab=vss}
T {rfn-b1 in phase 3; same size as Mp3} 1860 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mp4 l=0.13u w=168u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l36 sig_type=std_logic lab=rfp}
C {lab_pin.sym} -20 200 0 0 {name=l37 sig_type=std_logic lab=g4}
C {lab_pin.sym} 20 230 0 0 {name=l38 sig_type=std_logic lab=b4}
C {lab_pin.sym} 20 200 0 0 {name=l39 sig_type=std_logic lab=vss}
T {rfp-b4 in phase 4; 168u/0.13u, 32 fingers: R_on 7.0 ohm tt, 10.1 slow_hot (DC at vcm; 160u measured 7.3, 10.6); 168 rather than 160 for the attenuation at slow_hot} 60 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=Mn4 l=0.13u w=168u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l40 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 340 200 0 0 {name=l41 sig_type=std_logic lab=g4}
C {lab_pin.sym} 380 230 0 0 {name=l42 sig_type=std_logic lab=b2}
C {lab_pin.sym} 380 200 0 0 {name=l43 sig_type=std_logic lab=vss}
T {rfn-b2 in phase 4; same size as Mp4} 420 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mcp1 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l44 sig_type=std_logic lab=cp}
C {lab_pin.sym} -20 400 0 0 {name=l45 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 430 0 0 {name=l46 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 400 0 0 {name=l47 sig_type=std_logic lab=vss}
T {cp onto b1 in phase 1; 20u: about 58 ohm, tau 22 ps with C_c, 12 tau in a 278 ps phase at 0.9 GHz; no wider, to spare the drivers gate charge} 60 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 400 0 0 {name=Mcn1 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 0 {name=l48 sig_type=std_logic lab=cn}
C {lab_pin.sym} 340 400 0 0 {name=l49 sig_type=std_logic lab=g1}
C {lab_pin.sym} 380 430 0 0 {name=l50 sig_type=std_logic lab=b3}
C {lab_pin.sym} 380 400 0 0 {name=l51 sig_type=std_logic lab=vss}
T {cn onto b3 in phase 1; same size} 420 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=Mcp2 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l52 sig_type=std_logic lab=cp}
C {lab_pin.sym} 700 400 0 0 {name=l53 sig_type=std_logic lab=g2}
C {lab_pin.sym} 740 430 0 0 {name=l54 sig_type=std_logic lab=b4}
C {lab_pin.sym} 740 400 0 0 {name=l55 sig_type=std_logic lab=vss}
T {cp onto b4 in phase 2; 20u: about 58 ohm, tau 22 ps with C_c, 12 tau in a 278 ps phase at 0.9 GHz; no wider, to spare the drivers gate charge} 780 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 400 0 0 {name=Mcn2 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l56 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1060 400 0 0 {name=l57 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1100 430 0 0 {name=l58 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1100 400 0 0 {name=l59 sig_type=std_logic lab=vss}
T {cn onto b2 in phase 2; same size} 1140 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=Mcp3 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l60 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1420 400 0 0 {name=l61 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1460 430 0 0 {name=l62 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1460 400 0 0 {name=l63 sig_type=std_logic lab=vss}
T {cp onto b3 in phase 3; 20u: about 58 ohm, tau 22 ps with C_c, 12 tau in a 278 ps phase at 0.9 GHz; no wider, to spare the drivers gate charge} 1500 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=Mcn3 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l64 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1780 400 0 0 {name=l65 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1820 430 0 0 {name=l66 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1820 400 0 0 {name=l67 sig_type=std_logic lab=vss}
T {cn onto b1 in phase 3; same size} 1860 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mcp4 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l68 sig_type=std_logic lab=cp}
C {lab_pin.sym} -20 600 0 0 {name=l69 sig_type=std_logic lab=g4}
C {lab_pin.sym} 20 630 0 0 {name=l70 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 600 0 0 {name=l71 sig_type=std_logic lab=vss}
T {cp onto b2 in phase 4; 20u: about 58 ohm, tau 22 ps with C_c, 12 tau in a 278 ps phase at 0.9 GHz; no wider, to spare the drivers gate charge} 60 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=Mcn4 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 0 {name=l72 sig_type=std_logic lab=cn}
C {lab_pin.sym} 340 600 0 0 {name=l73 sig_type=std_logic lab=g4}
C {lab_pin.sym} 380 630 0 0 {name=l74 sig_type=std_logic lab=b4}
C {lab_pin.sym} 380 600 0 0 {name=l75 sig_type=std_logic lab=vss}
T {cn onto b4 in phase 4; same size} 420 640 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=Ccp model=cap_cmim w=18.6e-6 l=18.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l76 sig_type=std_logic lab=cp}
C {lab_pin.sym} 0 830 0 0 {name=l77 sig_type=std_logic lab=vss}
T {C_c on cp: 0.52 pF cap_cmim (18.6 um); with the 4 switch drains and wire about 0.57 pF, 0.8 C_p: with the new phases 14.8 um left the offset 0.5 MHz higher at 0.9 GHz than at 0.3 GHz (whole, tt)} 60 840 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 360 800 0 0 {name=Ccn model=cap_cmim w=18.6e-6 l=18.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 770 0 0 {name=l78 sig_type=std_logic lab=cn}
C {lab_pin.sym} 360 830 0 0 {name=l79 sig_type=std_logic lab=vss}
T {C_c on cn: same} 420 840 0 0 0.18 0.18 {}
C {capa.sym} 720 800 0 0 {name=Cwrfp m=1 value=100f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 720 770 0 0 {name=l80 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 720 830 0 0 {name=l81 sig_type=std_logic lab=vss}
T {wire estimate from the drawn core: 103 fF, most of it the four switches' own finger metal (76 fF to the b nodes)} 780 840 0 0 0.18 0.18 {}
C {capa.sym} 1080 800 0 0 {name=Cwrfn m=1 value=100f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1080 770 0 0 {name=l82 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1080 830 0 0 {name=l83 sig_type=std_logic lab=vss}
T {wire estimate: rfn line, same} 1140 840 0 0 0.18 0.18 {}
C {capa.sym} 1440 800 0 0 {name=Cwcp m=1 value=40f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1440 770 0 0 {name=l84 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1440 830 0 0 {name=l85 sig_type=std_logic lab=vss}
T {wire estimate from the drawn core: 39 fF} 1500 840 0 0 0.18 0.18 {}
C {capa.sym} 1800 800 0 0 {name=Cwcn m=1 value=40f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 770 0 0 {name=l86 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1800 830 0 0 {name=l87 sig_type=std_logic lab=vss}
T {wire estimate: cn, same} 1860 840 0 0 0.18 0.18 {}
C {capa.sym} 0 1000 0 0 {name=Cwg1 m=1 value=90f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 970 0 0 {name=l88 sig_type=std_logic lab=g1}
C {lab_pin.sym} 0 1030 0 0 {name=l89 sig_type=std_logic lab=vss}
T {wire estimate from the drawn core: 83 to 92 fF, about 27 fF of it the driver's output stage} 60 1040 0 0 0.18 0.18 {}
C {capa.sym} 360 1000 0 0 {name=Cwg2 m=1 value=90f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 360 970 0 0 {name=l90 sig_type=std_logic lab=g2}
C {lab_pin.sym} 360 1030 0 0 {name=l91 sig_type=std_logic lab=vss}
T {wire estimate: g2, as g1} 420 1040 0 0 0.18 0.18 {}
C {capa.sym} 720 1000 0 0 {name=Cwg3 m=1 value=90f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 720 970 0 0 {name=l92 sig_type=std_logic lab=g3}
C {lab_pin.sym} 720 1030 0 0 {name=l93 sig_type=std_logic lab=vss}
T {wire estimate: g3, as g1} 780 1040 0 0 0.18 0.18 {}
C {capa.sym} 1080 1000 0 0 {name=Cwg4 m=1 value=90f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1080 970 0 0 {name=l94 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1080 1030 0 0 {name=l95 sig_type=std_logic lab=vss}
T {wire estimate: g4, as g1} 1140 1040 0 0 0.18 0.18 {}
