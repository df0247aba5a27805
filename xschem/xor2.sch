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
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=ab}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vddd}
T {same delay as the pass gate} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=ab}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {same delay as the pass gate} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=a}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vddd}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=at}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {always on, matches inverter} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=a}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=at}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=vddd}
T {always on, matches inverter} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=vddd}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=bb}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=vddd}
T {same delay as the pass gate} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=bb}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=b}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vss}
T {same delay as the pass gate} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 lab=b}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=vddd}
C {lab_pin.sym} 220 230 0 1 {name=l27 lab=bt}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=vss}
T {always on, matches inverter} 140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=b}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=bt}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vddd}
T {always on, matches inverter} 340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=y}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=at}
C {lab_pin.sym} 620 230 0 1 {name=l35 lab=k1}
C {lab_pin.sym} 620 200 0 1 {name=l36 lab=vss}
T {half of 0.6u, both stack orders} 540 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l37 lab=k1}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=bt}
C {lab_pin.sym} 820 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l40 lab=vss}
T {half of 0.6u, both stack orders} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l41 lab=y}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=bt}
C {lab_pin.sym} 1020 230 0 1 {name=l43 lab=k2}
C {lab_pin.sym} 1020 200 0 1 {name=l44 lab=vss}
T {half of 0.6u, both stack orders} 940 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=k2}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=at}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=vss}
T {half of 0.6u, both stack orders} 1140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l49 lab=y}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=ab}
C {lab_pin.sym} 220 430 0 1 {name=l51 lab=k3}
C {lab_pin.sym} 220 400 0 1 {name=l52 lab=vss}
T {half of 0.6u, both stack orders} 140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=k3}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=bb}
C {lab_pin.sym} 420 430 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=vss}
T {half of 0.6u, both stack orders} 340 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=y}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=bb}
C {lab_pin.sym} 620 430 0 1 {name=l59 lab=k4}
C {lab_pin.sym} 620 400 0 1 {name=l60 lab=vss}
T {half of 0.6u, both stack orders} 540 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l61 lab=k4}
C {lab_pin.sym} 780 400 0 0 {name=l62 lab=ab}
C {lab_pin.sym} 820 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l64 lab=vss}
T {half of 0.6u, both stack orders} 740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l65 lab=vddd}
C {lab_pin.sym} 980 400 0 0 {name=l66 lab=at}
C {lab_pin.sym} 1020 430 0 1 {name=l67 lab=k5}
C {lab_pin.sym} 1020 400 0 1 {name=l68 lab=vddd}
T {2x n, both group orders} 940 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l69 lab=vddd}
C {lab_pin.sym} 1180 400 0 0 {name=l70 lab=bt}
C {lab_pin.sym} 1220 430 0 1 {name=l71 lab=k5}
C {lab_pin.sym} 1220 400 0 1 {name=l72 lab=vddd}
T {2x n, both group orders} 1140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l73 lab=k5}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=ab}
C {lab_pin.sym} 220 630 0 1 {name=l75 lab=y}
C {lab_pin.sym} 220 600 0 1 {name=l76 lab=vddd}
T {2x n, both group orders} 140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l77 lab=k5}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=bb}
C {lab_pin.sym} 420 630 0 1 {name=l79 lab=y}
C {lab_pin.sym} 420 600 0 1 {name=l80 lab=vddd}
T {2x n, both group orders} 340 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l81 lab=vddd}
C {lab_pin.sym} 580 600 0 0 {name=l82 lab=ab}
C {lab_pin.sym} 620 630 0 1 {name=l83 lab=k6}
C {lab_pin.sym} 620 600 0 1 {name=l84 lab=vddd}
T {2x n, both group orders} 540 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l85 lab=vddd}
C {lab_pin.sym} 780 600 0 0 {name=l86 lab=bb}
C {lab_pin.sym} 820 630 0 1 {name=l87 lab=k6}
C {lab_pin.sym} 820 600 0 1 {name=l88 lab=vddd}
T {2x n, both group orders} 740 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l89 lab=k6}
C {lab_pin.sym} 980 600 0 0 {name=l90 lab=at}
C {lab_pin.sym} 1020 630 0 1 {name=l91 lab=y}
C {lab_pin.sym} 1020 600 0 1 {name=l92 lab=vddd}
T {2x n, both group orders} 940 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l93 lab=k6}
C {lab_pin.sym} 1180 600 0 0 {name=l94 lab=bt}
C {lab_pin.sym} 1220 630 0 1 {name=l95 lab=y}
C {lab_pin.sym} 1220 600 0 1 {name=l96 lab=vddd}
T {2x n, both group orders} 1140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l97 lab=yb}
C {lab_pin.sym} 180 800 0 0 {name=l98 lab=at}
C {lab_pin.sym} 220 830 0 1 {name=l99 lab=k7}
C {lab_pin.sym} 220 800 0 1 {name=l100 lab=vss}
T {mirror of y gate} 140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l101 lab=k7}
C {lab_pin.sym} 380 800 0 0 {name=l102 lab=bb}
C {lab_pin.sym} 420 830 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l104 lab=vss}
T {mirror of y gate} 340 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l105 lab=yb}
C {lab_pin.sym} 580 800 0 0 {name=l106 lab=bb}
C {lab_pin.sym} 620 830 0 1 {name=l107 lab=k8}
C {lab_pin.sym} 620 800 0 1 {name=l108 lab=vss}
T {mirror of y gate} 540 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l109 lab=k8}
C {lab_pin.sym} 780 800 0 0 {name=l110 lab=at}
C {lab_pin.sym} 820 830 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l112 lab=vss}
T {mirror of y gate} 740 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l113 lab=yb}
C {lab_pin.sym} 980 800 0 0 {name=l114 lab=ab}
C {lab_pin.sym} 1020 830 0 1 {name=l115 lab=k9}
C {lab_pin.sym} 1020 800 0 1 {name=l116 lab=vss}
T {mirror of y gate} 940 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l117 lab=k9}
C {lab_pin.sym} 1180 800 0 0 {name=l118 lab=bt}
C {lab_pin.sym} 1220 830 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l120 lab=vss}
T {mirror of y gate} 1140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l121 lab=yb}
C {lab_pin.sym} 180 1000 0 0 {name=l122 lab=bt}
C {lab_pin.sym} 220 1030 0 1 {name=l123 lab=k10}
C {lab_pin.sym} 220 1000 0 1 {name=l124 lab=vss}
T {mirror of y gate} 140 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l125 lab=k10}
C {lab_pin.sym} 380 1000 0 0 {name=l126 lab=ab}
C {lab_pin.sym} 420 1030 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l128 lab=vss}
T {mirror of y gate} 340 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l129 lab=vddd}
C {lab_pin.sym} 580 1000 0 0 {name=l130 lab=ab}
C {lab_pin.sym} 620 1030 0 1 {name=l131 lab=k11}
C {lab_pin.sym} 620 1000 0 1 {name=l132 lab=vddd}
T {mirror of y gate} 540 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l133 lab=vddd}
C {lab_pin.sym} 780 1000 0 0 {name=l134 lab=bt}
C {lab_pin.sym} 820 1030 0 1 {name=l135 lab=k11}
C {lab_pin.sym} 820 1000 0 1 {name=l136 lab=vddd}
T {mirror of y gate} 740 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l137 lab=k11}
C {lab_pin.sym} 980 1000 0 0 {name=l138 lab=at}
C {lab_pin.sym} 1020 1030 0 1 {name=l139 lab=yb}
C {lab_pin.sym} 1020 1000 0 1 {name=l140 lab=vddd}
T {mirror of y gate} 940 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l141 lab=k11}
C {lab_pin.sym} 1180 1000 0 0 {name=l142 lab=bb}
C {lab_pin.sym} 1220 1030 0 1 {name=l143 lab=yb}
C {lab_pin.sym} 1220 1000 0 1 {name=l144 lab=vddd}
T {mirror of y gate} 1140 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l145 lab=vddd}
C {lab_pin.sym} 180 1200 0 0 {name=l146 lab=at}
C {lab_pin.sym} 220 1230 0 1 {name=l147 lab=k12}
C {lab_pin.sym} 220 1200 0 1 {name=l148 lab=vddd}
T {mirror of y gate} 140 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l149 lab=vddd}
C {lab_pin.sym} 380 1200 0 0 {name=l150 lab=bb}
C {lab_pin.sym} 420 1230 0 1 {name=l151 lab=k12}
C {lab_pin.sym} 420 1200 0 1 {name=l152 lab=vddd}
T {mirror of y gate} 340 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l153 lab=k12}
C {lab_pin.sym} 580 1200 0 0 {name=l154 lab=ab}
C {lab_pin.sym} 620 1230 0 1 {name=l155 lab=yb}
C {lab_pin.sym} 620 1200 0 1 {name=l156 lab=vddd}
T {mirror of y gate} 540 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l157 lab=k12}
C {lab_pin.sym} 780 1200 0 0 {name=l158 lab=bt}
C {lab_pin.sym} 820 1230 0 1 {name=l159 lab=yb}
C {lab_pin.sym} 820 1200 0 1 {name=l160 lab=vddd}
T {mirror of y gate} 740 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=C1 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l161 lab=ab}
C {lab_pin.sym} 1000 1230 0 1 {name=l162 lab=vss}
T {runs to both gates} 940 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=C2 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l163 lab=bb}
C {lab_pin.sym} 1200 1230 0 1 {name=l164 lab=vss}
T {runs to both gates} 1140 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1400 0 0 {name=C3 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 200 1370 0 1 {name=l165 lab=at}
C {lab_pin.sym} 200 1430 0 1 {name=l166 lab=vss}
T {runs to both gates} 140 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1400 0 0 {name=C4 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 400 1370 0 1 {name=l167 lab=bt}
C {lab_pin.sym} 400 1430 0 1 {name=l168 lab=vss}
T {runs to both gates} 340 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=C5 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 1 {name=l169 lab=k5}
C {lab_pin.sym} 600 1430 0 1 {name=l170 lab=vss}
T {shared p node} 540 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1400 0 0 {name=C6 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l171 lab=k6}
C {lab_pin.sym} 800 1430 0 1 {name=l172 lab=vss}
T {shared p node} 740 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1400 0 0 {name=C9 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 1 {name=l173 lab=k11}
C {lab_pin.sym} 1000 1430 0 1 {name=l174 lab=vss}
T {shared p node} 940 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=C10 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 1 {name=l175 lab=k12}
C {lab_pin.sym} 1200 1430 0 1 {name=l176 lab=vss}
T {shared p node} 1140 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1600 0 0 {name=C7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 200 1570 0 1 {name=l177 lab=y}
C {lab_pin.sym} 200 1630 0 1 {name=l178 lab=vss}
T {output wire in cell} 140 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1600 0 0 {name=C8 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 400 1570 0 1 {name=l179 lab=yb}
C {lab_pin.sym} 400 1630 0 1 {name=l180 lab=vss}
T {output wire in cell} 340 1645 0 0 0.2 0.2 {}
