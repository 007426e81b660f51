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
T {phase_driver: skewed inverter chain, 4 stages (out follows in)} -400 -700 0 0 0.4 0.4 {}
T {Load per phase: 2 main switch gates (160u), 2 compensation gates (20u), 20 fF wire: 0.42 pF (c_gate_pf, tt).
out rises through N1, P2, N3, P4 and falls through P1, N2, P3, N4. Stages 1 to 3 favour the rise, so a gate rises about
45 ps (slow) to 20 ps (fast) before its neighbour, started by the same clock edge, falls: the two cross at V_on = 0.90 V,
the switch's threshold at ss with its source at vcm, not at vdd/2. The skew is a ratio of like stages, so it follows the
corner as the edges do. Stage 4 sets the edges (<= 60 ps at slow_hot).} -400 -480 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {stage 1: NMOS strong, PMOS weak (P/N 1.75, 2.2 balanced): early rise} 60 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MP1 l=0.13u w=1.96u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l5 sig_type=std_logic lab=d1}
C {lab_pin.sym} 380 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN2 l=0.13u w=3.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=d2}
C {lab_pin.sym} 740 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=d1}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {stage 2: PMOS strong, NMOS weak (P/N 2.6): early rise, late fall} 780 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MP2 l=0.13u w=8.15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l13 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1100 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l15 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MN3 l=0.13u w=15.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1460 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l19 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {stage 3: NMOS strong (P/N 1.8): early rise; taper about 4.5 into stage 4} 1500 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP3 l=0.13u w=28u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=d3}
C {lab_pin.sym} 20 170 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l23 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 200 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=MN4 l=0.13u w=56u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 230 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l27 sig_type=std_logic lab=d3}
C {lab_pin.sym} 380 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {stage 4: edges <= 60 ps at slow_hot into 0.42 pF; PMOS 2.6x for the rise} 420 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MP4 l=0.13u w=146u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 740 170 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 200 0 0 {name=l31 sig_type=std_logic lab=d3}
C {lab_pin.sym} 740 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
