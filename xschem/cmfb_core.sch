v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb_core: common-mode feedback of the core's b1..b4.
Four rhigh resistors average s1..s4 into sc; a PMOS pair compares sc with vcm and folds into
NMOS cascodes; a cascoded PMOS mirror closes the output, vctl, the gate of the gm slices' NMOS
loads (sc up -> vctl up -> loads sink more -> sc down).
The b nodes' common mode is about 0.6 kohm (the slices' outputs) with 55 pF while the switches
are off, and carries the lines' 2 nF behind 25 ohm besides while the phases run: that plant
crosses near 1 MHz where the first crosses at 7 to 22 MHz. One flat gain spans both, so RZ CZ
is a plain PI zero near 0.9 MHz, and CS1..CS4 carry the sense past its resistors' pole.} -700 -1100 0 0 0.3 0.3 {}
C {ipin.sym} -900 -500 0 0 {name=p1 lab=s1}
C {ipin.sym} -900 -460 0 0 {name=p2 lab=s2}
C {ipin.sym} -900 -420 0 0 {name=p3 lab=s3}
C {ipin.sym} -900 -380 0 0 {name=p4 lab=s4}
C {ipin.sym} -900 -340 0 0 {name=p5 lab=vcm}
C {opin.sym} -900 -300 0 0 {name=p6 lab=vctl}
C {iopin.sym} -900 -260 0 0 {name=p7 lab=vdd}
C {iopin.sym} -900 -220 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rhigh.sym} -600 -400 0 0 {name=RS1 w=0.5u l=36.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -430 0 0 {name=l1 lab=s1}
C {lab_pin.sym} -600 -370 0 0 {name=l2 lab=sc}
C {sg13g2_pr/rhigh.sym} -500 -400 0 0 {name=RS2 w=0.5u l=36.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -430 0 0 {name=l3 lab=s2}
C {lab_pin.sym} -500 -370 0 0 {name=l4 lab=sc}
C {sg13g2_pr/rhigh.sym} -400 -400 0 0 {name=RS3 w=0.5u l=36.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -430 0 0 {name=l5 lab=s3}
C {lab_pin.sym} -400 -370 0 0 {name=l6 lab=sc}
C {sg13g2_pr/rhigh.sym} -300 -400 0 0 {name=RS4 w=0.5u l=36.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -430 0 0 {name=l7 lab=s4}
C {lab_pin.sym} -300 -370 0 0 {name=l8 lab=sc}
T {sense: 100 kohm each (73.5 squares of rhigh); 25 kohm into the pair's gate alone
would put the averaging pole near 25 MHz, at the switches-off crossover} -640 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MB l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -700 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 20 -730 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -670 0 0 {name=l11 lab=nb}
C {lab_pin.sym} 20 -700 0 0 {name=l12 lab=vdd}
T {bias diode: I = (vdd - Vsg)/RB, about 36 uA at tt (23 to 48 uA over the corners);
the tails' W/L, 4 times their area} 60 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -100 -620 0 0 {name=RB w=1u l=11u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -650 0 0 {name=l13 lab=nb}
C {lab_pin.sym} -100 -590 0 0 {name=l14 lab=vss}
T {15 kohm: 11 squares of 1 um rhigh} -80 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=MT1 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -700 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 220 -730 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 220 -670 0 0 {name=l17 lab=t}
C {lab_pin.sym} 220 -700 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -700 0 0 {name=MT2 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -700 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 520 -730 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 520 -670 0 0 {name=l21 lab=t}
C {lab_pin.sym} 520 -700 0 0 {name=l22 lab=vdd}
T {tails mirror MB 1:1 into the pair's common source; 32/2 um each, long for output
resistance; with one source node their mismatch only moves the tail current} 260 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -520 0 0 {name=M1 l=1u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -520 0 0 {name=l25 lab=sc}
C {lab_pin.sym} 220 -550 0 0 {name=l26 lab=t}
C {lab_pin.sym} 220 -490 0 0 {name=l27 lab=f1}
C {lab_pin.sym} 220 -520 0 0 {name=l28 lab=t}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -520 0 0 {name=M2 l=1u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -520 0 0 {name=l29 lab=vcm}
C {lab_pin.sym} 520 -550 0 0 {name=l30 lab=t}
C {lab_pin.sym} 520 -490 0 0 {name=l31 lab=f2}
C {lab_pin.sym} 520 -520 0 0 {name=l32 lab=t}
T {pair 64/1 um, own wells tied to the sources, undegenerated: near weak inversion
(gm/Id 14, G_m about 0.5 mS at tt), mismatch 0.39 mV; inputs near 0.3 V, the drains
fold at about 0.2 V} 260 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=MBX l=2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -700 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 820 -730 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 820 -670 0 0 {name=l35 lab=nbc}
C {lab_pin.sym} 820 -700 0 0 {name=l36 lab=vdd}
T {1.5 x MB (54 uA) for the sinks' diode} 860 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -600 0 0 {name=RBC w=1u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -630 0 0 {name=l37 lab=nbc}
C {lab_pin.sym} 800 -570 0 0 {name=l38 lab=nd}
T {3.7 kohm: the cascode gates sit I RBC (about 0.2 V) above the sinks'
gates, so the folding nodes stay near 0.2 V at every corner} 830 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -480 0 0 {name=MND l=8u w=48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -480 0 0 {name=l39 lab=nd}
C {lab_pin.sym} 820 -510 0 0 {name=l40 lab=nd}
C {lab_pin.sym} 820 -450 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 820 -480 0 0 {name=l42 lab=vss}
T {sink diode, the same W/L as MS1, MS2} 860 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=MS1 l=8u w=48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -160 0 0 {name=l43 lab=nd}
C {lab_pin.sym} 220 -190 0 0 {name=l44 lab=f1}
C {lab_pin.sym} 220 -130 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 220 -160 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -160 0 0 {name=MS2 l=8u w=48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -160 0 0 {name=l47 lab=nd}
C {lab_pin.sym} 520 -190 0 0 {name=l48 lab=f2}
C {lab_pin.sym} 520 -130 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 520 -160 0 0 {name=l50 lab=vss}
T {sinks 54 uA (the pair's 36 and 18 for the cascode branch); 48/8 um: the
W/L of 24/4 at 4 times the area, mismatch about 0.4 mV at the input} 260 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -280 0 0 {name=MC1 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -280 0 0 {name=l51 lab=nbc}
C {lab_pin.sym} 220 -310 0 0 {name=l52 lab=a}
C {lab_pin.sym} 220 -250 0 0 {name=l53 lab=f1}
C {lab_pin.sym} 220 -280 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -280 0 0 {name=MC2 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -280 0 0 {name=l55 lab=nbc}
C {lab_pin.sym} 520 -310 0 0 {name=l56 lab=vctl}
C {lab_pin.sym} 520 -250 0 0 {name=l57 lab=f2}
C {lab_pin.sym} 520 -280 0 0 {name=l58 lab=vss}
T {NMOS cascodes: vctl may fall to 0.40 V (fast_cold, code 9) with 0.1 V across them} 260 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -880 0 0 {name=MP3 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -880 0 0 {name=l59 lab=pg}
C {lab_pin.sym} 220 -910 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 220 -850 0 0 {name=l61 lab=x5}
C {lab_pin.sym} 220 -880 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -880 0 0 {name=MP4 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -880 0 0 {name=l63 lab=pg}
C {lab_pin.sym} 520 -910 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 520 -850 0 0 {name=l65 lab=x6}
C {lab_pin.sym} 520 -880 0 0 {name=l66 lab=vdd}
T {mirror 16/2 um: mismatch about 0.2 mV at the input; its pole stays
several times above the crossover} 260 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=MP3C l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -800 0 0 {name=l67 lab=a}
C {lab_pin.sym} 220 -830 0 0 {name=l68 lab=x5}
C {lab_pin.sym} 220 -770 0 0 {name=l69 lab=pg}
C {lab_pin.sym} 220 -800 0 0 {name=l70 lab=x5}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -800 0 0 {name=MP4C l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -800 0 0 {name=l71 lab=a}
C {lab_pin.sym} 520 -830 0 0 {name=l72 lab=x6}
C {lab_pin.sym} 520 -770 0 0 {name=l73 lab=vctl}
C {lab_pin.sym} 520 -800 0 0 {name=l74 lab=x6}
T {PMOS cascodes, own wells; self-biased through RCP} 260 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 80 -760 0 0 {name=RCP w=1u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -790 0 0 {name=l75 lab=pg}
C {lab_pin.sym} 80 -730 0 0 {name=l76 lab=a}
T {5.4 kohm: I RCP (about 0.1 V) keeps MP3, MP4 saturated} 100 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=RZ w=1u l=4.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 0 0 {name=l77 lab=vctl}
C {lab_pin.sym} 700 -270 0 0 {name=l78 lab=z}
T {RZ 1.2 kohm (4.5 squares of 1 um rppd): mid-band gain G_m RZ near 0.6, so the running
loop crosses at 0.7 to 1.0 MHz, at the PI zero (0.9 MHz with CZ), where the lines' 25 ohm
already lift the plant's phase; the switches-off loop crosses at 7 to 22 MHz, below the
OTA's own poles. A lower zero would slow the start-up row} 730 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=CZP[12:0] l=5u w=100u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -160 0 0 {name=l79 lab=z}
C {lab_pin.sym} 720 -190 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 720 -130 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 720 -160 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -160 0 0 {name=CZN[12:0] l=5u w=100u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -160 0 0 {name=l83 lab=z}
C {lab_pin.sym} 1020 -190 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1020 -130 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1020 -160 0 0 {name=l86 lab=vss}
T {CZ, MOS in inversion: z sits at 0.45 to 0.66 V, so the PMOS half (on vdd) and the
NMOS half (on vss) each see 0.5 V or more of gate drive, about 11.5 fF/um2: 13 + 13 units
of 100/5 um (5 fingers), 150 pF. Half on each rail, so a supply ramp carries z to about
vdd/2, near its final value} 730 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 -220 0 0 {name=CS1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 -250 0 0 {name=l202 lab=s1}
C {lab_pin.sym} -600 -190 0 0 {name=l203 lab=sc}
C {sg13g2_pr/cap_cmim.sym} -500 -220 0 0 {name=CS2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 -250 0 0 {name=l204 lab=s2}
C {lab_pin.sym} -500 -190 0 0 {name=l205 lab=sc}
C {sg13g2_pr/cap_cmim.sym} -400 -220 0 0 {name=CS3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -250 0 0 {name=l206 lab=s3}
C {lab_pin.sym} -400 -190 0 0 {name=l207 lab=sc}
C {sg13g2_pr/cap_cmim.sym} -300 -220 0 0 {name=CS4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -250 0 0 {name=l208 lab=s4}
C {lab_pin.sym} -300 -190 0 0 {name=l209 lab=sc}
T {CS1..CS4, 12.9 x 12.9 um cap_cmim (0.25 pF), top plate on the b node: with the pair's
gate they divide the sense by 0.8 above 6 MHz, where the resistors alone would roll off
(switches-off margin 22 to 30 deg without them). Each adds 0.25 pF to its node's C_BB} -640 -150 0 0 0.2 0.2 {}
C {capa.sym} -200 -300 0 0 {name=CWS m=1 value=70f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -200 -330 0 0 {name=l97 lab=sc}
C {lab_pin.sym} -200 -270 0 0 {name=l98 lab=vss}
T {wire estimate: the sense node, resistor heads to the pair's gate and the CS bottom plates
over the gm row (72 fF drawn)} -170 -310 0 0 0.2 0.2 {}
C {capa.sym} 1000 -300 0 0 {name=CWV m=1 value=100f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 -330 0 0 {name=l99 lab=vctl}
C {lab_pin.sym} 1000 -270 0 0 {name=l100 lab=vss}
T {wire estimate: vctl along the 16-slice gm row} 1030 -310 0 0 0.2 0.2 {}
