v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=vbln}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=vblp}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=vbhn}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=vbhp}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=sw}
C {opin.sym} -400 -460 0 0 {name=p8 lab=ph0}
C {opin.sym} -400 -440 0 0 {name=p9 lab=ph1}
C {opin.sym} -400 -420 0 0 {name=p10 lab=ph2}
C {opin.sym} -400 -400 0 0 {name=p11 lab=ph3}
C {opin.sym} -400 -380 0 0 {name=p12 lab=ph4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=sw}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=swb}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {sw complement, drives the pmos switches} 70 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=swb}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=sw}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 -400 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 -430 0 1 {name=l9 lab=sw}
C {lab_pin.sym} 400 -370 0 1 {name=l10 lab=vss}
T {sw wire along the five stages} 440 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -200 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l11 lab=swb}
C {lab_pin.sym} 400 -170 0 1 {name=l12 lab=vss}
T {swb wire} 440 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -400 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 -430 0 1 {name=l13 lab=vbln}
C {lab_pin.sym} 600 -370 0 1 {name=l14 lab=vss}
T {bias wire} 640 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -400 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -430 0 1 {name=l15 lab=vblp}
C {lab_pin.sym} 800 -370 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 -400 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 1 {name=l17 lab=vbhn}
C {lab_pin.sym} 1000 -370 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -400 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l19 lab=vbhp}
C {lab_pin.sym} 1200 -370 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=vblp}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=sp0}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=vdd}
T {fL starve, long l for matching} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M4 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l26 lab=vbhp}
C {lab_pin.sym} 220 30 0 1 {name=l27 lab=xp0}
C {lab_pin.sym} 220 0 0 1 {name=l28 lab=vdd}
T {fH - fL starve} 270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l29 lab=xp0}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=swb}
C {lab_pin.sym} 220 230 0 1 {name=l31 lab=sp0}
C {lab_pin.sym} 220 200 0 1 {name=l32 lab=vdd}
T {small switch, little charge on sp} 270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=sp0}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=n4}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=n0}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
T {core, light load on the ring} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=n0}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=n4}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=sn0}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l41 lab=sn0}
C {lab_pin.sym} 180 800 0 0 {name=l42 lab=sw}
C {lab_pin.sym} 220 830 0 1 {name=l43 lab=xn0}
C {lab_pin.sym} 220 800 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M9 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l45 lab=sn0}
C {lab_pin.sym} -20 1000 0 0 {name=l46 lab=vbln}
C {lab_pin.sym} 20 1030 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M10 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l49 lab=xn0}
C {lab_pin.sym} 180 1000 0 0 {name=l50 lab=vbhn}
C {lab_pin.sym} 220 1030 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 1000 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l53 lab=n0}
C {lab_pin.sym} 400 430 0 1 {name=l54 lab=vss}
T {ring node wire} 440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C8 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l55 lab=sp0}
C {lab_pin.sym} 400 630 0 1 {name=l56 lab=vss}
T {source node wire} 440 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C9 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l57 lab=xp0}
C {lab_pin.sym} 600 630 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 800 0 0 {name=C10 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=l59 lab=sn0}
C {lab_pin.sym} 400 830 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=C11 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l61 lab=xn0}
C {lab_pin.sym} 600 830 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M11 l=2u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l64 lab=vblp}
C {lab_pin.sym} 20 1430 0 1 {name=l65 lab=bp0}
C {lab_pin.sym} 20 1400 0 1 {name=l66 lab=vdd}
T {starved first stage, little crowbar on slow ring edges} 70 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l67 lab=bp0}
C {lab_pin.sym} -20 1600 0 0 {name=l68 lab=n0}
C {lab_pin.sym} 20 1630 0 1 {name=l69 lab=mid0}
C {lab_pin.sym} 20 1600 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l71 lab=mid0}
C {lab_pin.sym} -20 1800 0 0 {name=l72 lab=n0}
C {lab_pin.sym} 20 1830 0 1 {name=l73 lab=bn0}
C {lab_pin.sym} 20 1800 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=M14 l=2u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l75 lab=bn0}
C {lab_pin.sym} -20 2000 0 0 {name=l76 lab=vbln}
C {lab_pin.sym} 20 2030 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 380 1600 0 0 {name=l80 lab=mid0}
C {lab_pin.sym} 420 1630 0 1 {name=l81 lab=ph0}
C {lab_pin.sym} 420 1600 0 1 {name=l82 lab=vdd}
T {output stage, sharp ph edges} 470 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l83 lab=ph0}
C {lab_pin.sym} 380 1800 0 0 {name=l84 lab=mid0}
C {lab_pin.sym} 420 1830 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 1 {name=l87 lab=mid0}
C {lab_pin.sym} 600 1430 0 1 {name=l88 lab=vss}
T {buffer wire} 640 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1400 0 0 {name=C13 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l89 lab=bp0}
C {lab_pin.sym} 800 1430 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1600 0 0 {name=C14 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l91 lab=bn0}
C {lab_pin.sym} 800 1630 0 1 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2000 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1970 0 1 {name=l93 lab=ph0}
C {lab_pin.sym} 600 2030 0 1 {name=l94 lab=vss}
T {ph wire to the cell edge} 640 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M17 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l96 lab=vblp}
C {lab_pin.sym} 1220 30 0 1 {name=l97 lab=sp1}
C {lab_pin.sym} 1220 0 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M18 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l100 lab=vbhp}
C {lab_pin.sym} 1420 30 0 1 {name=l101 lab=xp1}
C {lab_pin.sym} 1420 0 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l103 lab=xp1}
C {lab_pin.sym} 1380 200 0 0 {name=l104 lab=swb}
C {lab_pin.sym} 1420 230 0 1 {name=l105 lab=sp1}
C {lab_pin.sym} 1420 200 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l107 lab=sp1}
C {lab_pin.sym} 1180 400 0 0 {name=l108 lab=n0}
C {lab_pin.sym} 1220 430 0 1 {name=l109 lab=n1}
C {lab_pin.sym} 1220 400 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l111 lab=n1}
C {lab_pin.sym} 1180 600 0 0 {name=l112 lab=n0}
C {lab_pin.sym} 1220 630 0 1 {name=l113 lab=sn1}
C {lab_pin.sym} 1220 600 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l115 lab=sn1}
C {lab_pin.sym} 1380 800 0 0 {name=l116 lab=sw}
C {lab_pin.sym} 1420 830 0 1 {name=l117 lab=xn1}
C {lab_pin.sym} 1420 800 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M23 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l119 lab=sn1}
C {lab_pin.sym} 1180 1000 0 0 {name=l120 lab=vbln}
C {lab_pin.sym} 1220 1030 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=M24 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l123 lab=xn1}
C {lab_pin.sym} 1380 1000 0 0 {name=l124 lab=vbhn}
C {lab_pin.sym} 1420 1030 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1420 1000 0 1 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 370 0 1 {name=l127 lab=n1}
C {lab_pin.sym} 1600 430 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=C17 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l129 lab=sp1}
C {lab_pin.sym} 1600 630 0 1 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=C18 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1800 570 0 1 {name=l131 lab=xp1}
C {lab_pin.sym} 1800 630 0 1 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 800 0 0 {name=C19 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1600 770 0 1 {name=l133 lab=sn1}
C {lab_pin.sym} 1600 830 0 1 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 800 0 0 {name=C20 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1800 770 0 1 {name=l135 lab=xn1}
C {lab_pin.sym} 1800 830 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=M25 l=2u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=l138 lab=vblp}
C {lab_pin.sym} 1220 1430 0 1 {name=l139 lab=bp1}
C {lab_pin.sym} 1220 1400 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l141 lab=bp1}
C {lab_pin.sym} 1180 1600 0 0 {name=l142 lab=n1}
C {lab_pin.sym} 1220 1630 0 1 {name=l143 lab=mid1}
C {lab_pin.sym} 1220 1600 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l145 lab=mid1}
C {lab_pin.sym} 1180 1800 0 0 {name=l146 lab=n1}
C {lab_pin.sym} 1220 1830 0 1 {name=l147 lab=bn1}
C {lab_pin.sym} 1220 1800 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=M28 l=2u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l149 lab=bn1}
C {lab_pin.sym} 1180 2000 0 0 {name=l150 lab=vbln}
C {lab_pin.sym} 1220 2030 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1220 2000 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1580 1600 0 0 {name=l154 lab=mid1}
C {lab_pin.sym} 1620 1630 0 1 {name=l155 lab=ph1}
C {lab_pin.sym} 1620 1600 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l157 lab=ph1}
C {lab_pin.sym} 1580 1800 0 0 {name=l158 lab=mid1}
C {lab_pin.sym} 1620 1830 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1400 0 0 {name=C21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 1 {name=l161 lab=mid1}
C {lab_pin.sym} 1800 1430 0 1 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1400 0 0 {name=C22 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2000 1370 0 1 {name=l163 lab=bp1}
C {lab_pin.sym} 2000 1430 0 1 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1600 0 0 {name=C23 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 1 {name=l165 lab=bn1}
C {lab_pin.sym} 2000 1630 0 1 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2000 0 0 {name=C24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 1970 0 1 {name=l167 lab=ph1}
C {lab_pin.sym} 1800 2030 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M31 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l170 lab=vblp}
C {lab_pin.sym} 2420 30 0 1 {name=l171 lab=sp2}
C {lab_pin.sym} 2420 0 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M32 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=l174 lab=vbhp}
C {lab_pin.sym} 2620 30 0 1 {name=l175 lab=xp2}
C {lab_pin.sym} 2620 0 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 200 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l177 lab=xp2}
C {lab_pin.sym} 2580 200 0 0 {name=l178 lab=swb}
C {lab_pin.sym} 2620 230 0 1 {name=l179 lab=sp2}
C {lab_pin.sym} 2620 200 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l181 lab=sp2}
C {lab_pin.sym} 2380 400 0 0 {name=l182 lab=n1}
C {lab_pin.sym} 2420 430 0 1 {name=l183 lab=n2}
C {lab_pin.sym} 2420 400 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l185 lab=n2}
C {lab_pin.sym} 2380 600 0 0 {name=l186 lab=n1}
C {lab_pin.sym} 2420 630 0 1 {name=l187 lab=sn2}
C {lab_pin.sym} 2420 600 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l189 lab=sn2}
C {lab_pin.sym} 2580 800 0 0 {name=l190 lab=sw}
C {lab_pin.sym} 2620 830 0 1 {name=l191 lab=xn2}
C {lab_pin.sym} 2620 800 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=M37 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l193 lab=sn2}
C {lab_pin.sym} 2380 1000 0 0 {name=l194 lab=vbln}
C {lab_pin.sym} 2420 1030 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2420 1000 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1000 0 0 {name=M38 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l197 lab=xn2}
C {lab_pin.sym} 2580 1000 0 0 {name=l198 lab=vbhn}
C {lab_pin.sym} 2620 1030 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2620 1000 0 1 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 400 0 0 {name=C25 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 370 0 1 {name=l201 lab=n2}
C {lab_pin.sym} 2800 430 0 1 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 600 0 0 {name=C26 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2800 570 0 1 {name=l203 lab=sp2}
C {lab_pin.sym} 2800 630 0 1 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 600 0 0 {name=C27 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3000 570 0 1 {name=l205 lab=xp2}
C {lab_pin.sym} 3000 630 0 1 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 800 0 0 {name=C28 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2800 770 0 1 {name=l207 lab=sn2}
C {lab_pin.sym} 2800 830 0 1 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 800 0 0 {name=C29 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3000 770 0 1 {name=l209 lab=xn2}
C {lab_pin.sym} 3000 830 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1400 0 0 {name=M39 l=2u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 2380 1400 0 0 {name=l212 lab=vblp}
C {lab_pin.sym} 2420 1430 0 1 {name=l213 lab=bp2}
C {lab_pin.sym} 2420 1400 0 1 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 1 {name=l215 lab=bp2}
C {lab_pin.sym} 2380 1600 0 0 {name=l216 lab=n2}
C {lab_pin.sym} 2420 1630 0 1 {name=l217 lab=mid2}
C {lab_pin.sym} 2420 1600 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l219 lab=mid2}
C {lab_pin.sym} 2380 1800 0 0 {name=l220 lab=n2}
C {lab_pin.sym} 2420 1830 0 1 {name=l221 lab=bn2}
C {lab_pin.sym} 2420 1800 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2000 0 0 {name=M42 l=2u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 1 {name=l223 lab=bn2}
C {lab_pin.sym} 2380 2000 0 0 {name=l224 lab=vbln}
C {lab_pin.sym} 2420 2030 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 2420 2000 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1600 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 2780 1600 0 0 {name=l228 lab=mid2}
C {lab_pin.sym} 2820 1630 0 1 {name=l229 lab=ph2}
C {lab_pin.sym} 2820 1600 0 1 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l231 lab=ph2}
C {lab_pin.sym} 2780 1800 0 0 {name=l232 lab=mid2}
C {lab_pin.sym} 2820 1830 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 2820 1800 0 1 {name=l234 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 1400 0 0 {name=C30 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 1370 0 1 {name=l235 lab=mid2}
C {lab_pin.sym} 3000 1430 0 1 {name=l236 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 1400 0 0 {name=C31 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3200 1370 0 1 {name=l237 lab=bp2}
C {lab_pin.sym} 3200 1430 0 1 {name=l238 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 1600 0 0 {name=C32 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3200 1570 0 1 {name=l239 lab=bn2}
C {lab_pin.sym} 3200 1630 0 1 {name=l240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 2000 0 0 {name=C33 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 1970 0 1 {name=l241 lab=ph2}
C {lab_pin.sym} 3000 2030 0 1 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=M45 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l244 lab=vblp}
C {lab_pin.sym} 3620 30 0 1 {name=l245 lab=sp3}
C {lab_pin.sym} 3620 0 0 1 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=M46 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 3780 0 0 0 {name=l248 lab=vbhp}
C {lab_pin.sym} 3820 30 0 1 {name=l249 lab=xp3}
C {lab_pin.sym} 3820 0 0 1 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 200 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 170 0 1 {name=l251 lab=xp3}
C {lab_pin.sym} 3780 200 0 0 {name=l252 lab=swb}
C {lab_pin.sym} 3820 230 0 1 {name=l253 lab=sp3}
C {lab_pin.sym} 3820 200 0 1 {name=l254 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 400 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l255 lab=sp3}
C {lab_pin.sym} 3580 400 0 0 {name=l256 lab=n2}
C {lab_pin.sym} 3620 430 0 1 {name=l257 lab=n3}
C {lab_pin.sym} 3620 400 0 1 {name=l258 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 600 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=l259 lab=n3}
C {lab_pin.sym} 3580 600 0 0 {name=l260 lab=n2}
C {lab_pin.sym} 3620 630 0 1 {name=l261 lab=sn3}
C {lab_pin.sym} 3620 600 0 1 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 800 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 770 0 1 {name=l263 lab=sn3}
C {lab_pin.sym} 3780 800 0 0 {name=l264 lab=sw}
C {lab_pin.sym} 3820 830 0 1 {name=l265 lab=xn3}
C {lab_pin.sym} 3820 800 0 1 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1000 0 0 {name=M51 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 970 0 1 {name=l267 lab=sn3}
C {lab_pin.sym} 3580 1000 0 0 {name=l268 lab=vbln}
C {lab_pin.sym} 3620 1030 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 3620 1000 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1000 0 0 {name=M52 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 970 0 1 {name=l271 lab=xn3}
C {lab_pin.sym} 3780 1000 0 0 {name=l272 lab=vbhn}
C {lab_pin.sym} 3820 1030 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 3820 1000 0 1 {name=l274 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4000 400 0 0 {name=C34 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 370 0 1 {name=l275 lab=n3}
C {lab_pin.sym} 4000 430 0 1 {name=l276 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4000 600 0 0 {name=C35 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 4000 570 0 1 {name=l277 lab=sp3}
C {lab_pin.sym} 4000 630 0 1 {name=l278 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 600 0 0 {name=C36 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 4200 570 0 1 {name=l279 lab=xp3}
C {lab_pin.sym} 4200 630 0 1 {name=l280 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4000 800 0 0 {name=C37 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 4000 770 0 1 {name=l281 lab=sn3}
C {lab_pin.sym} 4000 830 0 1 {name=l282 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 800 0 0 {name=C38 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 4200 770 0 1 {name=l283 lab=xn3}
C {lab_pin.sym} 4200 830 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1400 0 0 {name=M53 l=2u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1370 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 3580 1400 0 0 {name=l286 lab=vblp}
C {lab_pin.sym} 3620 1430 0 1 {name=l287 lab=bp3}
C {lab_pin.sym} 3620 1400 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1600 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1570 0 1 {name=l289 lab=bp3}
C {lab_pin.sym} 3580 1600 0 0 {name=l290 lab=n3}
C {lab_pin.sym} 3620 1630 0 1 {name=l291 lab=mid3}
C {lab_pin.sym} 3620 1600 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1800 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1770 0 1 {name=l293 lab=mid3}
C {lab_pin.sym} 3580 1800 0 0 {name=l294 lab=n3}
C {lab_pin.sym} 3620 1830 0 1 {name=l295 lab=bn3}
C {lab_pin.sym} 3620 1800 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2000 0 0 {name=M56 l=2u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1970 0 1 {name=l297 lab=bn3}
C {lab_pin.sym} 3580 2000 0 0 {name=l298 lab=vbln}
C {lab_pin.sym} 3620 2030 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 3620 2000 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1600 0 0 {name=M57 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1570 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 3980 1600 0 0 {name=l302 lab=mid3}
C {lab_pin.sym} 4020 1630 0 1 {name=l303 lab=ph3}
C {lab_pin.sym} 4020 1600 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1800 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1770 0 1 {name=l305 lab=ph3}
C {lab_pin.sym} 3980 1800 0 0 {name=l306 lab=mid3}
C {lab_pin.sym} 4020 1830 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 4020 1800 0 1 {name=l308 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 1400 0 0 {name=C39 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4200 1370 0 1 {name=l309 lab=mid3}
C {lab_pin.sym} 4200 1430 0 1 {name=l310 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4400 1400 0 0 {name=C40 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 4400 1370 0 1 {name=l311 lab=bp3}
C {lab_pin.sym} 4400 1430 0 1 {name=l312 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4400 1600 0 0 {name=C41 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 4400 1570 0 1 {name=l313 lab=bn3}
C {lab_pin.sym} 4400 1630 0 1 {name=l314 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 2000 0 0 {name=C42 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4200 1970 0 1 {name=l315 lab=ph3}
C {lab_pin.sym} 4200 2030 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=M59 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 4780 0 0 0 {name=l318 lab=vblp}
C {lab_pin.sym} 4820 30 0 1 {name=l319 lab=sp4}
C {lab_pin.sym} 4820 0 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 0 0 0 {name=M60 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -30 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 4980 0 0 0 {name=l322 lab=vbhp}
C {lab_pin.sym} 5020 30 0 1 {name=l323 lab=xp4}
C {lab_pin.sym} 5020 0 0 1 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 200 0 0 {name=M61 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 170 0 1 {name=l325 lab=xp4}
C {lab_pin.sym} 4980 200 0 0 {name=l326 lab=swb}
C {lab_pin.sym} 5020 230 0 1 {name=l327 lab=sp4}
C {lab_pin.sym} 5020 200 0 1 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 400 0 0 {name=M62 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 370 0 1 {name=l329 lab=sp4}
C {lab_pin.sym} 4780 400 0 0 {name=l330 lab=n3}
C {lab_pin.sym} 4820 430 0 1 {name=l331 lab=n4}
C {lab_pin.sym} 4820 400 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 600 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 570 0 1 {name=l333 lab=n4}
C {lab_pin.sym} 4780 600 0 0 {name=l334 lab=n3}
C {lab_pin.sym} 4820 630 0 1 {name=l335 lab=sn4}
C {lab_pin.sym} 4820 600 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 800 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 770 0 1 {name=l337 lab=sn4}
C {lab_pin.sym} 4980 800 0 0 {name=l338 lab=sw}
C {lab_pin.sym} 5020 830 0 1 {name=l339 lab=xn4}
C {lab_pin.sym} 5020 800 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1000 0 0 {name=M65 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 970 0 1 {name=l341 lab=sn4}
C {lab_pin.sym} 4780 1000 0 0 {name=l342 lab=vbln}
C {lab_pin.sym} 4820 1030 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 4820 1000 0 1 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 1000 0 0 {name=M66 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 970 0 1 {name=l345 lab=xn4}
C {lab_pin.sym} 4980 1000 0 0 {name=l346 lab=vbhn}
C {lab_pin.sym} 5020 1030 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 5020 1000 0 1 {name=l348 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5200 400 0 0 {name=C43 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5200 370 0 1 {name=l349 lab=n4}
C {lab_pin.sym} 5200 430 0 1 {name=l350 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5200 600 0 0 {name=C44 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 5200 570 0 1 {name=l351 lab=sp4}
C {lab_pin.sym} 5200 630 0 1 {name=l352 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5400 600 0 0 {name=C45 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 5400 570 0 1 {name=l353 lab=xp4}
C {lab_pin.sym} 5400 630 0 1 {name=l354 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5200 800 0 0 {name=C46 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 5200 770 0 1 {name=l355 lab=sn4}
C {lab_pin.sym} 5200 830 0 1 {name=l356 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5400 800 0 0 {name=C47 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 5400 770 0 1 {name=l357 lab=xn4}
C {lab_pin.sym} 5400 830 0 1 {name=l358 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1400 0 0 {name=M67 l=2u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1370 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 4780 1400 0 0 {name=l360 lab=vblp}
C {lab_pin.sym} 4820 1430 0 1 {name=l361 lab=bp4}
C {lab_pin.sym} 4820 1400 0 1 {name=l362 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1600 0 0 {name=M68 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1570 0 1 {name=l363 lab=bp4}
C {lab_pin.sym} 4780 1600 0 0 {name=l364 lab=n4}
C {lab_pin.sym} 4820 1630 0 1 {name=l365 lab=mid4}
C {lab_pin.sym} 4820 1600 0 1 {name=l366 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1800 0 0 {name=M69 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1770 0 1 {name=l367 lab=mid4}
C {lab_pin.sym} 4780 1800 0 0 {name=l368 lab=n4}
C {lab_pin.sym} 4820 1830 0 1 {name=l369 lab=bn4}
C {lab_pin.sym} 4820 1800 0 1 {name=l370 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 2000 0 0 {name=M70 l=2u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1970 0 1 {name=l371 lab=bn4}
C {lab_pin.sym} 4780 2000 0 0 {name=l372 lab=vbln}
C {lab_pin.sym} 4820 2030 0 1 {name=l373 lab=vss}
C {lab_pin.sym} 4820 2000 0 1 {name=l374 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 1600 0 0 {name=M71 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 1570 0 1 {name=l375 lab=vdd}
C {lab_pin.sym} 5180 1600 0 0 {name=l376 lab=mid4}
C {lab_pin.sym} 5220 1630 0 1 {name=l377 lab=ph4}
C {lab_pin.sym} 5220 1600 0 1 {name=l378 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1800 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 1770 0 1 {name=l379 lab=ph4}
C {lab_pin.sym} 5180 1800 0 0 {name=l380 lab=mid4}
C {lab_pin.sym} 5220 1830 0 1 {name=l381 lab=vss}
C {lab_pin.sym} 5220 1800 0 1 {name=l382 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5400 1400 0 0 {name=C48 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5400 1370 0 1 {name=l383 lab=mid4}
C {lab_pin.sym} 5400 1430 0 1 {name=l384 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5600 1400 0 0 {name=C49 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 5600 1370 0 1 {name=l385 lab=bp4}
C {lab_pin.sym} 5600 1430 0 1 {name=l386 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5600 1600 0 0 {name=C50 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 5600 1570 0 1 {name=l387 lab=bn4}
C {lab_pin.sym} 5600 1630 0 1 {name=l388 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5400 2000 0 0 {name=C51 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5400 1970 0 1 {name=l389 lab=ph4}
C {lab_pin.sym} 5400 2030 0 1 {name=l390 lab=vss}
