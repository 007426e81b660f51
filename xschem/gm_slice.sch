v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_slice: one eighth of a shift cell (16 in the filter, 1 in the replica).
G_m = gm/(1 + gm R/2) = 0.41 mS at 55 uA a side (tt): 8 slices give the 3.1 mS of a shift cell.
Signs: inp drives the device that feeds outn, so G_m = (i_outp - i_outn)/(v_inp - v_inn) > 0.} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=vtail}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=vctl}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -20 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MT1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail, split: the same W/L as the DAC's vtail diode (1:1 mirror); L=0.5u for r_out,
W=20u keeps Vsd_sat near 0.15 V so it stays saturated at 1.14 V, -40 C} 60 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=vtail}
C {lab_pin.sym} 20 -430 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=sp}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MT2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l5 lab=vtail}
C {lab_pin.sym} 420 -430 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 420 -370 0 0 {name=l7 lab=sn}
C {lab_pin.sym} 420 -400 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MP1 l=0.35u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pair: W/L = 20/0.35 puts it in moderate inversion (gm/Id about 11) so G_m follows the tail
current (d ln G/d ln I = 0.4); own well tied to its source, no body effect} 60 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -250 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 20 -280 0 0 {name=l10 lab=sp}
C {lab_pin.sym} 20 -220 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 20 -250 0 0 {name=l12 lab=sp}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=MP2 l=0.35u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -250 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 420 -280 0 0 {name=l14 lab=sn}
C {lab_pin.sym} 420 -220 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 420 -250 0 0 {name=l16 lab=sn}
C {sg13g2_pr/rppd.sym} 200 -330 0 0 {name=RD w=1u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration between the split sources: 1 + gm R/2 = 1.5 with R = 1.7 kohm
(6.5 squares of 1 um rppd); no DC current flows in it} 230 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -360 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 200 -300 0 0 {name=l18 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {loads: L = 1 um for r_out (>= 80 kohm a side per slice); W = 6 um keeps Vds_sat below the
0.3 V of vcm at the largest calibrated current (96 uA)} 60 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -100 0 0 {name=l19 lab=vctl}
C {lab_pin.sym} 20 -130 0 0 {name=l20 lab=outn}
C {lab_pin.sym} 20 -70 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN2 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l23 lab=vctl}
C {lab_pin.sym} 420 -130 0 0 {name=l24 lab=outp}
C {lab_pin.sym} 420 -70 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 420 -100 0 0 {name=l26 lab=vss}
C {capa.sym} 200 -180 0 0 {name=CW1 value=5f}
T {wire estimate: 5 fF between the source nodes' straps} 230 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -210 0 0 {name=l27 lab=sp}
C {lab_pin.sym} 200 -150 0 0 {name=l28 lab=vss}
