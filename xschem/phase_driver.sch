v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -400 -580 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vss}
T {phase_driver: tapered inverter chain, 4 stages (out follows in)} -400 -700 0 0 0.4 0.4 {}
T {Load: 2 main switch gates (160u) + 2 compensation gates (24u) + 20 fF wire = 0.4..0.6 pF (off..on). Taper about 3.4 per stage; PMOS 2.2x the NMOS for equal edges.} -400 -480 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input stage: small load on the AND gate: 1u/2.2u} 60 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MP1 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 340 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 380 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN2 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=d2}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {taper x3.5: 3.5u/7.5u} 780 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MP2 l=0.13u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l17 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1060 0 0 0 {name=l18 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1100 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MN3 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l21 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1420 0 0 0 {name=l22 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1460 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {taper x3.4: 12u/26u} 1500 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP3 l=0.13u w=26u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l25 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN4 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 200 0 0 {name=l30 sig_type=std_logic lab=d3}
C {lab_pin.sym} 20 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {last stage: <= 60 ps edges at slow corners into the gate net: 40u/88u} 60 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 200 0 0 {name=MP4 l=0.13u w=88u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 200 0 0 {name=l34 sig_type=std_logic lab=d3}
C {lab_pin.sym} 380 170 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
