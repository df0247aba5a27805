v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -780 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -760 0 0 {name=p3 lab=vbln}
C {ipin.sym} -400 -740 0 0 {name=p4 lab=vblp}
C {ipin.sym} -400 -720 0 0 {name=p5 lab=vbhn}
C {ipin.sym} -400 -700 0 0 {name=p6 lab=vbhp}
C {ipin.sym} -400 -680 0 0 {name=p7 lab=sw}
C {opin.sym} -400 -660 0 0 {name=p8 lab=ph0}
C {opin.sym} -400 -640 0 0 {name=p9 lab=ph1}
C {opin.sym} -400 -620 0 0 {name=p10 lab=ph2}
C {opin.sym} -400 -600 0 0 {name=p11 lab=ph3}
C {opin.sym} -400 -580 0 0 {name=p12 lab=ph4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=sw}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=swb}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {sw complement for the pmos switches} 70 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l5 lab=swb}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=sw}
C {lab_pin.sym} 20 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l8 lab=vss}
T {sw complement} 70 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -600 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 -630 0 1 {name=l9 lab=sw}
C {lab_pin.sym} 600 -570 0 1 {name=l10 lab=vss}
T {sw wire along the five stages} 640 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -400 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 -430 0 1 {name=l11 lab=swb}
C {lab_pin.sym} 600 -370 0 1 {name=l12 lab=vss}
T {swb wire along the five stages} 640 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -600 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 1 {name=l13 lab=vbln}
C {lab_pin.sym} 1000 -570 0 1 {name=l14 lab=vss}
T {bias wire} 1040 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -600 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 -630 0 1 {name=l15 lab=vblp}
C {lab_pin.sym} 1400 -570 0 1 {name=l16 lab=vss}
T {bias wire} 1440 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 -600 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 -630 0 1 {name=l17 lab=vbhn}
C {lab_pin.sym} 1800 -570 0 1 {name=l18 lab=vss}
T {bias wire} 1840 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 -600 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 -630 0 1 {name=l19 lab=vbhp}
C {lab_pin.sym} 2200 -570 0 1 {name=l20 lab=vss}
T {bias wire} 2240 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=n4}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=up0}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=vdd}
T {wide core on the rail, never limits} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M4 l=1u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=up0}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=vblp}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=n0}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {fL starve, long l for matching; wide enough to even the edges at fL} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l29 lab=up0}
C {lab_pin.sym} 380 0 0 0 {name=l30 lab=swb}
C {lab_pin.sym} 420 30 0 1 {name=l31 lab=hp0}
C {lab_pin.sym} 420 0 0 1 {name=l32 lab=vdd}
T {small switch at the source, little charge} 470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M6 l=0.3u w=0.17u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l33 lab=hp0}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=vbhp}
C {lab_pin.sym} 420 230 0 1 {name=l35 lab=n0}
C {lab_pin.sym} 420 200 0 1 {name=l36 lab=vdd}
T {fH - fL starve, short so its channel holds little charge; sets fH - fL} 470 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M7 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l37 lab=n0}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=vbhn}
C {lab_pin.sym} 420 430 0 1 {name=l39 lab=hn0}
C {lab_pin.sym} 420 400 0 1 {name=l40 lab=vss}
T {fH - fL starve, short; l evens the edges at fH} 470 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l41 lab=hn0}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=sw}
C {lab_pin.sym} 420 630 0 1 {name=l43 lab=dn0}
C {lab_pin.sym} 420 600 0 1 {name=l44 lab=vss}
T {small switch at the source, little charge} 470 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M9 l=1u w=0.325u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l45 lab=n0}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=vbln}
C {lab_pin.sym} 20 430 0 1 {name=l47 lab=dn0}
C {lab_pin.sym} 20 400 0 1 {name=l48 lab=vss}
T {fL starve, long l for matching; 8% over its master for the buffer input load} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=dn0}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=n4}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {wide core on the rail, never limits} 70 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l53 lab=n0}
C {lab_pin.sym} 800 30 0 1 {name=l54 lab=vss}
T {ring node wire} 840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=C8 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l55 lab=up0}
C {lab_pin.sym} 800 230 0 1 {name=l56 lab=vss}
T {core drain wire} 840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=C9 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l57 lab=dn0}
C {lab_pin.sym} 800 430 0 1 {name=l58 lab=vss}
T {core drain wire} 840 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=C10 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l59 lab=hp0}
C {lab_pin.sym} 1000 230 0 1 {name=l60 lab=vss}
T {shared diffusion} 1040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 400 0 0 {name=C11 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l61 lab=hn0}
C {lab_pin.sym} 1000 430 0 1 {name=l62 lab=vss}
T {shared diffusion} 1040 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M11 l=0.3u w=5.76u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l64 lab=vblp}
C {lab_pin.sym} 20 1030 0 1 {name=l65 lab=bp0}
C {lab_pin.sym} 20 1000 0 1 {name=l66 lab=vdd}
T {wide, caps the crowbar without slowing mid; short l keeps the bias wire light} 70 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l67 lab=bp0}
C {lab_pin.sym} -20 1200 0 0 {name=l68 lab=n0}
C {lab_pin.sym} 20 1230 0 1 {name=l69 lab=mid0}
C {lab_pin.sym} 20 1200 0 1 {name=l70 lab=vdd}
T {light load on the ring node} 70 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M13 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l71 lab=mid0}
C {lab_pin.sym} -20 1400 0 0 {name=l72 lab=n0}
C {lab_pin.sym} 20 1430 0 1 {name=l73 lab=bn0}
C {lab_pin.sym} 20 1400 0 1 {name=l74 lab=vss}
T {wider than the p ratio, pulls the buffer trip down} 70 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M14 l=0.3u w=3.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l75 lab=bn0}
C {lab_pin.sym} -20 1600 0 0 {name=l76 lab=vbln}
C {lab_pin.sym} 20 1630 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l78 lab=vss}
T {wide, caps the crowbar without slowing mid; short l keeps the bias wire light} 70 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l80 lab=mid0}
C {lab_pin.sym} 420 1230 0 1 {name=l81 lab=ph0}
C {lab_pin.sym} 420 1200 0 1 {name=l82 lab=vdd}
T {drives flip-flop and wire} 470 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l83 lab=ph0}
C {lab_pin.sym} 380 1400 0 0 {name=l84 lab=mid0}
C {lab_pin.sym} 420 1430 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 420 1400 0 1 {name=l86 lab=vss}
T {drives flip-flop and wire} 470 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1000 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l87 lab=mid0}
C {lab_pin.sym} 800 1030 0 1 {name=l88 lab=vss}
T {buffer wire} 840 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=C13 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l89 lab=bp0}
C {lab_pin.sym} 800 1230 0 1 {name=l90 lab=vss}
T {starve drain wire} 840 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1400 0 0 {name=C14 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l91 lab=bn0}
C {lab_pin.sym} 800 1430 0 1 {name=l92 lab=vss}
T {starve drain wire} 840 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1600 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l93 lab=ph0}
C {lab_pin.sym} 800 1630 0 1 {name=l94 lab=vss}
T {ph wire to the cell edge} 840 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l96 lab=n0}
C {lab_pin.sym} 1420 30 0 1 {name=l97 lab=up1}
C {lab_pin.sym} 1420 0 0 1 {name=l98 lab=vdd}
T {wide core on the rail, never limits} 1470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M18 l=1u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l99 lab=up1}
C {lab_pin.sym} 1380 200 0 0 {name=l100 lab=vblp}
C {lab_pin.sym} 1420 230 0 1 {name=l101 lab=n1}
C {lab_pin.sym} 1420 200 0 1 {name=l102 lab=vdd}
T {fL starve, long l for matching; wide enough to even the edges at fL} 1470 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l103 lab=up1}
C {lab_pin.sym} 1780 0 0 0 {name=l104 lab=swb}
C {lab_pin.sym} 1820 30 0 1 {name=l105 lab=hp1}
C {lab_pin.sym} 1820 0 0 1 {name=l106 lab=vdd}
T {small switch at the source, little charge} 1870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M20 l=0.3u w=0.17u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l107 lab=hp1}
C {lab_pin.sym} 1780 200 0 0 {name=l108 lab=vbhp}
C {lab_pin.sym} 1820 230 0 1 {name=l109 lab=n1}
C {lab_pin.sym} 1820 200 0 1 {name=l110 lab=vdd}
T {fH - fL starve, short so its channel holds little charge; sets fH - fL} 1870 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M21 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l111 lab=n1}
C {lab_pin.sym} 1780 400 0 0 {name=l112 lab=vbhn}
C {lab_pin.sym} 1820 430 0 1 {name=l113 lab=hn1}
C {lab_pin.sym} 1820 400 0 1 {name=l114 lab=vss}
T {fH - fL starve, short; l evens the edges at fH} 1870 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l115 lab=hn1}
C {lab_pin.sym} 1780 600 0 0 {name=l116 lab=sw}
C {lab_pin.sym} 1820 630 0 1 {name=l117 lab=dn1}
C {lab_pin.sym} 1820 600 0 1 {name=l118 lab=vss}
T {small switch at the source, little charge} 1870 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M23 l=1u w=0.325u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l119 lab=n1}
C {lab_pin.sym} 1380 400 0 0 {name=l120 lab=vbln}
C {lab_pin.sym} 1420 430 0 1 {name=l121 lab=dn1}
C {lab_pin.sym} 1420 400 0 1 {name=l122 lab=vss}
T {fL starve, long l for matching; 8% over its master for the buffer input load} 1470 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l123 lab=dn1}
C {lab_pin.sym} 1380 600 0 0 {name=l124 lab=n0}
C {lab_pin.sym} 1420 630 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l126 lab=vss}
T {wide core on the rail, never limits} 1470 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 0 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 1 {name=l127 lab=n1}
C {lab_pin.sym} 2200 30 0 1 {name=l128 lab=vss}
T {ring node wire} 2240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 200 0 0 {name=C17 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2200 170 0 1 {name=l129 lab=up1}
C {lab_pin.sym} 2200 230 0 1 {name=l130 lab=vss}
T {core drain wire} 2240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 400 0 0 {name=C18 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2200 370 0 1 {name=l131 lab=dn1}
C {lab_pin.sym} 2200 430 0 1 {name=l132 lab=vss}
T {core drain wire} 2240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 200 0 0 {name=C19 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 2400 170 0 1 {name=l133 lab=hp1}
C {lab_pin.sym} 2400 230 0 1 {name=l134 lab=vss}
T {shared diffusion} 2440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 400 0 0 {name=C20 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 2400 370 0 1 {name=l135 lab=hn1}
C {lab_pin.sym} 2400 430 0 1 {name=l136 lab=vss}
T {shared diffusion} 2440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=M25 l=0.3u w=5.76u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1380 1000 0 0 {name=l138 lab=vblp}
C {lab_pin.sym} 1420 1030 0 1 {name=l139 lab=bp1}
C {lab_pin.sym} 1420 1000 0 1 {name=l140 lab=vdd}
T {wide, caps the crowbar without slowing mid; short l keeps the bias wire light} 1470 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l141 lab=bp1}
C {lab_pin.sym} 1380 1200 0 0 {name=l142 lab=n1}
C {lab_pin.sym} 1420 1230 0 1 {name=l143 lab=mid1}
C {lab_pin.sym} 1420 1200 0 1 {name=l144 lab=vdd}
T {light load on the ring node} 1470 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=M27 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l145 lab=mid1}
C {lab_pin.sym} 1380 1400 0 0 {name=l146 lab=n1}
C {lab_pin.sym} 1420 1430 0 1 {name=l147 lab=bn1}
C {lab_pin.sym} 1420 1400 0 1 {name=l148 lab=vss}
T {wider than the p ratio, pulls the buffer trip down} 1470 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=M28 l=0.3u w=3.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l149 lab=bn1}
C {lab_pin.sym} 1380 1600 0 0 {name=l150 lab=vbln}
C {lab_pin.sym} 1420 1630 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1420 1600 0 1 {name=l152 lab=vss}
T {wide, caps the crowbar without slowing mid; short l keeps the bias wire light} 1470 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l154 lab=mid1}
C {lab_pin.sym} 1820 1230 0 1 {name=l155 lab=ph1}
C {lab_pin.sym} 1820 1200 0 1 {name=l156 lab=vdd}
T {drives flip-flop and wire} 1870 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l157 lab=ph1}
C {lab_pin.sym} 1780 1400 0 0 {name=l158 lab=mid1}
C {lab_pin.sym} 1820 1430 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1820 1400 0 1 {name=l160 lab=vss}
T {drives flip-flop and wire} 1870 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 1000 0 0 {name=C21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2200 970 0 1 {name=l161 lab=mid1}
C {lab_pin.sym} 2200 1030 0 1 {name=l162 lab=vss}
T {buffer wire} 2240 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 1200 0 0 {name=C22 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2200 1170 0 1 {name=l163 lab=bp1}
C {lab_pin.sym} 2200 1230 0 1 {name=l164 lab=vss}
T {starve drain wire} 2240 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 1400 0 0 {name=C23 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2200 1370 0 1 {name=l165 lab=bn1}
C {lab_pin.sym} 2200 1430 0 1 {name=l166 lab=vss}
T {starve drain wire} 2240 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 1600 0 0 {name=C24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2200 1570 0 1 {name=l167 lab=ph1}
C {lab_pin.sym} 2200 1630 0 1 {name=l168 lab=vss}
T {ph wire to the cell edge} 2240 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l170 lab=n1}
C {lab_pin.sym} 2820 30 0 1 {name=l171 lab=up2}
C {lab_pin.sym} 2820 0 0 1 {name=l172 lab=vdd}
T {wide core on the rail, never limits} 2870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=M32 l=1u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l173 lab=up2}
C {lab_pin.sym} 2780 200 0 0 {name=l174 lab=vblp}
C {lab_pin.sym} 2820 230 0 1 {name=l175 lab=n2}
C {lab_pin.sym} 2820 200 0 1 {name=l176 lab=vdd}
T {fL starve, long l for matching; wide enough to even the edges at fL} 2870 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=M33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l177 lab=up2}
C {lab_pin.sym} 3180 0 0 0 {name=l178 lab=swb}
C {lab_pin.sym} 3220 30 0 1 {name=l179 lab=hp2}
C {lab_pin.sym} 3220 0 0 1 {name=l180 lab=vdd}
T {small switch at the source, little charge} 3270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 0 {name=M34 l=0.3u w=0.17u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 170 0 1 {name=l181 lab=hp2}
C {lab_pin.sym} 3180 200 0 0 {name=l182 lab=vbhp}
C {lab_pin.sym} 3220 230 0 1 {name=l183 lab=n2}
C {lab_pin.sym} 3220 200 0 1 {name=l184 lab=vdd}
T {fH - fL starve, short so its channel holds little charge; sets fH - fL} 3270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 400 0 0 {name=M35 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=l185 lab=n2}
C {lab_pin.sym} 3180 400 0 0 {name=l186 lab=vbhn}
C {lab_pin.sym} 3220 430 0 1 {name=l187 lab=hn2}
C {lab_pin.sym} 3220 400 0 1 {name=l188 lab=vss}
T {fH - fL starve, short; l evens the edges at fH} 3270 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l189 lab=hn2}
C {lab_pin.sym} 3180 600 0 0 {name=l190 lab=sw}
C {lab_pin.sym} 3220 630 0 1 {name=l191 lab=dn2}
C {lab_pin.sym} 3220 600 0 1 {name=l192 lab=vss}
T {small switch at the source, little charge} 3270 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=M37 l=1u w=0.325u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l193 lab=n2}
C {lab_pin.sym} 2780 400 0 0 {name=l194 lab=vbln}
C {lab_pin.sym} 2820 430 0 1 {name=l195 lab=dn2}
C {lab_pin.sym} 2820 400 0 1 {name=l196 lab=vss}
T {fL starve, long l for matching; 8% over its master for the buffer input load} 2870 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l197 lab=dn2}
C {lab_pin.sym} 2780 600 0 0 {name=l198 lab=n1}
C {lab_pin.sym} 2820 630 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2820 600 0 1 {name=l200 lab=vss}
T {wide core on the rail, never limits} 2870 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 0 0 0 {name=C25 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l201 lab=n2}
C {lab_pin.sym} 3600 30 0 1 {name=l202 lab=vss}
T {ring node wire} 3640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 200 0 0 {name=C26 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3600 170 0 1 {name=l203 lab=up2}
C {lab_pin.sym} 3600 230 0 1 {name=l204 lab=vss}
T {core drain wire} 3640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 400 0 0 {name=C27 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3600 370 0 1 {name=l205 lab=dn2}
C {lab_pin.sym} 3600 430 0 1 {name=l206 lab=vss}
T {core drain wire} 3640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 200 0 0 {name=C28 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 3800 170 0 1 {name=l207 lab=hp2}
C {lab_pin.sym} 3800 230 0 1 {name=l208 lab=vss}
T {shared diffusion} 3840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 400 0 0 {name=C29 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 3800 370 0 1 {name=l209 lab=hn2}
C {lab_pin.sym} 3800 430 0 1 {name=l210 lab=vss}
T {shared diffusion} 3840 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1000 0 0 {name=M39 l=0.3u w=5.76u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 2780 1000 0 0 {name=l212 lab=vblp}
C {lab_pin.sym} 2820 1030 0 1 {name=l213 lab=bp2}
C {lab_pin.sym} 2820 1000 0 1 {name=l214 lab=vdd}
T {wide, caps the crowbar without slowing mid; short l keeps the bias wire light} 2870 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l215 lab=bp2}
C {lab_pin.sym} 2780 1200 0 0 {name=l216 lab=n2}
C {lab_pin.sym} 2820 1230 0 1 {name=l217 lab=mid2}
C {lab_pin.sym} 2820 1200 0 1 {name=l218 lab=vdd}
T {light load on the ring node} 2870 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1400 0 0 {name=M41 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 1 {name=l219 lab=mid2}
C {lab_pin.sym} 2780 1400 0 0 {name=l220 lab=n2}
C {lab_pin.sym} 2820 1430 0 1 {name=l221 lab=bn2}
C {lab_pin.sym} 2820 1400 0 1 {name=l222 lab=vss}
T {wider than the p ratio, pulls the buffer trip down} 2870 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1600 0 0 {name=M42 l=0.3u w=3.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l223 lab=bn2}
C {lab_pin.sym} 2780 1600 0 0 {name=l224 lab=vbln}
C {lab_pin.sym} 2820 1630 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 2820 1600 0 1 {name=l226 lab=vss}
T {wide, caps the crowbar without slowing mid; short l keeps the bias wire light} 2870 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1200 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 3180 1200 0 0 {name=l228 lab=mid2}
C {lab_pin.sym} 3220 1230 0 1 {name=l229 lab=ph2}
C {lab_pin.sym} 3220 1200 0 1 {name=l230 lab=vdd}
T {drives flip-flop and wire} 3270 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1400 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1370 0 1 {name=l231 lab=ph2}
C {lab_pin.sym} 3180 1400 0 0 {name=l232 lab=mid2}
C {lab_pin.sym} 3220 1430 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 3220 1400 0 1 {name=l234 lab=vss}
T {drives flip-flop and wire} 3270 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 1000 0 0 {name=C30 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3600 970 0 1 {name=l235 lab=mid2}
C {lab_pin.sym} 3600 1030 0 1 {name=l236 lab=vss}
T {buffer wire} 3640 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 1200 0 0 {name=C31 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3600 1170 0 1 {name=l237 lab=bp2}
C {lab_pin.sym} 3600 1230 0 1 {name=l238 lab=vss}
T {starve drain wire} 3640 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 1400 0 0 {name=C32 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3600 1370 0 1 {name=l239 lab=bn2}
C {lab_pin.sym} 3600 1430 0 1 {name=l240 lab=vss}
T {starve drain wire} 3640 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 1600 0 0 {name=C33 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3600 1570 0 1 {name=l241 lab=ph2}
C {lab_pin.sym} 3600 1630 0 1 {name=l242 lab=vss}
T {ph wire to the cell edge} 3640 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 4180 0 0 0 {name=l244 lab=n2}
C {lab_pin.sym} 4220 30 0 1 {name=l245 lab=up3}
C {lab_pin.sym} 4220 0 0 1 {name=l246 lab=vdd}
T {wide core on the rail, never limits} 4270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 200 0 0 {name=M46 l=1u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 170 0 1 {name=l247 lab=up3}
C {lab_pin.sym} 4180 200 0 0 {name=l248 lab=vblp}
C {lab_pin.sym} 4220 230 0 1 {name=l249 lab=n3}
C {lab_pin.sym} 4220 200 0 1 {name=l250 lab=vdd}
T {fL starve, long l for matching; wide enough to even the edges at fL} 4270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 0 0 0 {name=M47 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 1 {name=l251 lab=up3}
C {lab_pin.sym} 4580 0 0 0 {name=l252 lab=swb}
C {lab_pin.sym} 4620 30 0 1 {name=l253 lab=hp3}
C {lab_pin.sym} 4620 0 0 1 {name=l254 lab=vdd}
T {small switch at the source, little charge} 4670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 200 0 0 {name=M48 l=0.3u w=0.17u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 170 0 1 {name=l255 lab=hp3}
C {lab_pin.sym} 4580 200 0 0 {name=l256 lab=vbhp}
C {lab_pin.sym} 4620 230 0 1 {name=l257 lab=n3}
C {lab_pin.sym} 4620 200 0 1 {name=l258 lab=vdd}
T {fH - fL starve, short so its channel holds little charge; sets fH - fL} 4670 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 400 0 0 {name=M49 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 370 0 1 {name=l259 lab=n3}
C {lab_pin.sym} 4580 400 0 0 {name=l260 lab=vbhn}
C {lab_pin.sym} 4620 430 0 1 {name=l261 lab=hn3}
C {lab_pin.sym} 4620 400 0 1 {name=l262 lab=vss}
T {fH - fL starve, short; l evens the edges at fH} 4670 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 600 0 0 {name=M50 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 570 0 1 {name=l263 lab=hn3}
C {lab_pin.sym} 4580 600 0 0 {name=l264 lab=sw}
C {lab_pin.sym} 4620 630 0 1 {name=l265 lab=dn3}
C {lab_pin.sym} 4620 600 0 1 {name=l266 lab=vss}
T {small switch at the source, little charge} 4670 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 400 0 0 {name=M51 l=1u w=0.325u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 370 0 1 {name=l267 lab=n3}
C {lab_pin.sym} 4180 400 0 0 {name=l268 lab=vbln}
C {lab_pin.sym} 4220 430 0 1 {name=l269 lab=dn3}
C {lab_pin.sym} 4220 400 0 1 {name=l270 lab=vss}
T {fL starve, long l for matching; 8% over its master for the buffer input load} 4270 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 600 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 570 0 1 {name=l271 lab=dn3}
C {lab_pin.sym} 4180 600 0 0 {name=l272 lab=n2}
C {lab_pin.sym} 4220 630 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 4220 600 0 1 {name=l274 lab=vss}
T {wide core on the rail, never limits} 4270 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5000 0 0 0 {name=C34 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5000 -30 0 1 {name=l275 lab=n3}
C {lab_pin.sym} 5000 30 0 1 {name=l276 lab=vss}
T {ring node wire} 5040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5000 200 0 0 {name=C35 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 5000 170 0 1 {name=l277 lab=up3}
C {lab_pin.sym} 5000 230 0 1 {name=l278 lab=vss}
T {core drain wire} 5040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5000 400 0 0 {name=C36 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 5000 370 0 1 {name=l279 lab=dn3}
C {lab_pin.sym} 5000 430 0 1 {name=l280 lab=vss}
T {core drain wire} 5040 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5200 200 0 0 {name=C37 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 5200 170 0 1 {name=l281 lab=hp3}
C {lab_pin.sym} 5200 230 0 1 {name=l282 lab=vss}
T {shared diffusion} 5240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5200 400 0 0 {name=C38 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 5200 370 0 1 {name=l283 lab=hn3}
C {lab_pin.sym} 5200 430 0 1 {name=l284 lab=vss}
T {shared diffusion} 5240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1000 0 0 {name=M53 l=0.3u w=5.76u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 970 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 4180 1000 0 0 {name=l286 lab=vblp}
C {lab_pin.sym} 4220 1030 0 1 {name=l287 lab=bp3}
C {lab_pin.sym} 4220 1000 0 1 {name=l288 lab=vdd}
T {wide, caps the crowbar without slowing mid; short l keeps the bias wire light} 4270 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1200 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1170 0 1 {name=l289 lab=bp3}
C {lab_pin.sym} 4180 1200 0 0 {name=l290 lab=n3}
C {lab_pin.sym} 4220 1230 0 1 {name=l291 lab=mid3}
C {lab_pin.sym} 4220 1200 0 1 {name=l292 lab=vdd}
T {light load on the ring node} 4270 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1400 0 0 {name=M55 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1370 0 1 {name=l293 lab=mid3}
C {lab_pin.sym} 4180 1400 0 0 {name=l294 lab=n3}
C {lab_pin.sym} 4220 1430 0 1 {name=l295 lab=bn3}
C {lab_pin.sym} 4220 1400 0 1 {name=l296 lab=vss}
T {wider than the p ratio, pulls the buffer trip down} 4270 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1600 0 0 {name=M56 l=0.3u w=3.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1570 0 1 {name=l297 lab=bn3}
C {lab_pin.sym} 4180 1600 0 0 {name=l298 lab=vbln}
C {lab_pin.sym} 4220 1630 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 4220 1600 0 1 {name=l300 lab=vss}
T {wide, caps the crowbar without slowing mid; short l keeps the bias wire light} 4270 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 1200 0 0 {name=M57 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 1170 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 4580 1200 0 0 {name=l302 lab=mid3}
C {lab_pin.sym} 4620 1230 0 1 {name=l303 lab=ph3}
C {lab_pin.sym} 4620 1200 0 1 {name=l304 lab=vdd}
T {drives flip-flop and wire} 4670 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1400 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 1370 0 1 {name=l305 lab=ph3}
C {lab_pin.sym} 4580 1400 0 0 {name=l306 lab=mid3}
C {lab_pin.sym} 4620 1430 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 4620 1400 0 1 {name=l308 lab=vss}
T {drives flip-flop and wire} 4670 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5000 1000 0 0 {name=C39 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5000 970 0 1 {name=l309 lab=mid3}
C {lab_pin.sym} 5000 1030 0 1 {name=l310 lab=vss}
T {buffer wire} 5040 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5000 1200 0 0 {name=C40 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 5000 1170 0 1 {name=l311 lab=bp3}
C {lab_pin.sym} 5000 1230 0 1 {name=l312 lab=vss}
T {starve drain wire} 5040 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5000 1400 0 0 {name=C41 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 5000 1370 0 1 {name=l313 lab=bn3}
C {lab_pin.sym} 5000 1430 0 1 {name=l314 lab=vss}
T {starve drain wire} 5040 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5000 1600 0 0 {name=C42 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5000 1570 0 1 {name=l315 lab=ph3}
C {lab_pin.sym} 5000 1630 0 1 {name=l316 lab=vss}
T {ph wire to the cell edge} 5040 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=M59 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 5580 0 0 0 {name=l318 lab=n3}
C {lab_pin.sym} 5620 30 0 1 {name=l319 lab=up4}
C {lab_pin.sym} 5620 0 0 1 {name=l320 lab=vdd}
T {wide core on the rail, never limits} 5670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 200 0 0 {name=M60 l=1u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 170 0 1 {name=l321 lab=up4}
C {lab_pin.sym} 5580 200 0 0 {name=l322 lab=vblp}
C {lab_pin.sym} 5620 230 0 1 {name=l323 lab=n4}
C {lab_pin.sym} 5620 200 0 1 {name=l324 lab=vdd}
T {fL starve, long l for matching; wide enough to even the edges at fL} 5670 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 0 0 0 {name=M61 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -30 0 1 {name=l325 lab=up4}
C {lab_pin.sym} 5980 0 0 0 {name=l326 lab=swb}
C {lab_pin.sym} 6020 30 0 1 {name=l327 lab=hp4}
C {lab_pin.sym} 6020 0 0 1 {name=l328 lab=vdd}
T {small switch at the source, little charge} 6070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 200 0 0 {name=M62 l=0.3u w=0.17u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 170 0 1 {name=l329 lab=hp4}
C {lab_pin.sym} 5980 200 0 0 {name=l330 lab=vbhp}
C {lab_pin.sym} 6020 230 0 1 {name=l331 lab=n4}
C {lab_pin.sym} 6020 200 0 1 {name=l332 lab=vdd}
T {fH - fL starve, short so its channel holds little charge; sets fH - fL} 6070 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 400 0 0 {name=M63 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 370 0 1 {name=l333 lab=n4}
C {lab_pin.sym} 5980 400 0 0 {name=l334 lab=vbhn}
C {lab_pin.sym} 6020 430 0 1 {name=l335 lab=hn4}
C {lab_pin.sym} 6020 400 0 1 {name=l336 lab=vss}
T {fH - fL starve, short; l evens the edges at fH} 6070 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 600 0 0 {name=M64 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 570 0 1 {name=l337 lab=hn4}
C {lab_pin.sym} 5980 600 0 0 {name=l338 lab=sw}
C {lab_pin.sym} 6020 630 0 1 {name=l339 lab=dn4}
C {lab_pin.sym} 6020 600 0 1 {name=l340 lab=vss}
T {small switch at the source, little charge} 6070 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 400 0 0 {name=M65 l=1u w=0.325u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 370 0 1 {name=l341 lab=n4}
C {lab_pin.sym} 5580 400 0 0 {name=l342 lab=vbln}
C {lab_pin.sym} 5620 430 0 1 {name=l343 lab=dn4}
C {lab_pin.sym} 5620 400 0 1 {name=l344 lab=vss}
T {fL starve, long l for matching; 8% over its master for the buffer input load} 5670 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 600 0 0 {name=M66 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 570 0 1 {name=l345 lab=dn4}
C {lab_pin.sym} 5580 600 0 0 {name=l346 lab=n3}
C {lab_pin.sym} 5620 630 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 5620 600 0 1 {name=l348 lab=vss}
T {wide core on the rail, never limits} 5670 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6400 0 0 0 {name=C43 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6400 -30 0 1 {name=l349 lab=n4}
C {lab_pin.sym} 6400 30 0 1 {name=l350 lab=vss}
T {ring node wire} 6440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6400 200 0 0 {name=C44 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 6400 170 0 1 {name=l351 lab=up4}
C {lab_pin.sym} 6400 230 0 1 {name=l352 lab=vss}
T {core drain wire} 6440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6400 400 0 0 {name=C45 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 6400 370 0 1 {name=l353 lab=dn4}
C {lab_pin.sym} 6400 430 0 1 {name=l354 lab=vss}
T {core drain wire} 6440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6600 200 0 0 {name=C46 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 6600 170 0 1 {name=l355 lab=hp4}
C {lab_pin.sym} 6600 230 0 1 {name=l356 lab=vss}
T {shared diffusion} 6640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6600 400 0 0 {name=C47 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 6600 370 0 1 {name=l357 lab=hn4}
C {lab_pin.sym} 6600 430 0 1 {name=l358 lab=vss}
T {shared diffusion} 6640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1000 0 0 {name=M67 l=0.3u w=5.76u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 970 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 5580 1000 0 0 {name=l360 lab=vblp}
C {lab_pin.sym} 5620 1030 0 1 {name=l361 lab=bp4}
C {lab_pin.sym} 5620 1000 0 1 {name=l362 lab=vdd}
T {wide, caps the crowbar without slowing mid; short l keeps the bias wire light} 5670 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1200 0 0 {name=M68 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 1170 0 1 {name=l363 lab=bp4}
C {lab_pin.sym} 5580 1200 0 0 {name=l364 lab=n4}
C {lab_pin.sym} 5620 1230 0 1 {name=l365 lab=mid4}
C {lab_pin.sym} 5620 1200 0 1 {name=l366 lab=vdd}
T {light load on the ring node} 5670 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1400 0 0 {name=M69 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1370 0 1 {name=l367 lab=mid4}
C {lab_pin.sym} 5580 1400 0 0 {name=l368 lab=n4}
C {lab_pin.sym} 5620 1430 0 1 {name=l369 lab=bn4}
C {lab_pin.sym} 5620 1400 0 1 {name=l370 lab=vss}
T {wider than the p ratio, pulls the buffer trip down} 5670 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1600 0 0 {name=M70 l=0.3u w=3.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1570 0 1 {name=l371 lab=bn4}
C {lab_pin.sym} 5580 1600 0 0 {name=l372 lab=vbln}
C {lab_pin.sym} 5620 1630 0 1 {name=l373 lab=vss}
C {lab_pin.sym} 5620 1600 0 1 {name=l374 lab=vss}
T {wide, caps the crowbar without slowing mid; short l keeps the bias wire light} 5670 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 1200 0 0 {name=M71 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 1170 0 1 {name=l375 lab=vdd}
C {lab_pin.sym} 5980 1200 0 0 {name=l376 lab=mid4}
C {lab_pin.sym} 6020 1230 0 1 {name=l377 lab=ph4}
C {lab_pin.sym} 6020 1200 0 1 {name=l378 lab=vdd}
T {drives flip-flop and wire} 6070 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1400 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 1370 0 1 {name=l379 lab=ph4}
C {lab_pin.sym} 5980 1400 0 0 {name=l380 lab=mid4}
C {lab_pin.sym} 6020 1430 0 1 {name=l381 lab=vss}
C {lab_pin.sym} 6020 1400 0 1 {name=l382 lab=vss}
T {drives flip-flop and wire} 6070 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6400 1000 0 0 {name=C48 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6400 970 0 1 {name=l383 lab=mid4}
C {lab_pin.sym} 6400 1030 0 1 {name=l384 lab=vss}
T {buffer wire} 6440 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6400 1200 0 0 {name=C49 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 6400 1170 0 1 {name=l385 lab=bp4}
C {lab_pin.sym} 6400 1230 0 1 {name=l386 lab=vss}
T {starve drain wire} 6440 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6400 1400 0 0 {name=C50 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 6400 1370 0 1 {name=l387 lab=bn4}
C {lab_pin.sym} 6400 1430 0 1 {name=l388 lab=vss}
T {starve drain wire} 6440 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6400 1600 0 0 {name=C51 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6400 1570 0 1 {name=l389 lab=ph4}
C {lab_pin.sym} 6400 1630 0 1 {name=l390 lab=vss}
T {ph wire to the cell edge} 6440 1590 0 0 0.2 0.2 {}
