v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=clk2x}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=en}
C {opin.sym} -400 -560 0 0 {name=p3 lab=p1}
C {opin.sym} -400 -540 0 0 {name=p4 lab=p2}
C {opin.sym} -400 -520 0 0 {name=p5 lab=p3}
C {opin.sym} -400 -500 0 0 {name=p6 lab=p4}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=vss}
T {phase_gen: en synchroniser, divide-by-two, 4 non-overlapping 25 % phases} -400 -700 0 0 0.4 0.4 {}
T {c1 follows clk2x. en is cleared asynchronously and released by two flops on the clk2x falling edge (en_s), while clk2x is low, so the gated divider clock ck_d starts clean at the next rising edge.
Divider: two differential TG latches, A transparent on ck_d high, B on ck_d low; I = nA1, Q = nB1; held at I = Q = 0 while en_s is low.
Lines (NAND with en_s: all high while en_s is low, so all phases low): Il = I, Ibl = not I, Ql = Q, Qbl = not Q.
p1 = NOR(Il, Ql) = Ib.Qb, p2 = NOR(Ibl, Ql) = I.Qb, p3 = NOR(Ibl, Qbl) = I.Q, p4 = NOR(Il, Qbl) = Ib.Q: p1 comes first after en. The NOR's series PMOS makes each rise slower than the fall: the non-overlap gap.} -400 -400 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNc0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=c0}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=clk2x}
C {lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {clock input: about 12 fF on the 50 ohm line (tau 0.6 ps)} 60 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MPc0 l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l13 sig_type=std_logic lab=c0}
C {lab_pin.sym} 340 0 0 0 {name=l14 sig_type=std_logic lab=clk2x}
C {lab_pin.sym} 380 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNc1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l17 sig_type=std_logic lab=c1}
C {lab_pin.sym} 700 0 0 0 {name=l18 sig_type=std_logic lab=c0}
C {lab_pin.sym} 740 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {c1 follows clk2x, drives the flops and the clock gate} 780 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MPc1 l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l21 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1060 0 0 0 {name=l22 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1100 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MNenb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 1460 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {enb for the slave NORs' clear: minimum size, static} 1500 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPenb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l29 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 0 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPf1d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 sig_type=std_logic lab=f1m1}
C {lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=c0}
C {lab_pin.sym} 20 170 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {flop 1 master input (D = vdd): passes while c0 is low (clk2x high)} 60 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=MNf1ma l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l37 sig_type=std_logic lab=f1m2}
C {lab_pin.sym} 340 200 0 0 {name=l38 sig_type=std_logic lab=f1m1}
C {lab_pin.sym} 380 230 0 0 {name=l39 sig_type=std_logic lab=f1m2_f1mx}
C {lab_pin.sym} 380 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {flop 1 master: f1m2 = NAND(f1m1, en); en low clears} 420 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MNf1mb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l41 sig_type=std_logic lab=f1m2_f1mx}
C {lab_pin.sym} 700 200 0 0 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 200 0 0 {name=MPf1ma l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 0 {name=l45 sig_type=std_logic lab=f1m2}
C {lab_pin.sym} 1060 200 0 0 {name=l46 sig_type=std_logic lab=f1m1}
C {lab_pin.sym} 1100 170 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=MPf1mb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l49 sig_type=std_logic lab=f1m2}
C {lab_pin.sym} 1420 200 0 0 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} 1460 170 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNf1mk l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l53 sig_type=std_logic lab=f1m1}
C {lab_pin.sym} 1780 200 0 0 {name=l54 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1820 230 0 0 {name=l55 sig_type=std_logic lab=f1m1_f1mkn}
C {lab_pin.sym} 1820 200 0 0 {name=l56 sig_type=std_logic lab=vss}
T {master keeper, clocked: on while clk2x is low (no fight with the input)} 1860 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNf1mki l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l57 sig_type=std_logic lab=f1m1_f1mkn}
C {lab_pin.sym} -20 400 0 0 {name=l58 sig_type=std_logic lab=f1m2}
C {lab_pin.sym} 20 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 400 0 0 {name=MPf1mk l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 430 0 0 {name=l61 sig_type=std_logic lab=f1m1}
C {lab_pin.sym} 340 400 0 0 {name=l62 sig_type=std_logic lab=c1}
C {lab_pin.sym} 380 370 0 0 {name=l63 sig_type=std_logic lab=f1m1_f1mkp}
C {lab_pin.sym} 380 400 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MPf1mki l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 430 0 0 {name=l65 sig_type=std_logic lab=f1m1_f1mkp}
C {lab_pin.sym} 700 400 0 0 {name=l66 sig_type=std_logic lab=f1m2}
C {lab_pin.sym} 740 370 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 400 0 0 {name=MNf1s l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l69 sig_type=std_logic lab=f1s1}
C {lab_pin.sym} 1060 400 0 0 {name=l70 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1100 430 0 0 {name=l71 sig_type=std_logic lab=f1m2}
C {lab_pin.sym} 1100 400 0 0 {name=l72 sig_type=std_logic lab=vss}
T {flop 1 slave input: passes while clk2x is low} 1140 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MPf1s l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 430 0 0 {name=l73 sig_type=std_logic lab=f1s1}
C {lab_pin.sym} 1420 400 0 0 {name=l74 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1460 370 0 0 {name=l75 sig_type=std_logic lab=f1m2}
C {lab_pin.sym} 1460 400 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNf1sa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l77 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1780 400 0 0 {name=l78 sig_type=std_logic lab=f1s1}
C {lab_pin.sym} 1820 430 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l80 sig_type=std_logic lab=vss}
T {flop 1 output en1 = NOR(f1s1, enb): cleared while en is low} 1860 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNf1sb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l81 sig_type=std_logic lab=en1}
C {lab_pin.sym} -20 600 0 0 {name=l82 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 630 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 600 0 0 {name=MPf1sa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 0 {name=l85 sig_type=std_logic lab=en1}
C {lab_pin.sym} 340 600 0 0 {name=l86 sig_type=std_logic lab=f1s1}
C {lab_pin.sym} 380 570 0 0 {name=l87 sig_type=std_logic lab=en1_f1sx}
C {lab_pin.sym} 380 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MPf1sb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l89 sig_type=std_logic lab=en1_f1sx}
C {lab_pin.sym} 700 600 0 0 {name=l90 sig_type=std_logic lab=enb}
C {lab_pin.sym} 740 570 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 600 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=MNf1sk l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l93 sig_type=std_logic lab=f1s1}
C {lab_pin.sym} 1060 600 0 0 {name=l94 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1100 630 0 0 {name=l95 sig_type=std_logic lab=f1s1_f1skn}
C {lab_pin.sym} 1100 600 0 0 {name=l96 sig_type=std_logic lab=vss}
T {slave keeper, clocked: on while clk2x is high} 1140 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=MNf1ski l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=l97 sig_type=std_logic lab=f1s1_f1skn}
C {lab_pin.sym} 1420 600 0 0 {name=l98 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1460 630 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 600 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MPf1sk l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l101 sig_type=std_logic lab=f1s1}
C {lab_pin.sym} 1780 600 0 0 {name=l102 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1820 570 0 0 {name=l103 sig_type=std_logic lab=f1s1_f1skp}
C {lab_pin.sym} 1820 600 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPf1ski l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l105 sig_type=std_logic lab=f1s1_f1skp}
C {lab_pin.sym} -20 800 0 0 {name=l106 sig_type=std_logic lab=en1}
C {lab_pin.sym} 20 770 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNf2m l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l109 sig_type=std_logic lab=f2m1}
C {lab_pin.sym} -20 1000 0 0 {name=l110 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 1030 0 0 {name=l111 sig_type=std_logic lab=en1}
C {lab_pin.sym} 20 1000 0 0 {name=l112 sig_type=std_logic lab=vss}
T {flop 2 master input: passes while clk2x is high} 60 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1000 0 0 {name=MPf2m l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1030 0 0 {name=l113 sig_type=std_logic lab=f2m1}
C {lab_pin.sym} 340 1000 0 0 {name=l114 sig_type=std_logic lab=c0}
C {lab_pin.sym} 380 970 0 0 {name=l115 sig_type=std_logic lab=en1}
C {lab_pin.sym} 380 1000 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=MNf2ma l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l117 sig_type=std_logic lab=f2m2}
C {lab_pin.sym} 700 1000 0 0 {name=l118 sig_type=std_logic lab=f2m1}
C {lab_pin.sym} 740 1030 0 0 {name=l119 sig_type=std_logic lab=f2m2_f2mx}
C {lab_pin.sym} 740 1000 0 0 {name=l120 sig_type=std_logic lab=vss}
T {flop 2 master with clear} 780 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1000 0 0 {name=MNf2mb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 970 0 0 {name=l121 sig_type=std_logic lab=f2m2_f2mx}
C {lab_pin.sym} 1060 1000 0 0 {name=l122 sig_type=std_logic lab=en}
C {lab_pin.sym} 1100 1030 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1000 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1000 0 0 {name=MPf2ma l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1030 0 0 {name=l125 sig_type=std_logic lab=f2m2}
C {lab_pin.sym} 1420 1000 0 0 {name=l126 sig_type=std_logic lab=f2m1}
C {lab_pin.sym} 1460 970 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1000 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MPf2mb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 0 {name=l129 sig_type=std_logic lab=f2m2}
C {lab_pin.sym} 1780 1000 0 0 {name=l130 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 970 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1000 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNf2mk l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l133 sig_type=std_logic lab=f2m1}
C {lab_pin.sym} -20 1200 0 0 {name=l134 sig_type=std_logic lab=c0}
C {lab_pin.sym} 20 1230 0 0 {name=l135 sig_type=std_logic lab=f2m1_f2mkn}
C {lab_pin.sym} 20 1200 0 0 {name=l136 sig_type=std_logic lab=vss}
T {master keeper, clocked} 60 1240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1200 0 0 {name=MNf2mki l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1170 0 0 {name=l137 sig_type=std_logic lab=f2m1_f2mkn}
C {lab_pin.sym} 340 1200 0 0 {name=l138 sig_type=std_logic lab=f2m2}
C {lab_pin.sym} 380 1230 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MPf2mk l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1230 0 0 {name=l141 sig_type=std_logic lab=f2m1}
C {lab_pin.sym} 700 1200 0 0 {name=l142 sig_type=std_logic lab=c1}
C {lab_pin.sym} 740 1170 0 0 {name=l143 sig_type=std_logic lab=f2m1_f2mkp}
C {lab_pin.sym} 740 1200 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1200 0 0 {name=MPf2mki l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1230 0 0 {name=l145 sig_type=std_logic lab=f2m1_f2mkp}
C {lab_pin.sym} 1060 1200 0 0 {name=l146 sig_type=std_logic lab=f2m2}
C {lab_pin.sym} 1100 1170 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1200 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=MNf2s l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 0 {name=l149 sig_type=std_logic lab=f2s1}
C {lab_pin.sym} 1420 1200 0 0 {name=l150 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1460 1230 0 0 {name=l151 sig_type=std_logic lab=f2m2}
C {lab_pin.sym} 1460 1200 0 0 {name=l152 sig_type=std_logic lab=vss}
T {flop 2 slave input} 1500 1240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MPf2s l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l153 sig_type=std_logic lab=f2s1}
C {lab_pin.sym} 1780 1200 0 0 {name=l154 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1820 1170 0 0 {name=l155 sig_type=std_logic lab=f2m2}
C {lab_pin.sym} 1820 1200 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNf2sa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l157 sig_type=std_logic lab=en_s}
C {lab_pin.sym} -20 1400 0 0 {name=l158 sig_type=std_logic lab=f2s1}
C {lab_pin.sym} 20 1430 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l160 sig_type=std_logic lab=vss}
T {en_s: synchronised enable, cleared asynchronously} 60 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1400 0 0 {name=MNf2sb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1370 0 0 {name=l161 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 340 1400 0 0 {name=l162 sig_type=std_logic lab=enb}
C {lab_pin.sym} 380 1430 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1400 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1400 0 0 {name=MPf2sa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1430 0 0 {name=l165 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 700 1400 0 0 {name=l166 sig_type=std_logic lab=f2s1}
C {lab_pin.sym} 740 1370 0 0 {name=l167 sig_type=std_logic lab=en_s_f2sx}
C {lab_pin.sym} 740 1400 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1400 0 0 {name=MPf2sb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1430 0 0 {name=l169 sig_type=std_logic lab=en_s_f2sx}
C {lab_pin.sym} 1060 1400 0 0 {name=l170 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1100 1370 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1400 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1400 0 0 {name=MNf2sk l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 0 {name=l173 sig_type=std_logic lab=f2s1}
C {lab_pin.sym} 1420 1400 0 0 {name=l174 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1460 1430 0 0 {name=l175 sig_type=std_logic lab=f2s1_f2skn}
C {lab_pin.sym} 1460 1400 0 0 {name=l176 sig_type=std_logic lab=vss}
T {slave keeper, clocked} 1500 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MNf2ski l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l177 sig_type=std_logic lab=f2s1_f2skn}
C {lab_pin.sym} 1780 1400 0 0 {name=l178 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 1820 1430 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1400 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPf2sk l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l181 sig_type=std_logic lab=f2s1}
C {lab_pin.sym} -20 1600 0 0 {name=l182 sig_type=std_logic lab=c0}
C {lab_pin.sym} 20 1570 0 0 {name=l183 sig_type=std_logic lab=f2s1_f2skp}
C {lab_pin.sym} 20 1600 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1600 0 0 {name=MPf2ski l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1630 0 0 {name=l185 sig_type=std_logic lab=f2s1_f2skp}
C {lab_pin.sym} 340 1600 0 0 {name=l186 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 380 1570 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1600 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=MNensb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1570 0 0 {name=l189 sig_type=std_logic lab=en_sb}
C {lab_pin.sym} 700 1600 0 0 {name=l190 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 740 1630 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1600 0 0 {name=l192 sig_type=std_logic lab=vss}
T {en_sb for the divider reset} 780 1640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1600 0 0 {name=MPensb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1630 0 0 {name=l193 sig_type=std_logic lab=en_sb}
C {lab_pin.sym} 1060 1600 0 0 {name=l194 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 1100 1570 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1600 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNckga l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l197 sig_type=std_logic lab=ckb_d}
C {lab_pin.sym} -20 1800 0 0 {name=l198 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 1830 0 0 {name=l199 sig_type=std_logic lab=ckb_d_ckgx}
C {lab_pin.sym} 20 1800 0 0 {name=l200 sig_type=std_logic lab=vss}
T {clock gate: ckb_d = NAND(c1, en_s); en_s changes only while clk2x is low} 60 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1800 0 0 {name=MNckgb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1770 0 0 {name=l201 sig_type=std_logic lab=ckb_d_ckgx}
C {lab_pin.sym} 340 1800 0 0 {name=l202 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 380 1830 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1800 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1800 0 0 {name=MPckga l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1830 0 0 {name=l205 sig_type=std_logic lab=ckb_d}
C {lab_pin.sym} 700 1800 0 0 {name=l206 sig_type=std_logic lab=c1}
C {lab_pin.sym} 740 1770 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1800 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1800 0 0 {name=MPckgb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1830 0 0 {name=l209 sig_type=std_logic lab=ckb_d}
C {lab_pin.sym} 1060 1800 0 0 {name=l210 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 1100 1770 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1800 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1800 0 0 {name=MNckd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1770 0 0 {name=l213 sig_type=std_logic lab=ck_d}
C {lab_pin.sym} 1420 1800 0 0 {name=l214 sig_type=std_logic lab=ckb_d}
C {lab_pin.sym} 1460 1830 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1800 0 0 {name=l216 sig_type=std_logic lab=vss}
T {ck_d: divider clock, drives 4 TG gates} 1500 1840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=MPckd l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 0 {name=l217 sig_type=std_logic lab=ck_d}
C {lab_pin.sym} 1780 1800 0 0 {name=l218 sig_type=std_logic lab=ckb_d}
C {lab_pin.sym} 1820 1770 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1800 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l221 sig_type=std_logic lab=nA1}
C {lab_pin.sym} -20 2000 0 0 {name=l222 sig_type=std_logic lab=ck_d}
C {lab_pin.sym} 20 2030 0 0 {name=l223 sig_type=std_logic lab=Qbl}
C {lab_pin.sym} 20 2000 0 0 {name=l224 sig_type=std_logic lab=vss}
T {latch A: nA1 <- Qbl (= nB2, buffered) while ck_d is high; each latch is written from the other latch's 2 um output gates, not from its weak keepers} 60 2040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2000 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2030 0 0 {name=l225 sig_type=std_logic lab=nA1}
C {lab_pin.sym} 340 2000 0 0 {name=l226 sig_type=std_logic lab=ckb_d}
C {lab_pin.sym} 380 1970 0 0 {name=l227 sig_type=std_logic lab=Qbl}
C {lab_pin.sym} 380 2000 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2000 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1970 0 0 {name=l229 sig_type=std_logic lab=nA2}
C {lab_pin.sym} 700 2000 0 0 {name=l230 sig_type=std_logic lab=ck_d}
C {lab_pin.sym} 740 2030 0 0 {name=l231 sig_type=std_logic lab=Ql}
C {lab_pin.sym} 740 2000 0 0 {name=l232 sig_type=std_logic lab=vss}
T {latch A: nA2 <- Ql (= nB1, buffered), both sides driven} 780 2040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2000 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2030 0 0 {name=l233 sig_type=std_logic lab=nA2}
C {lab_pin.sym} 1060 2000 0 0 {name=l234 sig_type=std_logic lab=ckb_d}
C {lab_pin.sym} 1100 1970 0 0 {name=l235 sig_type=std_logic lab=Ql}
C {lab_pin.sym} 1100 2000 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2000 0 0 {name=MNAk1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1970 0 0 {name=l237 sig_type=std_logic lab=nA2}
C {lab_pin.sym} 1420 2000 0 0 {name=l238 sig_type=std_logic lab=nA1}
C {lab_pin.sym} 1460 2030 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 2000 0 0 {name=l240 sig_type=std_logic lab=vss}
T {keepers 0.3/0.5 um: weak, so the 1 um TGs fed by 2 um gates overwrite them in one clock phase (equal-size keepers could not be written)} 1500 2040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=MPAk1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2030 0 0 {name=l241 sig_type=std_logic lab=nA2}
C {lab_pin.sym} 1780 2000 0 0 {name=l242 sig_type=std_logic lab=nA1}
C {lab_pin.sym} 1820 1970 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 2000 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNAk2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l245 sig_type=std_logic lab=nA1}
C {lab_pin.sym} -20 2200 0 0 {name=l246 sig_type=std_logic lab=nA2}
C {lab_pin.sym} 20 2230 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2200 0 0 {name=MPAk2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2230 0 0 {name=l249 sig_type=std_logic lab=nA1}
C {lab_pin.sym} 340 2200 0 0 {name=l250 sig_type=std_logic lab=nA2}
C {lab_pin.sym} 380 2170 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2200 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2200 0 0 {name=MNArst l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2170 0 0 {name=l253 sig_type=std_logic lab=nA1}
C {lab_pin.sym} 700 2200 0 0 {name=l254 sig_type=std_logic lab=en_sb}
C {lab_pin.sym} 740 2230 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2200 0 0 {name=l256 sig_type=std_logic lab=vss}
T {reset: nA1 = 0 (I = 0) while en_s is low; ck_d is low then, so A's TGs are off} 780 2240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l257 sig_type=std_logic lab=nB1}
C {lab_pin.sym} -20 2400 0 0 {name=l258 sig_type=std_logic lab=ckb_d}
C {lab_pin.sym} 20 2430 0 0 {name=l259 sig_type=std_logic lab=Il}
C {lab_pin.sym} 20 2400 0 0 {name=l260 sig_type=std_logic lab=vss}
T {latch B: nB1 <- Il (= nA1, buffered) while ck_d is low} 60 2440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2400 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2430 0 0 {name=l261 sig_type=std_logic lab=nB1}
C {lab_pin.sym} 340 2400 0 0 {name=l262 sig_type=std_logic lab=ck_d}
C {lab_pin.sym} 380 2370 0 0 {name=l263 sig_type=std_logic lab=Il}
C {lab_pin.sym} 380 2400 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2400 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2370 0 0 {name=l265 sig_type=std_logic lab=nB2}
C {lab_pin.sym} 700 2400 0 0 {name=l266 sig_type=std_logic lab=ckb_d}
C {lab_pin.sym} 740 2430 0 0 {name=l267 sig_type=std_logic lab=Ibl}
C {lab_pin.sym} 740 2400 0 0 {name=l268 sig_type=std_logic lab=vss}
T {latch B: nB2 <- Ibl (= nA2, buffered)} 780 2440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2400 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2430 0 0 {name=l269 sig_type=std_logic lab=nB2}
C {lab_pin.sym} 1060 2400 0 0 {name=l270 sig_type=std_logic lab=ck_d}
C {lab_pin.sym} 1100 2370 0 0 {name=l271 sig_type=std_logic lab=Ibl}
C {lab_pin.sym} 1100 2400 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2400 0 0 {name=MNBk1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2370 0 0 {name=l273 sig_type=std_logic lab=nB2}
C {lab_pin.sym} 1420 2400 0 0 {name=l274 sig_type=std_logic lab=nB1}
C {lab_pin.sym} 1460 2430 0 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 2400 0 0 {name=l276 sig_type=std_logic lab=vss}
T {weak keepers of latch B} 1500 2440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2400 0 0 {name=MPBk1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2430 0 0 {name=l277 sig_type=std_logic lab=nB2}
C {lab_pin.sym} 1780 2400 0 0 {name=l278 sig_type=std_logic lab=nB1}
C {lab_pin.sym} 1820 2370 0 0 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 2400 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNBk2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l281 sig_type=std_logic lab=nB1}
C {lab_pin.sym} -20 2600 0 0 {name=l282 sig_type=std_logic lab=nB2}
C {lab_pin.sym} 20 2630 0 0 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2600 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2600 0 0 {name=MPBk2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2630 0 0 {name=l285 sig_type=std_logic lab=nB1}
C {lab_pin.sym} 340 2600 0 0 {name=l286 sig_type=std_logic lab=nB2}
C {lab_pin.sym} 380 2570 0 0 {name=l287 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2600 0 0 {name=l288 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MNbIa l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l289 sig_type=std_logic lab=Il}
C {lab_pin.sym} -20 2800 0 0 {name=l290 sig_type=std_logic lab=nA2}
C {lab_pin.sym} 20 2830 0 0 {name=l291 sig_type=std_logic lab=Il_bIx}
C {lab_pin.sym} 20 2800 0 0 {name=l292 sig_type=std_logic lab=vss}
T {Il = I (high while en_s is low); drives 2 NOR inputs} 60 2840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2800 0 0 {name=MNbIb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2770 0 0 {name=l293 sig_type=std_logic lab=Il_bIx}
C {lab_pin.sym} 340 2800 0 0 {name=l294 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 380 2830 0 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2800 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2800 0 0 {name=MPbIa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2830 0 0 {name=l297 sig_type=std_logic lab=Il}
C {lab_pin.sym} 700 2800 0 0 {name=l298 sig_type=std_logic lab=nA2}
C {lab_pin.sym} 740 2770 0 0 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 2800 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2800 0 0 {name=MPbIb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2830 0 0 {name=l301 sig_type=std_logic lab=Il}
C {lab_pin.sym} 1060 2800 0 0 {name=l302 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 1100 2770 0 0 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 2800 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2800 0 0 {name=MNbIba l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2770 0 0 {name=l305 sig_type=std_logic lab=Ibl}
C {lab_pin.sym} 1420 2800 0 0 {name=l306 sig_type=std_logic lab=nA1}
C {lab_pin.sym} 1460 2830 0 0 {name=l307 sig_type=std_logic lab=Ibl_bIbx}
C {lab_pin.sym} 1460 2800 0 0 {name=l308 sig_type=std_logic lab=vss}
T {Ibl = not I, same gate so I and Ib edges line up} 1500 2840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2800 0 0 {name=MNbIbb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2770 0 0 {name=l309 sig_type=std_logic lab=Ibl_bIbx}
C {lab_pin.sym} 1780 2800 0 0 {name=l310 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 1820 2830 0 0 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2800 0 0 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPbIba l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 0 {name=l313 sig_type=std_logic lab=Ibl}
C {lab_pin.sym} -20 3000 0 0 {name=l314 sig_type=std_logic lab=nA1}
C {lab_pin.sym} 20 2970 0 0 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3000 0 0 {name=l316 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 3000 0 0 {name=MPbIbb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3030 0 0 {name=l317 sig_type=std_logic lab=Ibl}
C {lab_pin.sym} 340 3000 0 0 {name=l318 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 380 2970 0 0 {name=l319 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 3000 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3000 0 0 {name=MNbQa l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2970 0 0 {name=l321 sig_type=std_logic lab=Ql}
C {lab_pin.sym} 700 3000 0 0 {name=l322 sig_type=std_logic lab=nB2}
C {lab_pin.sym} 740 3030 0 0 {name=l323 sig_type=std_logic lab=Ql_bQx}
C {lab_pin.sym} 740 3000 0 0 {name=l324 sig_type=std_logic lab=vss}
T {Ql = Q} 780 3040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3000 0 0 {name=MNbQb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2970 0 0 {name=l325 sig_type=std_logic lab=Ql_bQx}
C {lab_pin.sym} 1060 3000 0 0 {name=l326 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 1100 3030 0 0 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 3000 0 0 {name=l328 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 3000 0 0 {name=MPbQa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 3030 0 0 {name=l329 sig_type=std_logic lab=Ql}
C {lab_pin.sym} 1420 3000 0 0 {name=l330 sig_type=std_logic lab=nB2}
C {lab_pin.sym} 1460 2970 0 0 {name=l331 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 3000 0 0 {name=l332 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3000 0 0 {name=MPbQb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3030 0 0 {name=l333 sig_type=std_logic lab=Ql}
C {lab_pin.sym} 1780 3000 0 0 {name=l334 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 1820 2970 0 0 {name=l335 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 3000 0 0 {name=l336 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MNbQba l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l337 sig_type=std_logic lab=Qbl}
C {lab_pin.sym} -20 3200 0 0 {name=l338 sig_type=std_logic lab=nB1}
C {lab_pin.sym} 20 3230 0 0 {name=l339 sig_type=std_logic lab=Qbl_bQbx}
C {lab_pin.sym} 20 3200 0 0 {name=l340 sig_type=std_logic lab=vss}
T {Qbl = not Q} 60 3240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3200 0 0 {name=MNbQbb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3170 0 0 {name=l341 sig_type=std_logic lab=Qbl_bQbx}
C {lab_pin.sym} 340 3200 0 0 {name=l342 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 380 3230 0 0 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 3200 0 0 {name=l344 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3200 0 0 {name=MPbQba l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3230 0 0 {name=l345 sig_type=std_logic lab=Qbl}
C {lab_pin.sym} 700 3200 0 0 {name=l346 sig_type=std_logic lab=nB1}
C {lab_pin.sym} 740 3170 0 0 {name=l347 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 3200 0 0 {name=l348 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3200 0 0 {name=MPbQbb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 3230 0 0 {name=l349 sig_type=std_logic lab=Qbl}
C {lab_pin.sym} 1060 3200 0 0 {name=l350 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 1100 3170 0 0 {name=l351 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 3200 0 0 {name=l352 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MNp1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 0 {name=l353 sig_type=std_logic lab=p1}
C {lab_pin.sym} -20 3400 0 0 {name=l354 sig_type=std_logic lab=Il}
C {lab_pin.sym} 20 3430 0 0 {name=l355 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3400 0 0 {name=l356 sig_type=std_logic lab=vss}
T {p1 = Ib.Qb; 1u/4u: series PMOS rise slower than the NMOS fall, a gap of about 20 ps} 60 3440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3400 0 0 {name=MNp1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3370 0 0 {name=l357 sig_type=std_logic lab=p1}
C {lab_pin.sym} 340 3400 0 0 {name=l358 sig_type=std_logic lab=Ql}
C {lab_pin.sym} 380 3430 0 0 {name=l359 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 3400 0 0 {name=l360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3400 0 0 {name=MPp1a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3430 0 0 {name=l361 sig_type=std_logic lab=p1}
C {lab_pin.sym} 700 3400 0 0 {name=l362 sig_type=std_logic lab=Il}
C {lab_pin.sym} 740 3370 0 0 {name=l363 sig_type=std_logic lab=p1_p1x}
C {lab_pin.sym} 740 3400 0 0 {name=l364 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3400 0 0 {name=MPp1b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 3430 0 0 {name=l365 sig_type=std_logic lab=p1_p1x}
C {lab_pin.sym} 1060 3400 0 0 {name=l366 sig_type=std_logic lab=Ql}
C {lab_pin.sym} 1100 3370 0 0 {name=l367 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 3400 0 0 {name=l368 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3400 0 0 {name=MNp2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 3370 0 0 {name=l369 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 3400 0 0 {name=l370 sig_type=std_logic lab=Ibl}
C {lab_pin.sym} 1460 3430 0 0 {name=l371 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 3400 0 0 {name=l372 sig_type=std_logic lab=vss}
T {p2 = I.Qb} 1500 3440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3400 0 0 {name=MNp2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3370 0 0 {name=l373 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1780 3400 0 0 {name=l374 sig_type=std_logic lab=Ql}
C {lab_pin.sym} 1820 3430 0 0 {name=l375 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 3400 0 0 {name=l376 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MPp2a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 0 {name=l377 sig_type=std_logic lab=p2}
C {lab_pin.sym} -20 3600 0 0 {name=l378 sig_type=std_logic lab=Ibl}
C {lab_pin.sym} 20 3570 0 0 {name=l379 sig_type=std_logic lab=p2_p2x}
C {lab_pin.sym} 20 3600 0 0 {name=l380 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 3600 0 0 {name=MPp2b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3630 0 0 {name=l381 sig_type=std_logic lab=p2_p2x}
C {lab_pin.sym} 340 3600 0 0 {name=l382 sig_type=std_logic lab=Ql}
C {lab_pin.sym} 380 3570 0 0 {name=l383 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 3600 0 0 {name=l384 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3600 0 0 {name=MNp3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3570 0 0 {name=l385 sig_type=std_logic lab=p3}
C {lab_pin.sym} 700 3600 0 0 {name=l386 sig_type=std_logic lab=Ibl}
C {lab_pin.sym} 740 3630 0 0 {name=l387 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 3600 0 0 {name=l388 sig_type=std_logic lab=vss}
T {p3 = I.Q} 780 3640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3600 0 0 {name=MNp3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3570 0 0 {name=l389 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1060 3600 0 0 {name=l390 sig_type=std_logic lab=Qbl}
C {lab_pin.sym} 1100 3630 0 0 {name=l391 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 3600 0 0 {name=l392 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 3600 0 0 {name=MPp3a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 3630 0 0 {name=l393 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1420 3600 0 0 {name=l394 sig_type=std_logic lab=Ibl}
C {lab_pin.sym} 1460 3570 0 0 {name=l395 sig_type=std_logic lab=p3_p3x}
C {lab_pin.sym} 1460 3600 0 0 {name=l396 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3600 0 0 {name=MPp3b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3630 0 0 {name=l397 sig_type=std_logic lab=p3_p3x}
C {lab_pin.sym} 1780 3600 0 0 {name=l398 sig_type=std_logic lab=Qbl}
C {lab_pin.sym} 1820 3570 0 0 {name=l399 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 3600 0 0 {name=l400 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=MNp4a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 0 {name=l401 sig_type=std_logic lab=p4}
C {lab_pin.sym} -20 3800 0 0 {name=l402 sig_type=std_logic lab=Il}
C {lab_pin.sym} 20 3830 0 0 {name=l403 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3800 0 0 {name=l404 sig_type=std_logic lab=vss}
T {p4 = Ib.Q} 60 3840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3800 0 0 {name=MNp4b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3770 0 0 {name=l405 sig_type=std_logic lab=p4}
C {lab_pin.sym} 340 3800 0 0 {name=l406 sig_type=std_logic lab=Qbl}
C {lab_pin.sym} 380 3830 0 0 {name=l407 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 3800 0 0 {name=l408 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3800 0 0 {name=MPp4a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3830 0 0 {name=l409 sig_type=std_logic lab=p4}
C {lab_pin.sym} 700 3800 0 0 {name=l410 sig_type=std_logic lab=Il}
C {lab_pin.sym} 740 3770 0 0 {name=l411 sig_type=std_logic lab=p4_p4x}
C {lab_pin.sym} 740 3800 0 0 {name=l412 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3800 0 0 {name=MPp4b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 3830 0 0 {name=l413 sig_type=std_logic lab=p4_p4x}
C {lab_pin.sym} 1060 3800 0 0 {name=l414 sig_type=std_logic lab=Qbl}
C {lab_pin.sym} 1100 3770 0 0 {name=l415 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 3800 0 0 {name=l416 sig_type=std_logic lab=vdd}
