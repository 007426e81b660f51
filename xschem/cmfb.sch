v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: continuous-time common-mode feedback. Four rhigh resistors average s1..s4 into sc;
a degenerated PMOS pair compares sc with vcm; the NMOS mirror output drives vctl, the gate
of the gm slices' NMOS loads (sc up -> vctl up -> loads sink more -> sc down).
Compensation: the sensed nodes' capacitance integrates; RZ-CZ at vctl adds the zero
(about 0.9 MHz) of a PI loop, so the DC gain (about 60) holds the CM within a few mV.
Speed: each code step of the calibration moves the slices' tails by up to a third, and
vctl must follow by up to 0.1 V; 36 uA into 30 pF slews 1.2 V/us, and the error left by
the proportional gain decays with RZ CZ = 0.18 us, so the b nodes are back near vcm
before done (at 9 uA into 60 pF they were still 0.1 V off at done).
Self-biased: MB and RB set about 36 uA at 1.2 V; no other state exists, so it always starts.} -700 -760 0 0 0.3 0.3 {}
C {ipin.sym} -900 -500 0 0 {name=p1 lab=s1}
C {ipin.sym} -900 -460 0 0 {name=p2 lab=s2}
C {ipin.sym} -900 -420 0 0 {name=p3 lab=s3}
C {ipin.sym} -900 -380 0 0 {name=p4 lab=s4}
C {ipin.sym} -900 -340 0 0 {name=p5 lab=vcm}
C {opin.sym} -900 -300 0 0 {name=p6 lab=vctl}
C {iopin.sym} -900 -260 0 0 {name=p7 lab=vdd}
C {iopin.sym} -900 -220 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rhigh.sym} -600 -400 0 0 {name=RS1 w=0.5u l=73.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {sense: 200 kohm each (147 squares of rhigh); loads a b node by 1/20 of its 10 kohm r_out} -640 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} -600 -430 0 0 {name=l1 lab=s1}
C {lab_pin.sym} -600 -370 0 0 {name=l2 lab=sc}
C {sg13g2_pr/rhigh.sym} -500 -400 0 0 {name=RS2 w=0.5u l=73.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -430 0 0 {name=l3 lab=s2}
C {lab_pin.sym} -500 -370 0 0 {name=l4 lab=sc}
C {sg13g2_pr/rhigh.sym} -400 -400 0 0 {name=RS3 w=0.5u l=73.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -430 0 0 {name=l5 lab=s3}
C {lab_pin.sym} -400 -370 0 0 {name=l6 lab=sc}
C {sg13g2_pr/rhigh.sym} -300 -400 0 0 {name=RS4 w=0.5u l=73.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -430 0 0 {name=l7 lab=s4}
C {lab_pin.sym} -300 -370 0 0 {name=l8 lab=sc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MB l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias diode: I = (vdd - Vsg)/RB, about 36 uA; W = 16 um keeps Vsg near 0.6 V} 60 -640 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -600 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 20 -630 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -570 0 0 {name=l11 lab=nb}
C {lab_pin.sym} 20 -600 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/rhigh.sym} -100 -520 0 0 {name=RB w=1u l=11u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {15 kohm: 11 squares of 1 um rhigh} -80 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -550 0 0 {name=l13 lab=nb}
C {lab_pin.sym} -100 -490 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MT1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {split tails mirror MB 1:1 (36 uA each)} 260 -640 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -600 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 220 -630 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 220 -570 0 0 {name=l17 lab=t1}
C {lab_pin.sym} 220 -600 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=MT2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -600 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 520 -630 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 520 -570 0 0 {name=l21 lab=t2}
C {lab_pin.sym} 520 -600 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/rhigh.sym} 350 -530 0 0 {name=RD w=1u l=7.35u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {degeneration 10 kohm: gm of the pair about 0.14 mS, so the
mid-band gain gm RZ is near 0.85} 380 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 -560 0 0 {name=l23 lab=t1}
C {lab_pin.sym} 350 -500 0 0 {name=l24 lab=t2}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -420 0 0 {name=M1 l=1u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pair, inputs near 0.3 V: PMOS, 32/1 um: the same current density as 16/0.5 um and twice
the output resistance, so vctl's swing across the codes costs less input offset} 260 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -420 0 0 {name=l25 lab=sc}
C {lab_pin.sym} 220 -450 0 0 {name=l26 lab=t1}
C {lab_pin.sym} 220 -390 0 0 {name=l27 lab=d1}
C {lab_pin.sym} 220 -420 0 0 {name=l28 lab=t1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -420 0 0 {name=M2 l=1u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -420 0 0 {name=l29 lab=vcm}
C {lab_pin.sym} 520 -450 0 0 {name=l30 lab=t2}
C {lab_pin.sym} 520 -390 0 0 {name=l31 lab=vctl}
C {lab_pin.sym} 520 -420 0 0 {name=l32 lab=t2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -260 0 0 {name=M3 l=4u w=8.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror, 8.7/4 um: vctl runs from 0.40 V (code 9, fast_cold) to 0.61 V (code 55, slow_hot), and the b nodes' CM error follows vctl - V(d1); this W splits that error evenly between the two ends (whole: 11/4 um gave 5.9 and 10.5 mV, 6.6/4 um 10.1 and 5.5 mV at fast_cold and slow_hot)} 260 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -260 0 0 {name=l33 lab=d1}
C {lab_pin.sym} 220 -290 0 0 {name=l34 lab=d1}
C {lab_pin.sym} 220 -230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 -260 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -260 0 0 {name=M4 l=4u w=8.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -260 0 0 {name=l37 lab=d1}
C {lab_pin.sym} 520 -290 0 0 {name=l38 lab=vctl}
C {lab_pin.sym} 520 -230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 -260 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=RZ w=1u l=22.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {PI zero: RZ = 6 kohm with CZ = 30 pF puts it near 0.9 MHz;
RZ with the load gates (about 1.5 pF) leaves the next pole near 18 MHz,
above the 3 MHz crossing with the switches off (PM 66 to 73 deg at the corners)} 730 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -330 0 0 {name=l41 lab=vctl}
C {lab_pin.sym} 700 -270 0 0 {name=l42 lab=z}
C {sg13g2_pr/cap_cmim.sym} 700 -160 0 0 {name=CZ[7:0] model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
T {8 x 3.75 pF: one MIM may not exceed 5,625 um2} 730 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -190 0 0 {name=l43 lab=z}
C {lab_pin.sym} 700 -130 0 0 {name=l44 lab=vss}
