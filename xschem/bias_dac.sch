v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_dac: 6-bit current DAC with an offset, I_tail = I_u (code + 14), I_u = iref/7 = 1.43 uA.
Range 20 uA (code 0) to 110 uA (code 63) a tail device; tt calibrates near 55 uA (code about 24);
slow_hot needs about 99 uA (code about 55) and fast_cold about 33 uA (code about 9).
The DAC current flows out of MD, a copy of one slice tail: vtail mirrors it 1:1 into
every tail of the 16 main slices and the replica.
vcm = 0.30 V at 1.2 V from an rppd divider (vdd/4), 30 uA, decoupled by 2 pF.} -900 -1000 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -500 0 0 {name=MR l=6u w=7u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 -500 0 0 {name=l5 lab=iref}
C {lab_pin.sym} -380 -530 0 0 {name=l6 lab=iref}
C {lab_pin.sym} -380 -470 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -380 -500 0 0 {name=l8 lab=vss}
T {reference diode: 7 unit widths, 1.43 uA a unit from iref = 10 uA;
L = 6 um for matching and output resistance (one wide device: only the range depends on it)} -360 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MK l=6u w=14u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 20 -530 0 0 {name=l10 lab=vtail}
C {lab_pin.sym} 20 -470 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -500 0 0 {name=l12 lab=vss}
T {offset k = 14 units, always on: sets the bottom of the range (0.36x of typical)} 40 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MU0 l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l13 lab=iref}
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
C {lab_pin.sym} 680 -300 0 0 {name=l21 lab=iref}
C {lab_pin.sym} 720 -330 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 720 -270 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 720 -300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -500 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -500 0 0 {name=l25 lab=d1}
C {lab_pin.sym} 720 -530 0 0 {name=l26 lab=vtail}
C {lab_pin.sym} 720 -470 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 720 -500 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MU2[3:0] l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l29 lab=iref}
C {lab_pin.sym} 1120 -330 0 0 {name=l30 lab=n2}
C {lab_pin.sym} 1120 -270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1120 -300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -500 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -500 0 0 {name=l33 lab=d2}
C {lab_pin.sym} 1120 -530 0 0 {name=l34 lab=vtail}
C {lab_pin.sym} 1120 -470 0 0 {name=l35 lab=n2}
C {lab_pin.sym} 1120 -500 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MU3[7:0] l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l37 lab=iref}
C {lab_pin.sym} 1520 -330 0 0 {name=l38 lab=n3}
C {lab_pin.sym} 1520 -270 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1520 -300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -500 0 0 {name=MS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -500 0 0 {name=l41 lab=d3}
C {lab_pin.sym} 1520 -530 0 0 {name=l42 lab=vtail}
C {lab_pin.sym} 1520 -470 0 0 {name=l43 lab=n3}
C {lab_pin.sym} 1520 -500 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -300 0 0 {name=MU4[15:0] l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -300 0 0 {name=l45 lab=iref}
C {lab_pin.sym} 1920 -330 0 0 {name=l46 lab=n4}
C {lab_pin.sym} 1920 -270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1920 -300 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -500 0 0 {name=MS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -500 0 0 {name=l49 lab=d4}
C {lab_pin.sym} 1920 -530 0 0 {name=l50 lab=vtail}
C {lab_pin.sym} 1920 -470 0 0 {name=l51 lab=n4}
C {lab_pin.sym} 1920 -500 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -300 0 0 {name=MU5[31:0] l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -300 0 0 {name=l53 lab=iref}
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
C {sg13g2_pr/cap_cmim.sym} -500 -150 0 0 {name=CV[1:0] model=cap_cmim w=25.5u l=25.5u m=1 spiceprefix=X}
C {lab_pin.sym} -500 -180 0 0 {name=l65 lab=vcm}
C {lab_pin.sym} -500 -120 0 0 {name=l66 lab=vss}
T {2 units of 0.98 pF: vcm decoupling} -470 -190 0 0 0.2 0.2 {}
C {capa.sym} -300 -150 0 0 {name=CW value=150f}
T {wire estimate: vtail strap to 17 slices} -270 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -180 0 0 {name=l67 lab=vtail}
C {lab_pin.sym} -300 -120 0 0 {name=l68 lab=vss}
