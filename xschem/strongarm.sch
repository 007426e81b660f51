v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm: PMOS-input StrongARM latch (inputs near vcm = 0.3 V) and an SR latch of NOR gates.
clk high evaluates; clk low resets X, Y, P, Q to vss, and the SR latch holds the last decision.
outp is high when inp > inn (the X side rises first when inp is lower).} -900 -1100 0 0 0.3 0.3 {}
C {ipin.sym} -1100 -800 0 0 {name=p1 lab=inp}
C {ipin.sym} -1100 -760 0 0 {name=p2 lab=inn}
C {ipin.sym} -1100 -720 0 0 {name=p3 lab=clk}
C {opin.sym} -1100 -680 0 0 {name=p4 lab=outp}
C {opin.sym} -1100 -640 0 0 {name=p5 lab=outn}
C {iopin.sym} -1100 -600 0 0 {name=p6 lab=vdd}
C {iopin.sym} -1100 -560 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -700 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -700 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -580 -670 0 0 {name=l2 lab=clkb}
C {lab_pin.sym} -580 -730 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -580 -700 0 0 {name=l4 lab=vdd}
T {clock inverter} -560 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -550 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 -550 0 0 {name=l5 lab=clk}
C {lab_pin.sym} -580 -580 0 0 {name=l6 lab=clkb}
C {lab_pin.sym} -580 -520 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -580 -550 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MT l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -800 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 20 -770 0 0 {name=l10 lab=t}
C {lab_pin.sym} 20 -830 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -800 0 0 {name=l12 lab=vdd}
T {tail switch: on while clk is high} 40 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -650 0 0 {name=M1 l=0.4u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -650 0 0 {name=l13 lab=inp}
C {lab_pin.sym} -180 -620 0 0 {name=l14 lab=p}
C {lab_pin.sym} -180 -680 0 0 {name=l15 lab=t}
C {lab_pin.sym} -180 -650 0 0 {name=l16 lab=vdd}
T {input pair 24/0.4 um: offset 1.0 mV sigma (kit delvto), so 3 sigma moves each chopped search by under 3 LSB; chopping cancels it} -160 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -650 0 0 {name=M2 l=0.4u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -650 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 220 -620 0 0 {name=l18 lab=q}
C {lab_pin.sym} 220 -680 0 0 {name=l19 lab=t}
C {lab_pin.sym} 220 -650 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -500 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -500 0 0 {name=l21 lab=y}
C {lab_pin.sym} -180 -470 0 0 {name=l22 lab=x}
C {lab_pin.sym} -180 -530 0 0 {name=l23 lab=p}
C {lab_pin.sym} -180 -500 0 0 {name=l24 lab=vdd}
T {cross-coupled PMOS} -160 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l25 lab=x}
C {lab_pin.sym} 220 -470 0 0 {name=l26 lab=y}
C {lab_pin.sym} 220 -530 0 0 {name=l27 lab=q}
C {lab_pin.sym} 220 -500 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -350 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -350 0 0 {name=l29 lab=y}
C {lab_pin.sym} -180 -380 0 0 {name=l30 lab=x}
C {lab_pin.sym} -180 -320 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -180 -350 0 0 {name=l32 lab=vss}
T {cross-coupled NMOS} -160 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -350 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -350 0 0 {name=l33 lab=x}
C {lab_pin.sym} 220 -380 0 0 {name=l34 lab=y}
C {lab_pin.sym} 220 -320 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 -350 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -350 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -350 0 0 {name=l37 lab=clkb}
C {lab_pin.sym} -480 -380 0 0 {name=l38 lab=x}
C {lab_pin.sym} -480 -320 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -480 -350 0 0 {name=l40 lab=vss}
T {reset switches (clk low)} -460 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -350 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -350 0 0 {name=l41 lab=clkb}
C {lab_pin.sym} 520 -380 0 0 {name=l42 lab=y}
C {lab_pin.sym} 520 -320 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 520 -350 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -500 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -500 0 0 {name=l45 lab=clkb}
C {lab_pin.sym} -480 -530 0 0 {name=l46 lab=p}
C {lab_pin.sym} -480 -470 0 0 {name=l47 lab=vss}
C {lab_pin.sym} -480 -500 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -500 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -500 0 0 {name=l49 lab=clkb}
C {lab_pin.sym} 520 -530 0 0 {name=l50 lab=q}
C {lab_pin.sym} 520 -470 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 520 -500 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=MA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -700 0 0 {name=l53 lab=x}
C {lab_pin.sym} 920 -670 0 0 {name=l54 lab=a1}
C {lab_pin.sym} 920 -730 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 920 -700 0 0 {name=l56 lab=vdd}
T {SR latch: two NOR2 gates (series PMOS twice as wide)} 940 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=MA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -600 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 920 -570 0 0 {name=l58 lab=outp}
C {lab_pin.sym} 920 -630 0 0 {name=l59 lab=a1}
C {lab_pin.sym} 920 -600 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -450 0 0 {name=MA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -450 0 0 {name=l61 lab=x}
C {lab_pin.sym} 920 -480 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 920 -420 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 920 -450 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -450 0 0 {name=MA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -450 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 1120 -480 0 0 {name=l66 lab=outp}
C {lab_pin.sym} 1120 -420 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1120 -450 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -700 0 0 {name=MB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -700 0 0 {name=l69 lab=y}
C {lab_pin.sym} 1420 -670 0 0 {name=l70 lab=b1}
C {lab_pin.sym} 1420 -730 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1420 -700 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -600 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 1420 -570 0 0 {name=l74 lab=outn}
C {lab_pin.sym} 1420 -630 0 0 {name=l75 lab=b1}
C {lab_pin.sym} 1420 -600 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -450 0 0 {name=MB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -450 0 0 {name=l77 lab=y}
C {lab_pin.sym} 1420 -480 0 0 {name=l78 lab=outn}
C {lab_pin.sym} 1420 -420 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1420 -450 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -450 0 0 {name=MB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -450 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 1620 -480 0 0 {name=l82 lab=outn}
C {lab_pin.sym} 1620 -420 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1620 -450 0 0 {name=l84 lab=vss}
