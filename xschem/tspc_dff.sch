v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vddd}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} 0 -340 0 0 {name=p4 lab=d}
C {opin.sym} 0 -320 0 0 {name=p5 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vddd}
T {stack of two, light load on the phase} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=x}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vddd}
T {small, part of the clock load} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {light load on the sro phase} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=vddd}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=y}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=vddd}
T {precharge has half a period} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=y}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=x}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=n2}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=vss}
T {fast y fall, c2q fall path} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=n2}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vss}
T {fast y fall, c2q fall path} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M7 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 lab=vddd}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 220 230 0 1 {name=l27 lab=y}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=vddd}
T {weak keeper, holds y high} 140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=vddd}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=y}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=qb}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vddd}
T {fast qb rise, c2q fall path} 340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=qb}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=y}
C {lab_pin.sym} 620 230 0 1 {name=l35 lab=n3}
C {lab_pin.sym} 620 200 0 1 {name=l36 lab=vss}
T {weak, small qb dip, rise = fall} 540 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l37 lab=n3}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 820 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l40 lab=vss}
T {weak, small qb dip, rise = fall} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l41 lab=vddd}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 1020 230 0 1 {name=l43 lab=q}
C {lab_pin.sym} 1020 200 0 1 {name=l44 lab=vddd}
T {drives next dff, xor and wire} 940 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=q}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=vss}
T {drives next dff, xor and wire} 1140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=C1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l49 lab=x}
C {lab_pin.sym} 200 430 0 1 {name=l50 lab=vss}
T {short local wire} 140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=C2 model=cparasitic C=0.4f spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l51 lab=y}
C {lab_pin.sym} 400 430 0 1 {name=l52 lab=vss}
T {local wire} 340 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=C3 model=cparasitic C=0.4f spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l53 lab=qb}
C {lab_pin.sym} 600 430 0 1 {name=l54 lab=vss}
T {local wire} 540 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l55 lab=q}
C {lab_pin.sym} 800 430 0 1 {name=l56 lab=vss}
T {output wire in cell} 740 445 0 0 0.2 0.2 {}
