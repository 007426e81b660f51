v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shift_cell: 8 repeated gm_slice in parallel, G_m = 8 x 0.39 mS = 3.1 mS once calibrated.
Repeated instances (not m=) so that each slice draws its own mismatch, as the replica does.} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=vtail}
C {ipin.sym} -600 0 0 0 {name=p6 lab=vctl}
C {iopin.sym} -600 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 80 0 0 {name=p8 lab=vss}
C {gm_slice.sym} 0 0 0 0 {name=xs[7:0]}
T {8 slices: the shift cell's G_m is 8 times the replica slice's, so the calibration ratio is 8} -60 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -60 30 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 60 -30 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 60 30 0 0 {name=l4 lab=outn}
C {lab_pin.sym} -20 70 0 0 {name=l5 lab=vtail}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=vctl}
C {lab_pin.sym} 0 -70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 60 70 0 0 {name=l8 lab=vss}
