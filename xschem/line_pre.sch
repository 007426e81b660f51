v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line_pre: RF line precharge while done is low} -900 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -1100 -800 0 0 {name=p1 lab=rfp}
C {iopin.sym} -1100 -760 0 0 {name=p2 lab=rfn}
C {ipin.sym} -1100 -720 0 0 {name=p3 lab=done}
C {iopin.sym} -1100 -680 0 0 {name=p4 lab=vdd}
C {iopin.sym} -1100 -640 0 0 {name=p5 lab=vss}
T {pre = not done} -700 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -500 0 0 {name=MPI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -500 0 0 {name=l1 lab=done}
C {lab_pin.sym} -580 -530 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -580 -470 0 0 {name=l3 lab=pre}
C {lab_pin.sym} -580 -500 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -350 0 0 {name=MNI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 -350 0 0 {name=l5 lab=done}
C {lab_pin.sym} -580 -380 0 0 {name=l6 lab=pre}
C {lab_pin.sym} -580 -320 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -580 -350 0 0 {name=l8 lab=vss}
T {vdd/4 copy of bias_dac's vcm divider: 3 rppd units of 73 ohm over one unit shortened
by the footer's 5 ohm (within 2.5 mV of vcm at the four corners); Thevenin 55 ohm
charges 2 x 1 nF through the line switches with tau about 0.2 us, 4 mA while done is
low. With the footer off, vcp rises to vdd and the line switches stay off (gate at 0).} -100 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -180 -350 0 0 {name=RT1 w=27u l=7.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 -380 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -180 -320 0 0 {name=l14 lab=r1}
C {sg13g2_pr/rppd.sym} 0 -350 0 0 {name=RT2 w=27u l=7.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -380 0 0 {name=l33 lab=r1}
C {lab_pin.sym} 0 -320 0 0 {name=l34 lab=r2}
C {sg13g2_pr/rppd.sym} 100 -350 0 0 {name=RT3 w=27u l=7.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -380 0 0 {name=l35 lab=r2}
C {lab_pin.sym} 100 -320 0 0 {name=l36 lab=vcp}
C {sg13g2_pr/rppd.sym} -180 -200 0 0 {name=RB w=27u l=7.16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 -230 0 0 {name=l15 lab=vcp}
C {lab_pin.sym} -180 -170 0 0 {name=l16 lab=f}
T {footer, on while done is low: 128 um, about 5 ohm} -300 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -50 0 0 {name=MF l=0.13u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -50 0 0 {name=l17 lab=pre}
C {lab_pin.sym} -180 -80 0 0 {name=l18 lab=f}
C {lab_pin.sym} -180 -20 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -180 -50 0 0 {name=l20 lab=vss}
T {line switches: about 25 ohm at vcm (80 ohm at slow_cold, low vdd); 24 um adds about 20 fF to C_p} 200 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=MSP l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -500 0 0 {name=l21 lab=pre}
C {lab_pin.sym} 320 -530 0 0 {name=l22 lab=rfp}
C {lab_pin.sym} 320 -470 0 0 {name=l23 lab=vcp}
C {lab_pin.sym} 320 -500 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=MSN l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l25 lab=pre}
C {lab_pin.sym} 620 -530 0 0 {name=l26 lab=rfn}
C {lab_pin.sym} 620 -470 0 0 {name=l27 lab=vcp}
C {lab_pin.sym} 620 -500 0 0 {name=l28 lab=vss}
C {capa.sym} 300 -300 0 0 {name=CWP m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 -330 0 0 {name=l29 lab=rfp}
C {lab_pin.sym} 300 -270 0 0 {name=l30 lab=vss}
C {capa.sym} 600 -300 0 0 {name=CWN m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 -330 0 0 {name=l31 lab=rfn}
C {lab_pin.sym} 600 -270 0 0 {name=l32 lab=vss}
T {wire estimates: the strap from the line to its switch} 330 -340 0 0 0.2 0.2 {}
