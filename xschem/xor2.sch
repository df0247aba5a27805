v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vddd}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=a}
C {ipin.sym} 0 -340 0 0 {name=p4 lab=b}
C {opin.sym} 0 -320 0 0 {name=p5 lab=y}
C {opin.sym} 0 -300 0 0 {name=p6 lab=yb}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=ab}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vddd}
T {inverts a; sized so ab keeps pace with the pass gate and drives as hard} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=ab}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {inverts a} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=a}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vddd}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=at}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {always on: at lags a as much as ab does, within 4 ps} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=a}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=at}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=vddd}
T {always on: at lags a as much as ab does, within 4 ps} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=vddd}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=bb}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=vddd}
T {inverts b; sized so bb keeps pace with the pass gate and drives as hard} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M6 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=bb}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=b}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vss}
T {inverts b} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 lab=b}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=vddd}
C {lab_pin.sym} 220 230 0 1 {name=l27 lab=bt}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=vss}
T {always on: bt lags b as much as bb does} 140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=b}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=bt}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vddd}
T {always on: bt lags b as much as bb does} 340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=at}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=bb}
C {lab_pin.sym} 620 230 0 1 {name=l35 lab=y}
C {lab_pin.sym} 620 200 0 1 {name=l36 lab=vss}
T {y = a while b low; drives dac gate and decimator wire} 540 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l37 lab=y}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=bt}
C {lab_pin.sym} 820 230 0 1 {name=l39 lab=at}
C {lab_pin.sym} 820 200 0 1 {name=l40 lab=vddd}
T {y = a while b low} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l41 lab=ab}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=bt}
C {lab_pin.sym} 1020 230 0 1 {name=l43 lab=y}
C {lab_pin.sym} 1020 200 0 1 {name=l44 lab=vss}
T {y = not a while b high} 940 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=y}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=bb}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=ab}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=vddd}
T {y = not a while b high} 1140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l49 lab=ab}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=bb}
C {lab_pin.sym} 220 430 0 1 {name=l51 lab=yb}
C {lab_pin.sym} 220 400 0 1 {name=l52 lab=vss}
T {yb mirrors y: not a while b low} 140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=yb}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=bt}
C {lab_pin.sym} 420 430 0 1 {name=l55 lab=ab}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=vddd}
T {yb mirrors y} 340 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=at}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=bt}
C {lab_pin.sym} 620 430 0 1 {name=l59 lab=yb}
C {lab_pin.sym} 620 400 0 1 {name=l60 lab=vss}
T {yb = a while b high} 540 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l61 lab=yb}
C {lab_pin.sym} 780 400 0 0 {name=l62 lab=bb}
C {lab_pin.sym} 820 430 0 1 {name=l63 lab=at}
C {lab_pin.sym} 820 400 0 1 {name=l64 lab=vddd}
T {yb = a while b high} 740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 400 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l65 lab=ab}
C {lab_pin.sym} 1000 430 0 1 {name=l66 lab=vss}
T {feeds two pass gates of each output} 940 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l67 lab=bb}
C {lab_pin.sym} 1200 430 0 1 {name=l68 lab=vss}
T {gates of four pass gates} 1140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l69 lab=at}
C {lab_pin.sym} 200 630 0 1 {name=l70 lab=vss}
T {feeds two pass gates of each output} 140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l71 lab=bt}
C {lab_pin.sym} 400 630 0 1 {name=l72 lab=vss}
T {gates of four pass gates} 340 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l73 lab=y}
C {lab_pin.sym} 600 630 0 1 {name=l74 lab=vss}
T {output wire in cell} 540 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l75 lab=yb}
C {lab_pin.sym} 800 630 0 1 {name=l76 lab=vss}
T {output wire in cell} 740 645 0 0 0.2 0.2 {}
