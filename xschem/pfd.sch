v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vddd}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=ckp}
C {ipin.sym} 0 -340 0 0 {name=p4 lab=ckn}
C {opin.sym} 0 -320 0 0 {name=p5 lab=up}
C {opin.sym} 0 -300 0 0 {name=p6 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPau l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ckp}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=ap}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vddd}
T {re-arms in half a period} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNau l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=ap}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ckp}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=xu}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {disarms ahead of rstb} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNbu l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=xu}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=up}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=f}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {disarms ahead of rstb} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2u l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=upb}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=ckp}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=su}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=vss}
T {fast set, sets delay_ps} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN3u l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=su}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=ap}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=f}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=vss}
T {fast set, sets delay_ps} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPcu l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=vddd}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=rstb}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=upb}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vddd}
T {clears within the reset} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPku l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 lab=vddd}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=up}
C {lab_pin.sym} 220 230 0 1 {name=l27 lab=upb}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=vddd}
T {weak, set and clear win} 140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNku l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=upb}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=up}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vss}
T {weak, set and clear win} 340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP4u l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=vddd}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=upb}
C {lab_pin.sym} 620 230 0 1 {name=l35 lab=up}
C {lab_pin.sym} 620 200 0 1 {name=l36 lab=vddd}
T {drives the sro sw input} 540 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN4u l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l37 lab=up}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=upb}
C {lab_pin.sym} 820 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l40 lab=vss}
T {drives the sro sw input} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPad l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l41 lab=vddd}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=ckn}
C {lab_pin.sym} 1020 230 0 1 {name=l43 lab=an}
C {lab_pin.sym} 1020 200 0 1 {name=l44 lab=vddd}
T {re-arms in half a period} 940 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNad l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=an}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=ckn}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=xd}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=vss}
T {disarms ahead of rstb} 1140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNbd l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l49 lab=xd}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=dn}
C {lab_pin.sym} 220 430 0 1 {name=l51 lab=f}
C {lab_pin.sym} 220 400 0 1 {name=l52 lab=vss}
T {disarms ahead of rstb} 140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN2d l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=dnb}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=ckn}
C {lab_pin.sym} 420 430 0 1 {name=l55 lab=sd}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=vss}
T {fast set, sets delay_ps} 340 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN3d l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=sd}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=an}
C {lab_pin.sym} 620 430 0 1 {name=l59 lab=f}
C {lab_pin.sym} 620 400 0 1 {name=l60 lab=vss}
T {fast set, sets delay_ps} 540 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPcd l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l61 lab=vddd}
C {lab_pin.sym} 780 400 0 0 {name=l62 lab=rstb}
C {lab_pin.sym} 820 430 0 1 {name=l63 lab=dnb}
C {lab_pin.sym} 820 400 0 1 {name=l64 lab=vddd}
T {clears within the reset} 740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MPkd l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l65 lab=vddd}
C {lab_pin.sym} 980 400 0 0 {name=l66 lab=dn}
C {lab_pin.sym} 1020 430 0 1 {name=l67 lab=dnb}
C {lab_pin.sym} 1020 400 0 1 {name=l68 lab=vddd}
T {weak, set and clear win} 940 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNkd l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l69 lab=dnb}
C {lab_pin.sym} 1180 400 0 0 {name=l70 lab=dn}
C {lab_pin.sym} 1220 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l72 lab=vss}
T {weak, set and clear win} 1140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP4d l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l73 lab=vddd}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=dnb}
C {lab_pin.sym} 220 630 0 1 {name=l75 lab=dn}
C {lab_pin.sym} 220 600 0 1 {name=l76 lab=vddd}
T {drives the sro sw input} 140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN4d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l77 lab=dn}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=dnb}
C {lab_pin.sym} 420 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l80 lab=vss}
T {drives the sro sw input} 340 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MR1 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l81 lab=vddd}
C {lab_pin.sym} 580 600 0 0 {name=l82 lab=up}
C {lab_pin.sym} 620 630 0 1 {name=l83 lab=r1}
C {lab_pin.sym} 620 600 0 1 {name=l84 lab=vddd}
T {wide stack, quick release} 540 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MR2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l85 lab=r1}
C {lab_pin.sym} 780 600 0 0 {name=l86 lab=dn}
C {lab_pin.sym} 820 630 0 1 {name=l87 lab=rstb}
C {lab_pin.sym} 820 600 0 1 {name=l88 lab=vddd}
T {wide stack, quick release} 740 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MR3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l89 lab=rstb}
C {lab_pin.sym} 980 600 0 0 {name=l90 lab=up}
C {lab_pin.sym} 1020 630 0 1 {name=l91 lab=r0}
C {lab_pin.sym} 1020 600 0 1 {name=l92 lab=vss}
T {slower than the disarm} 940 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MR4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l93 lab=r0}
C {lab_pin.sym} 1180 600 0 0 {name=l94 lab=dn}
C {lab_pin.sym} 1220 630 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l96 lab=vss}
T {slower than the disarm} 1140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MR5 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l97 lab=f}
C {lab_pin.sym} 180 800 0 0 {name=l98 lab=rstb}
C {lab_pin.sym} 220 830 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 220 800 0 1 {name=l100 lab=vss}
T {foot of four stacks} 140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 800 0 0 {name=C1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=l101 lab=ap}
C {lab_pin.sym} 400 830 0 1 {name=l102 lab=vss}
T {local wire} 340 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=C2 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l103 lab=an}
C {lab_pin.sym} 600 830 0 1 {name=l104 lab=vss}
T {local wire} 540 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 800 0 0 {name=C3 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l105 lab=upb}
C {lab_pin.sym} 800 830 0 1 {name=l106 lab=vss}
T {to keeper and inverter} 740 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 800 0 0 {name=C4 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l107 lab=dnb}
C {lab_pin.sym} 1000 830 0 1 {name=l108 lab=vss}
T {to keeper and inverter} 940 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=C5 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l109 lab=up}
C {lab_pin.sym} 1200 830 0 1 {name=l110 lab=vss}
T {output wire in cell} 1140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=C6 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 200 970 0 1 {name=l111 lab=dn}
C {lab_pin.sym} 200 1030 0 1 {name=l112 lab=vss}
T {output wire in cell} 140 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=C7 model=cparasitic C=1.0f spiceprefix=X}
C {lab_pin.sym} 400 970 0 1 {name=l113 lab=rstb}
C {lab_pin.sym} 400 1030 0 1 {name=l114 lab=vss}
T {runs to both sides} 340 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=C8 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 600 970 0 1 {name=l115 lab=f}
C {lab_pin.sym} 600 1030 0 1 {name=l116 lab=vss}
T {runs to both sides} 540 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MKr1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l117 lab=vddd}
C {lab_pin.sym} 780 1000 0 0 {name=l118 lab=rstb}
C {lab_pin.sym} 820 1030 0 1 {name=l119 lab=rst}
C {lab_pin.sym} 820 1000 0 1 {name=l120 lab=vddd}
T {inverts rstb for the keeper} 740 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MKr2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l121 lab=rst}
C {lab_pin.sym} 980 1000 0 0 {name=l122 lab=rstb}
C {lab_pin.sym} 1020 1030 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1020 1000 0 1 {name=l124 lab=vss}
T {inverts rstb for the keeper} 940 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MKr3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l125 lab=vddd}
C {lab_pin.sym} 1180 1000 0 0 {name=l126 lab=rst}
C {lab_pin.sym} 1220 1030 0 1 {name=l127 lab=rstb}
C {lab_pin.sym} 1220 1000 0 1 {name=l128 lab=vddd}
T {weak keeper, holds rstb high while one output is high} 1140 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MKr4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l129 lab=rstb}
C {lab_pin.sym} 1380 1000 0 0 {name=l130 lab=rst}
C {lab_pin.sym} 1420 1030 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1420 1000 0 1 {name=l132 lab=vss}
T {weak keeper, holds rstb low until both outputs fall} 1340 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=C9 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 1 {name=l133 lab=rst}
C {lab_pin.sym} 200 1230 0 1 {name=l134 lab=vss}
T {local wire} 140 1245 0 0 0.2 0.2 {}
