v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=top}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
T {bb_cap: baseband capacitor, 100 repeated cap_cmim units} -400 -700 0 0 0.4 0.4 {}
T {100 units of 25.5 um x 25.5 um cap_cmim (1.5 fF/um^2 plus perimeter: 0.9795 pF each) = 97.95 pF drawn; the node's parasitics (switch and shift-cell junctions, wiring) bring it to about 100 pF. Top plate (c0, PLUS) on top, bottom plate (c1) on vss. The same unit makes the 9.8 pF C_ref (10 units).} -400 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l3 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {unit 0.9795 pF} 60 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C2 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 360 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C3 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l7 sig_type=std_logic lab=top}
C {lab_pin.sym} 720 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C4 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} 1080 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C5 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l11 sig_type=std_logic lab=top}
C {lab_pin.sym} 1440 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C6 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 0 0 0 {name=C7 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 0 {name=l15 sig_type=std_logic lab=top}
C {lab_pin.sym} 2160 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 0 0 0 {name=C8 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l17 sig_type=std_logic lab=top}
C {lab_pin.sym} 2520 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2880 0 0 0 {name=C9 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 0 {name=l19 sig_type=std_logic lab=top}
C {lab_pin.sym} 2880 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3240 0 0 0 {name=C10 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3240 -30 0 0 {name=l21 sig_type=std_logic lab=top}
C {lab_pin.sym} 3240 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C11 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l23 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 230 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 200 0 0 {name=C12 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l25 sig_type=std_logic lab=top}
C {lab_pin.sym} 360 230 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 200 0 0 {name=C13 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l27 sig_type=std_logic lab=top}
C {lab_pin.sym} 720 230 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 200 0 0 {name=C14 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 170 0 0 {name=l29 sig_type=std_logic lab=top}
C {lab_pin.sym} 1080 230 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 200 0 0 {name=C15 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 170 0 0 {name=l31 sig_type=std_logic lab=top}
C {lab_pin.sym} 1440 230 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=C16 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l33 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 230 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 200 0 0 {name=C17 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 170 0 0 {name=l35 sig_type=std_logic lab=top}
C {lab_pin.sym} 2160 230 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 200 0 0 {name=C18 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 170 0 0 {name=l37 sig_type=std_logic lab=top}
C {lab_pin.sym} 2520 230 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2880 200 0 0 {name=C19 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 170 0 0 {name=l39 sig_type=std_logic lab=top}
C {lab_pin.sym} 2880 230 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3240 200 0 0 {name=C20 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3240 170 0 0 {name=l41 sig_type=std_logic lab=top}
C {lab_pin.sym} 3240 230 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C21 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l43 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 430 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 400 0 0 {name=C22 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 370 0 0 {name=l45 sig_type=std_logic lab=top}
C {lab_pin.sym} 360 430 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 400 0 0 {name=C23 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l47 sig_type=std_logic lab=top}
C {lab_pin.sym} 720 430 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 400 0 0 {name=C24 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 370 0 0 {name=l49 sig_type=std_logic lab=top}
C {lab_pin.sym} 1080 430 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 400 0 0 {name=C25 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 370 0 0 {name=l51 sig_type=std_logic lab=top}
C {lab_pin.sym} 1440 430 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=C26 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l53 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 430 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 400 0 0 {name=C27 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 370 0 0 {name=l55 sig_type=std_logic lab=top}
C {lab_pin.sym} 2160 430 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 400 0 0 {name=C28 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l57 sig_type=std_logic lab=top}
C {lab_pin.sym} 2520 430 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2880 400 0 0 {name=C29 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 370 0 0 {name=l59 sig_type=std_logic lab=top}
C {lab_pin.sym} 2880 430 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3240 400 0 0 {name=C30 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3240 370 0 0 {name=l61 sig_type=std_logic lab=top}
C {lab_pin.sym} 3240 430 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C31 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l63 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 630 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 600 0 0 {name=C32 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 570 0 0 {name=l65 sig_type=std_logic lab=top}
C {lab_pin.sym} 360 630 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 600 0 0 {name=C33 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l67 sig_type=std_logic lab=top}
C {lab_pin.sym} 720 630 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 600 0 0 {name=C34 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 570 0 0 {name=l69 sig_type=std_logic lab=top}
C {lab_pin.sym} 1080 630 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 600 0 0 {name=C35 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 570 0 0 {name=l71 sig_type=std_logic lab=top}
C {lab_pin.sym} 1440 630 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=C36 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l73 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 630 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 600 0 0 {name=C37 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 570 0 0 {name=l75 sig_type=std_logic lab=top}
C {lab_pin.sym} 2160 630 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 600 0 0 {name=C38 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 570 0 0 {name=l77 sig_type=std_logic lab=top}
C {lab_pin.sym} 2520 630 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2880 600 0 0 {name=C39 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 570 0 0 {name=l79 sig_type=std_logic lab=top}
C {lab_pin.sym} 2880 630 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3240 600 0 0 {name=C40 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3240 570 0 0 {name=l81 sig_type=std_logic lab=top}
C {lab_pin.sym} 3240 630 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C41 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l83 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 830 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 800 0 0 {name=C42 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 770 0 0 {name=l85 sig_type=std_logic lab=top}
C {lab_pin.sym} 360 830 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 800 0 0 {name=C43 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l87 sig_type=std_logic lab=top}
C {lab_pin.sym} 720 830 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 800 0 0 {name=C44 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 770 0 0 {name=l89 sig_type=std_logic lab=top}
C {lab_pin.sym} 1080 830 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 800 0 0 {name=C45 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 770 0 0 {name=l91 sig_type=std_logic lab=top}
C {lab_pin.sym} 1440 830 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=C46 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l93 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 830 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 800 0 0 {name=C47 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 770 0 0 {name=l95 sig_type=std_logic lab=top}
C {lab_pin.sym} 2160 830 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 800 0 0 {name=C48 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 770 0 0 {name=l97 sig_type=std_logic lab=top}
C {lab_pin.sym} 2520 830 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2880 800 0 0 {name=C49 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 770 0 0 {name=l99 sig_type=std_logic lab=top}
C {lab_pin.sym} 2880 830 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3240 800 0 0 {name=C50 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3240 770 0 0 {name=l101 sig_type=std_logic lab=top}
C {lab_pin.sym} 3240 830 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C51 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l103 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 1030 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1000 0 0 {name=C52 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 970 0 0 {name=l105 sig_type=std_logic lab=top}
C {lab_pin.sym} 360 1030 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1000 0 0 {name=C53 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l107 sig_type=std_logic lab=top}
C {lab_pin.sym} 720 1030 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 1000 0 0 {name=C54 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 970 0 0 {name=l109 sig_type=std_logic lab=top}
C {lab_pin.sym} 1080 1030 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1000 0 0 {name=C55 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 970 0 0 {name=l111 sig_type=std_logic lab=top}
C {lab_pin.sym} 1440 1030 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1000 0 0 {name=C56 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l113 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 1030 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 1000 0 0 {name=C57 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 970 0 0 {name=l115 sig_type=std_logic lab=top}
C {lab_pin.sym} 2160 1030 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 1000 0 0 {name=C58 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 970 0 0 {name=l117 sig_type=std_logic lab=top}
C {lab_pin.sym} 2520 1030 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2880 1000 0 0 {name=C59 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 970 0 0 {name=l119 sig_type=std_logic lab=top}
C {lab_pin.sym} 2880 1030 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3240 1000 0 0 {name=C60 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3240 970 0 0 {name=l121 sig_type=std_logic lab=top}
C {lab_pin.sym} 3240 1030 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C61 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l123 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 1230 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1200 0 0 {name=C62 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1170 0 0 {name=l125 sig_type=std_logic lab=top}
C {lab_pin.sym} 360 1230 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1200 0 0 {name=C63 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l127 sig_type=std_logic lab=top}
C {lab_pin.sym} 720 1230 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 1200 0 0 {name=C64 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1170 0 0 {name=l129 sig_type=std_logic lab=top}
C {lab_pin.sym} 1080 1230 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1200 0 0 {name=C65 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1170 0 0 {name=l131 sig_type=std_logic lab=top}
C {lab_pin.sym} 1440 1230 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=C66 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l133 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 1230 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 1200 0 0 {name=C67 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 1170 0 0 {name=l135 sig_type=std_logic lab=top}
C {lab_pin.sym} 2160 1230 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 1200 0 0 {name=C68 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 0 {name=l137 sig_type=std_logic lab=top}
C {lab_pin.sym} 2520 1230 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2880 1200 0 0 {name=C69 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 1170 0 0 {name=l139 sig_type=std_logic lab=top}
C {lab_pin.sym} 2880 1230 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3240 1200 0 0 {name=C70 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3240 1170 0 0 {name=l141 sig_type=std_logic lab=top}
C {lab_pin.sym} 3240 1230 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=C71 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l143 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 1430 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1400 0 0 {name=C72 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1370 0 0 {name=l145 sig_type=std_logic lab=top}
C {lab_pin.sym} 360 1430 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1400 0 0 {name=C73 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1370 0 0 {name=l147 sig_type=std_logic lab=top}
C {lab_pin.sym} 720 1430 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 1400 0 0 {name=C74 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1370 0 0 {name=l149 sig_type=std_logic lab=top}
C {lab_pin.sym} 1080 1430 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1400 0 0 {name=C75 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1370 0 0 {name=l151 sig_type=std_logic lab=top}
C {lab_pin.sym} 1440 1430 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1400 0 0 {name=C76 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 0 {name=l153 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 1430 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 1400 0 0 {name=C77 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 1370 0 0 {name=l155 sig_type=std_logic lab=top}
C {lab_pin.sym} 2160 1430 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 1400 0 0 {name=C78 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 1370 0 0 {name=l157 sig_type=std_logic lab=top}
C {lab_pin.sym} 2520 1430 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2880 1400 0 0 {name=C79 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 1370 0 0 {name=l159 sig_type=std_logic lab=top}
C {lab_pin.sym} 2880 1430 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3240 1400 0 0 {name=C80 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3240 1370 0 0 {name=l161 sig_type=std_logic lab=top}
C {lab_pin.sym} 3240 1430 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C81 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l163 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 1630 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1600 0 0 {name=C82 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1570 0 0 {name=l165 sig_type=std_logic lab=top}
C {lab_pin.sym} 360 1630 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1600 0 0 {name=C83 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l167 sig_type=std_logic lab=top}
C {lab_pin.sym} 720 1630 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 1600 0 0 {name=C84 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1570 0 0 {name=l169 sig_type=std_logic lab=top}
C {lab_pin.sym} 1080 1630 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1600 0 0 {name=C85 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1570 0 0 {name=l171 sig_type=std_logic lab=top}
C {lab_pin.sym} 1440 1630 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1600 0 0 {name=C86 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 0 {name=l173 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 1630 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 1600 0 0 {name=C87 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 1570 0 0 {name=l175 sig_type=std_logic lab=top}
C {lab_pin.sym} 2160 1630 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 1600 0 0 {name=C88 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 1570 0 0 {name=l177 sig_type=std_logic lab=top}
C {lab_pin.sym} 2520 1630 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2880 1600 0 0 {name=C89 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 1570 0 0 {name=l179 sig_type=std_logic lab=top}
C {lab_pin.sym} 2880 1630 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3240 1600 0 0 {name=C90 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3240 1570 0 0 {name=l181 sig_type=std_logic lab=top}
C {lab_pin.sym} 3240 1630 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=C91 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l183 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 1830 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1800 0 0 {name=C92 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1770 0 0 {name=l185 sig_type=std_logic lab=top}
C {lab_pin.sym} 360 1830 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1800 0 0 {name=C93 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1770 0 0 {name=l187 sig_type=std_logic lab=top}
C {lab_pin.sym} 720 1830 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 1800 0 0 {name=C94 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1770 0 0 {name=l189 sig_type=std_logic lab=top}
C {lab_pin.sym} 1080 1830 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1800 0 0 {name=C95 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1770 0 0 {name=l191 sig_type=std_logic lab=top}
C {lab_pin.sym} 1440 1830 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1800 0 0 {name=C96 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 0 {name=l193 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 1830 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 1800 0 0 {name=C97 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 1770 0 0 {name=l195 sig_type=std_logic lab=top}
C {lab_pin.sym} 2160 1830 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 1800 0 0 {name=C98 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 0 {name=l197 sig_type=std_logic lab=top}
C {lab_pin.sym} 2520 1830 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2880 1800 0 0 {name=C99 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 1770 0 0 {name=l199 sig_type=std_logic lab=top}
C {lab_pin.sym} 2880 1830 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3240 1800 0 0 {name=C100 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3240 1770 0 0 {name=l201 sig_type=std_logic lab=top}
C {lab_pin.sym} 3240 1830 0 0 {name=l202 sig_type=std_logic lab=vss}
