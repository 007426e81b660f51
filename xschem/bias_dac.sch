v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_dac: 6-bit current DAC with an offset, I_tail = I_u (code + 11), I_u = I_B/4 from a
constant-G_m reference (about 1.67 uA at tt, 27 C): at a fixed code a slice's G_m holds over temperature.
iref (10 uA) only starts the reference. Range 11 to 74 units a tail device.
The DAC current flows out of MD, a copy of one slice tail: vtail mirrors it 1:1 into
every tail of the 16 main slices and the replica.
vcm = 0.30 V at 1.2 V from an rppd divider (vdd/4), 30 uA, decoupled by 2 pF.} -900 -1100 0 0 0.3 0.3 {}
C {ipin.sym} -1100 -800 0 0 {name=p1 lab=iref}
C {ipin.sym} -1100 -760 0 0 {name=p2 lab=d0}
C {ipin.sym} -1100 -720 0 0 {name=p3 lab=d1}
C {ipin.sym} -1100 -680 0 0 {name=p4 lab=d2}
C {ipin.sym} -1100 -640 0 0 {name=p5 lab=d3}
C {ipin.sym} -1100 -600 0 0 {name=p6 lab=d4}
C {ipin.sym} -1100 -560 0 0 {name=p7 lab=d5}
C {iopin.sym} -1100 -520 0 0 {name=p8 lab=vtail}
C {opin.sym} -1100 -480 0 0 {name=p9 lab=vcm}
C {iopin.sym} -1100 -440 0 0 {name=p10 lab=vdd}
C {iopin.sym} -1100 -400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MD l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -800 0 0 {name=l1 lab=vtail}
C {lab_pin.sym} 20 -770 0 0 {name=l2 lab=vtail}
C {lab_pin.sym} 20 -830 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -800 0 0 {name=l4 lab=vdd}
T {vtail diode: the same W/L as a slice tail, so each tail carries the DAC current} 40 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -500 0 0 {name=MN2[3:0] l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 -500 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} -380 -530 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} -380 -470 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -380 -500 0 0 {name=l8 lab=vss}
T {MN2: the reference's diode, 4 repeated units (1/6 um, as every DAC unit):
I_u = I_B/4; L = 6 um for matching and output resistance} -360 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MK l=6u w=11u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 20 -530 0 0 {name=l10 lab=vtail}
C {lab_pin.sym} 20 -470 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -500 0 0 {name=l12 lab=vss}
T {offset k = 11 units, always on: sets the bottom of the range; with C_ref of 10 units it centres the
corners' codes (about 9 at fast_cold, 42 at slow_cold) so that a 3-sigma comparator offset stays inside 1..62} 40 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MU0 l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 320 -330 0 0 {name=l14 lab=n0}
C {lab_pin.sym} 320 -270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -300 0 0 {name=l16 lab=vss}
T {bit 0: 1 repeated unit(s), W/L = 1/6 um (1.6 % sigma each)} 340 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -500 0 0 {name=l17 lab=d0}
C {lab_pin.sym} 320 -530 0 0 {name=l18 lab=vtail}
C {lab_pin.sym} 320 -470 0 0 {name=l19 lab=n0}
C {lab_pin.sym} 320 -500 0 0 {name=l20 lab=vss}
T {bit switch: 2/0.13 um drops under 40 mV at 40 uA} 340 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MU1[1:0] l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 720 -330 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 720 -270 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 720 -300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -500 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -500 0 0 {name=l25 lab=d1}
C {lab_pin.sym} 720 -530 0 0 {name=l26 lab=vtail}
C {lab_pin.sym} 720 -470 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 720 -500 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MU2[3:0] l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 1120 -330 0 0 {name=l30 lab=n2}
C {lab_pin.sym} 1120 -270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1120 -300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -500 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -500 0 0 {name=l33 lab=d2}
C {lab_pin.sym} 1120 -530 0 0 {name=l34 lab=vtail}
C {lab_pin.sym} 1120 -470 0 0 {name=l35 lab=n2}
C {lab_pin.sym} 1120 -500 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MU3[7:0] l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 1520 -330 0 0 {name=l38 lab=n3}
C {lab_pin.sym} 1520 -270 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1520 -300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -500 0 0 {name=MS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -500 0 0 {name=l41 lab=d3}
C {lab_pin.sym} 1520 -530 0 0 {name=l42 lab=vtail}
C {lab_pin.sym} 1520 -470 0 0 {name=l43 lab=n3}
C {lab_pin.sym} 1520 -500 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -300 0 0 {name=MU4[15:0] l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -300 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 1920 -330 0 0 {name=l46 lab=n4}
C {lab_pin.sym} 1920 -270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1920 -300 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -500 0 0 {name=MS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -500 0 0 {name=l49 lab=d4}
C {lab_pin.sym} 1920 -530 0 0 {name=l50 lab=vtail}
C {lab_pin.sym} 1920 -470 0 0 {name=l51 lab=n4}
C {lab_pin.sym} 1920 -500 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -300 0 0 {name=MU5[31:0] l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -300 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} 2320 -330 0 0 {name=l54 lab=n5}
C {lab_pin.sym} 2320 -270 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2320 -300 0 0 {name=l56 lab=vss}
T {bit 5: 32 repeated unit(s), W/L = 1/6 um (1.6 % sigma each)} 2340 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -500 0 0 {name=MS5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -500 0 0 {name=l57 lab=d5}
C {lab_pin.sym} 2320 -530 0 0 {name=l58 lab=vtail}
C {lab_pin.sym} 2320 -470 0 0 {name=l59 lab=n5}
C {lab_pin.sym} 2320 -500 0 0 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} -700 -300 0 0 {name=RT w=0.5u l=28.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -330 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -700 -270 0 0 {name=l62 lab=vcm}
T {30 kohm (57 squares)} -670 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -150 0 0 {name=RB w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -180 0 0 {name=l63 lab=vcm}
C {lab_pin.sym} -700 -120 0 0 {name=l64 lab=vss}
T {10 kohm (19 squares): vcm = vdd/4} -670 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -150 0 0 {name=MCV[1:0] l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -150 0 0 {name=l65 lab=vcm}
C {lab_pin.sym} -480 -180 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} -480 -150 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} -480 -120 0 0 {name=l148 lab=vdd}
T {vcm decoupling: 2 PMOS capacitors of 10/10 um, about 1.1 pF each (inverted: gate at vcm, channel at vdd); no ratio rests on it, so no MIM} -470 -190 0 0 0.2 0.2 {}
C {capa.sym} -300 -150 0 0 {name=CW value=150f}
T {wire estimate: vtail strap to 17 slices} -270 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -180 0 0 {name=l67 lab=vtail}
C {lab_pin.sym} -300 -120 0 0 {name=l68 lab=vss}
T {constant-G_m reference (beta multiplier, K = 9): gm(MP1) = c/R_B. MP1 is one finger of a slice
input and R_B is 10 units of the slice's XRD (17.4 kohm), so at a fixed code a slice's G_m follows 1/R_B.
I_B 6.7 uA at tt, 27 C (bias_dac alone at code 28). MP1 runs at under half the slices' density (1.2 against about 3 uA/um) and
K = 9 rather than 4: both tilt I_B up with temperature and take back most of rppd's own 1.5 % rise.} -3400 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -3100 -800 0 0 {name=MP1 l=0.35u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -3120 -800 0 0 {name=l101 lab=vbp}
C {lab_pin.sym} -3080 -770 0 0 {name=l102 lab=vbp}
C {lab_pin.sym} -3080 -830 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} -3080 -800 0 0 {name=l104 lab=vdd}
T {1 finger of a slice input} -3080 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2700 -700 0 0 {name=MP2[8:0] l=0.35u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2720 -700 0 0 {name=l105 lab=vbp}
C {lab_pin.sym} -2680 -670 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} -2680 -730 0 0 {name=l107 lab=sr}
C {lab_pin.sym} -2680 -700 0 0 {name=l108 lab=sr}
T {9 repeated fingers; body at its source, as the slice's} -2680 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -2300 -900 0 0 {name=RB0 w=1u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -2300 -930 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} -2300 -870 0 0 {name=l110 lab=r1}
C {sg13g2_pr/rppd.sym} -2190 -900 0 0 {name=RB1 w=1u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -2190 -930 0 0 {name=l111 lab=r1}
C {lab_pin.sym} -2190 -870 0 0 {name=l112 lab=r2}
C {sg13g2_pr/rppd.sym} -2080 -900 0 0 {name=RB2 w=1u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -2080 -930 0 0 {name=l113 lab=r2}
C {lab_pin.sym} -2080 -870 0 0 {name=l114 lab=r3}
C {sg13g2_pr/rppd.sym} -1970 -900 0 0 {name=RB3 w=1u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1970 -930 0 0 {name=l115 lab=r3}
C {lab_pin.sym} -1970 -870 0 0 {name=l116 lab=r4}
C {sg13g2_pr/rppd.sym} -1860 -900 0 0 {name=RB4 w=1u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1860 -930 0 0 {name=l117 lab=r4}
C {lab_pin.sym} -1860 -870 0 0 {name=l118 lab=r5}
C {sg13g2_pr/rppd.sym} -1750 -900 0 0 {name=RB5 w=1u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1750 -930 0 0 {name=l119 lab=r5}
C {lab_pin.sym} -1750 -870 0 0 {name=l120 lab=r6}
C {sg13g2_pr/rppd.sym} -1640 -900 0 0 {name=RB6 w=1u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1640 -930 0 0 {name=l121 lab=r6}
C {lab_pin.sym} -1640 -870 0 0 {name=l122 lab=r7}
C {sg13g2_pr/rppd.sym} -1530 -900 0 0 {name=RB7 w=1u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1530 -930 0 0 {name=l123 lab=r7}
C {lab_pin.sym} -1530 -870 0 0 {name=l124 lab=r8}
C {sg13g2_pr/rppd.sym} -1420 -900 0 0 {name=RB8 w=1u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1420 -930 0 0 {name=l125 lab=r8}
C {lab_pin.sym} -1420 -870 0 0 {name=l126 lab=r9}
C {sg13g2_pr/rppd.sym} -1310 -900 0 0 {name=RB9 w=1u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1310 -930 0 0 {name=l127 lab=r9}
C {lab_pin.sym} -1310 -870 0 0 {name=l128 lab=sr}
T {R_B: 10 units in series from vdd to sr, each a slice's XRD} -2300 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -3100 -500 0 0 {name=MN1[3:0] l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -3120 -500 0 0 {name=l131 lab=vbn}
C {lab_pin.sym} -3080 -530 0 0 {name=l132 lab=vbp}
C {lab_pin.sym} -3080 -470 0 0 {name=l133 lab=vss}
C {lab_pin.sym} -3080 -500 0 0 {name=l134 lab=vss}
T {MN1 = MN2: 4 units each, equal currents} -3080 -560 0 0 0.2 0.2 {}
T {start-up: while vbn is low, iref flows through MX into MN2, so the tails come up in a supply
ramp as early as from a flat iref. Running, MSN sinks more than iref at every corner and holds
iref's node at 35 to 75 mV, below vbn: MX is off.} -3400 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -3100 -200 0 0 {name=MX l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -3120 -200 0 0 {name=l135 lab=iref}
C {lab_pin.sym} -3080 -230 0 0 {name=l136 lab=iref}
C {lab_pin.sym} -3080 -170 0 0 {name=l137 lab=vbn}
C {lab_pin.sym} -3080 -200 0 0 {name=l138 lab=vss}
T {iref into vbn while MSN is off} -3080 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2800 -200 0 0 {name=MSN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2820 -200 0 0 {name=l139 lab=vbn}
C {lab_pin.sym} -2780 -230 0 0 {name=l140 lab=iref}
C {lab_pin.sym} -2780 -170 0 0 {name=l141 lab=vss}
C {lab_pin.sym} -2780 -200 0 0 {name=l142 lab=vss}
T {sense: 24 times the W/L of a unit} -2780 -260 0 0 0.2 0.2 {}
C {capa.sym} -2200 -200 0 0 {name=CWN value=20f}
C {lab_pin.sym} -2200 -230 0 0 {name=l143 lab=vbn}
C {lab_pin.sym} -2200 -170 0 0 {name=l144 lab=vss}
C {capa.sym} -2100 -200 0 0 {name=CWP value=10f}
C {lab_pin.sym} -2100 -230 0 0 {name=l145 lab=vbp}
C {lab_pin.sym} -2100 -170 0 0 {name=l146 lab=vss}
T {wire estimates: vbn and vbp} -2200 -260 0 0 0.2 0.2 {}
