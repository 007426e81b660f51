v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: continuous-time common-mode feedback. Four rhigh resistors average s1..s4 into sc;
a degenerated PMOS pair compares sc with vcm and folds into NMOS cascodes; a PMOS cascode
mirror closes the output, vctl, the gate of the gm slices' NMOS loads (sc up -> vctl up ->
loads sink more -> sc down).
Gain: vctl runs from 0.40 V (code 9, fast_cold) to 0.62 V (code 55, slow_hot); the folded
cascode holds a DC gain near 150, so that swing costs about 1 mV at the input (the simple
five-transistor stage, gain about 20, let it cost 9 mV).
Compensation: the sensed nodes' capacitance integrates; RZ-CZ at vctl adds the zero
(about 0.9 MHz) of a PI loop.
Speed: each code step of the calibration moves the slices' tails by up to a third, and
vctl must follow by up to 0.1 V; the output sources or sinks up to the sinks' 54 uA, so it
slews CZ (30 pF) at about 1.8 V/us, and the error left by the proportional gain decays with
RZ CZ = 0.18 us.
Self-biased: MB and RB set about 36 uA at 1.2 V; no other state exists, so it always starts.
Start-up: half of CZ sits on vdd, so a supply ramp carries vctl to about vdd/2.} -700 -900 0 0 0.3 0.3 {}
C {ipin.sym} -900 -500 0 0 {name=p1 lab=s1}
C {ipin.sym} -900 -460 0 0 {name=p2 lab=s2}
C {ipin.sym} -900 -420 0 0 {name=p3 lab=s3}
C {ipin.sym} -900 -380 0 0 {name=p4 lab=s4}
C {ipin.sym} -900 -340 0 0 {name=p5 lab=vcm}
C {opin.sym} -900 -300 0 0 {name=p6 lab=vctl}
C {iopin.sym} -900 -260 0 0 {name=p7 lab=vdd}
C {iopin.sym} -900 -220 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rhigh.sym} -600 -400 0 0 {name=RS1 w=0.5u l=73.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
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
T {sense: 200 kohm each (147 squares of rhigh); loads a b node by 1/20 of its 10 kohm r_out} -640 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MB l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -700 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 20 -730 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -670 0 0 {name=l11 lab=nb}
C {lab_pin.sym} 20 -700 0 0 {name=l12 lab=vdd}
T {bias diode: I = (vdd - Vsg)/RB, about 36 uA; W = 16 um keeps Vsg near 0.6 V} 60 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -100 -620 0 0 {name=RB w=1u l=11u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -650 0 0 {name=l13 lab=nb}
C {lab_pin.sym} -100 -590 0 0 {name=l14 lab=vss}
T {15 kohm: 11 squares of 1 um rhigh} -80 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=MT1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -700 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 220 -730 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 220 -670 0 0 {name=l17 lab=t1}
C {lab_pin.sym} 220 -700 0 0 {name=l18 lab=vdd}
T {split tails mirror MB 1:1 (36 uA each)} 260 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -700 0 0 {name=MT2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -700 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 520 -730 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 520 -670 0 0 {name=l21 lab=t2}
C {lab_pin.sym} 520 -700 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/rhigh.sym} 350 -630 0 0 {name=RD w=1u l=7.35u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 -660 0 0 {name=l23 lab=t1}
C {lab_pin.sym} 350 -600 0 0 {name=l24 lab=t2}
T {degeneration 10 kohm: G_m of the pair about 0.13 mS, so the mid-band gain G_m RZ is near 0.8} 380 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -520 0 0 {name=M1 l=1u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -520 0 0 {name=l25 lab=sc}
C {lab_pin.sym} 220 -550 0 0 {name=l26 lab=t1}
C {lab_pin.sym} 220 -490 0 0 {name=l27 lab=f1}
C {lab_pin.sym} 220 -520 0 0 {name=l28 lab=t1}
T {pair, inputs near 0.3 V: PMOS 32/1 um, own wells tied to the sources; the drains fold at about 0.2 V} 260 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -520 0 0 {name=M2 l=1u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -520 0 0 {name=l29 lab=vcm}
C {lab_pin.sym} 520 -550 0 0 {name=l30 lab=t2}
C {lab_pin.sym} 520 -490 0 0 {name=l31 lab=f2}
C {lab_pin.sym} 520 -520 0 0 {name=l32 lab=t2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=MBX l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -700 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 820 -730 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 820 -670 0 0 {name=l35 lab=nbc}
C {lab_pin.sym} 820 -700 0 0 {name=l36 lab=vdd}
T {1.5 x MB (54 uA) for the sinks' diode} 860 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -600 0 0 {name=RBC w=1u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -630 0 0 {name=l37 lab=nbc}
C {lab_pin.sym} 800 -570 0 0 {name=l38 lab=nd}
T {3.7 kohm: the cascode gates sit I RBC (about 0.2 V) above the sinks' gates, so the folding nodes stay near 0.2 V at every corner} 830 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -480 0 0 {name=MND l=4u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -480 0 0 {name=l39 lab=nd}
C {lab_pin.sym} 820 -510 0 0 {name=l40 lab=nd}
C {lab_pin.sym} 820 -450 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 820 -480 0 0 {name=l42 lab=vss}
T {sink diode, the same W/L as MS1, MS2} 860 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=MS1 l=4u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -160 0 0 {name=l43 lab=nd}
C {lab_pin.sym} 220 -190 0 0 {name=l44 lab=f1}
C {lab_pin.sym} 220 -130 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 220 -160 0 0 {name=l46 lab=vss}
T {sinks 54 uA: the pair's 36 uA and 18 uA for the cascode branch; L = 4 um for r_out and matching} 260 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -160 0 0 {name=MS2 l=4u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -160 0 0 {name=l47 lab=nd}
C {lab_pin.sym} 520 -190 0 0 {name=l48 lab=f2}
C {lab_pin.sym} 520 -130 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 520 -160 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -280 0 0 {name=MC1 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -280 0 0 {name=l51 lab=nbc}
C {lab_pin.sym} 220 -310 0 0 {name=l52 lab=a}
C {lab_pin.sym} 220 -250 0 0 {name=l53 lab=f1}
C {lab_pin.sym} 220 -280 0 0 {name=l54 lab=vss}
T {NMOS cascodes: vctl may fall to 0.40 V (fast_cold, code 9) with 0.1 V across them} 260 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -280 0 0 {name=MC2 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -280 0 0 {name=l55 lab=nbc}
C {lab_pin.sym} 520 -310 0 0 {name=l56 lab=vctl}
C {lab_pin.sym} 520 -250 0 0 {name=l57 lab=f2}
C {lab_pin.sym} 520 -280 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -880 0 0 {name=MP3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -880 0 0 {name=l59 lab=pg}
C {lab_pin.sym} 220 -910 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 220 -850 0 0 {name=l61 lab=x5}
C {lab_pin.sym} 220 -880 0 0 {name=l62 lab=vdd}
T {mirror 8/1 um: small gates keep its pole near 150 MHz (16/2 um cost 2 deg of phase margin at fast_cold)} 260 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -880 0 0 {name=MP4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -880 0 0 {name=l63 lab=pg}
C {lab_pin.sym} 520 -910 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 520 -850 0 0 {name=l65 lab=x6}
C {lab_pin.sym} 520 -880 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=MP3C l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -800 0 0 {name=l67 lab=a}
C {lab_pin.sym} 220 -830 0 0 {name=l68 lab=x5}
C {lab_pin.sym} 220 -770 0 0 {name=l69 lab=pg}
C {lab_pin.sym} 220 -800 0 0 {name=l70 lab=x5}
T {PMOS cascodes, own wells; self-biased through RCP} 260 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -800 0 0 {name=MP4C l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -800 0 0 {name=l71 lab=a}
C {lab_pin.sym} 520 -830 0 0 {name=l72 lab=x6}
C {lab_pin.sym} 520 -770 0 0 {name=l73 lab=vctl}
C {lab_pin.sym} 520 -800 0 0 {name=l74 lab=x6}
C {sg13g2_pr/rhigh.sym} 80 -760 0 0 {name=RCP w=1u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -790 0 0 {name=l75 lab=pg}
C {lab_pin.sym} 80 -730 0 0 {name=l76 lab=a}
T {5.4 kohm: I RCP (about 0.1 V) keeps MP3, MP4 saturated} 100 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=RZ w=1u l=22.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 0 0 {name=l77 lab=vctl}
C {lab_pin.sym} 700 -270 0 0 {name=l78 lab=z}
T {PI zero: RZ = 6 kohm with CZ = 30 pF puts it near 0.9 MHz;
RZ with the load gates (about 1.5 pF) leaves the next pole near 18 MHz} 730 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=CZP[1:0] l=5u w=130u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -160 0 0 {name=l79 lab=z}
C {lab_pin.sym} 720 -190 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 720 -130 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 720 -160 0 0 {name=l84 lab=vdd}
T {CZ, MOS in inversion, 2 + 2 units of 130/5 um (10 fingers), about 11 fF/um2: 30 pF.
z sits at 0.45 to 0.62 V, so the PMOS half (on vdd) and the NMOS half (on vss)
each see 0.5 V or more of gate drive} 730 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -160 0 0 {name=CZN[1:0] l=5u w=130u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -160 0 0 {name=l81 lab=z}
C {lab_pin.sym} 1020 -190 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1020 -130 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1020 -160 0 0 {name=l86 lab=vss}
T {half of CZ on vdd: from a supply ramp z rides at vdd/2,
near its final 0.40 to 0.62 V, so vctl need not slew 30 pF up from 0} 1030 -200 0 0 0.2 0.2 {}
