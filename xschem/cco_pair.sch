v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=vbc}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=vbs}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=inp}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=inn}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=ringp}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=ringn}
C {opin.sym} -400 -400 0 0 {name=p11 lab=outp}
C {opin.sym} -400 -380 0 0 {name=p12 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MTP l=3u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=sp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {tail P, 45 uA, l=3u for flicker and matching} 60 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MCP l=0.5u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=tp}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=vbc}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=ringp}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {tail cascode P, wide for 0.15 V vdsat at slow_hot} 560 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MIP l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=ringp}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=vbs}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=inp}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {input cascode P, 30 uA near weak inversion for low input impedance} 1060 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MSP l=8u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=inp}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
T {input sink P, 18 uA, long and large for matching and flicker} 1560 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MRPP1 l=0.3u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=ringp}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=p2}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=ringp}
T {ring P stage 1, p twice n for even edges, sets 200 MHz at 55 uA} 60 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MRNP1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l21 lab=p2}
C {lab_pin.sym} 480 300 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 520 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MRPP2 l=0.3u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l25 lab=ringp}
C {lab_pin.sym} 980 300 0 0 {name=l26 lab=p2}
C {lab_pin.sym} 1020 330 0 1 {name=l27 lab=p3}
C {lab_pin.sym} 1020 300 0 1 {name=l28 lab=ringp}
T {ring P stage 2, p twice n for even edges, sets 200 MHz at 55 uA} 1060 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MRNP2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l29 lab=p3}
C {lab_pin.sym} 1480 300 0 0 {name=l30 lab=p2}
C {lab_pin.sym} 1520 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MRPP3 l=0.3u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=ringp}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=p3}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=p4}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=ringp}
T {ring P stage 3, p twice n for even edges, sets 200 MHz at 55 uA} 60 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MRNP3 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l37 lab=p4}
C {lab_pin.sym} 480 600 0 0 {name=l38 lab=p3}
C {lab_pin.sym} 520 630 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MRPP4 l=0.3u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l41 lab=ringp}
C {lab_pin.sym} 980 600 0 0 {name=l42 lab=p4}
C {lab_pin.sym} 1020 630 0 1 {name=l43 lab=p5}
C {lab_pin.sym} 1020 600 0 1 {name=l44 lab=ringp}
T {ring P stage 4, p twice n for even edges, sets 200 MHz at 55 uA} 1060 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MRNP4 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l45 lab=p5}
C {lab_pin.sym} 1480 600 0 0 {name=l46 lab=p4}
C {lab_pin.sym} 1520 630 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MRPP5 l=0.3u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l49 lab=ringp}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=p5}
C {lab_pin.sym} 20 930 0 1 {name=l51 lab=outp}
C {lab_pin.sym} 20 900 0 1 {name=l52 lab=ringp}
T {ring P stage 5, p twice n for even edges, sets 200 MHz at 55 uA} 60 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MRNP5 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 480 900 0 0 {name=l54 lab=p5}
C {lab_pin.sym} 520 930 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=MTN l=3u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l73 lab=sn}
C {lab_pin.sym} 980 1500 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 1020 1530 0 1 {name=l75 lab=tn}
C {lab_pin.sym} 1020 1500 0 1 {name=l76 lab=vdd}
T {tail N} 1060 1455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MCN l=0.5u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l77 lab=tn}
C {lab_pin.sym} 1480 1500 0 0 {name=l78 lab=vbc}
C {lab_pin.sym} 1520 1530 0 1 {name=l79 lab=ringn}
C {lab_pin.sym} 1520 1500 0 1 {name=l80 lab=vdd}
T {tail cascode N} 1560 1455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MIN l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l81 lab=ringn}
C {lab_pin.sym} -20 1800 0 0 {name=l82 lab=vbs}
C {lab_pin.sym} 20 1830 0 1 {name=l83 lab=inn}
C {lab_pin.sym} 20 1800 0 1 {name=l84 lab=vss}
T {input cascode N, 30 uA near weak inversion for low input impedance} 60 1755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=MSN l=8u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l85 lab=inn}
C {lab_pin.sym} 480 1800 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 520 1830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 520 1800 0 1 {name=l88 lab=vss}
T {input sink N, 18 uA, long l for output resistance and flicker} 560 1755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=MRPN1 l=0.3u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l89 lab=ringn}
C {lab_pin.sym} 980 1800 0 0 {name=l90 lab=outn}
C {lab_pin.sym} 1020 1830 0 1 {name=l91 lab=n2}
C {lab_pin.sym} 1020 1800 0 1 {name=l92 lab=ringn}
T {ring N stage 1, p twice n for even edges, sets 200 MHz at 55 uA} 1060 1755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MRNN1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l93 lab=n2}
C {lab_pin.sym} 1480 1800 0 0 {name=l94 lab=outn}
C {lab_pin.sym} 1520 1830 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1520 1800 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MRPN2 l=0.3u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l97 lab=ringn}
C {lab_pin.sym} -20 2100 0 0 {name=l98 lab=n2}
C {lab_pin.sym} 20 2130 0 1 {name=l99 lab=n3}
C {lab_pin.sym} 20 2100 0 1 {name=l100 lab=ringn}
T {ring N stage 2, p twice n for even edges, sets 200 MHz at 55 uA} 60 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2100 0 0 {name=MRNN2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2070 0 1 {name=l101 lab=n3}
C {lab_pin.sym} 480 2100 0 0 {name=l102 lab=n2}
C {lab_pin.sym} 520 2130 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 520 2100 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2100 0 0 {name=MRPN3 l=0.3u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l105 lab=ringn}
C {lab_pin.sym} 980 2100 0 0 {name=l106 lab=n3}
C {lab_pin.sym} 1020 2130 0 1 {name=l107 lab=n4}
C {lab_pin.sym} 1020 2100 0 1 {name=l108 lab=ringn}
T {ring N stage 3, p twice n for even edges, sets 200 MHz at 55 uA} 1060 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2100 0 0 {name=MRNN3 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 1 {name=l109 lab=n4}
C {lab_pin.sym} 1480 2100 0 0 {name=l110 lab=n3}
C {lab_pin.sym} 1520 2130 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1520 2100 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MRPN4 l=0.3u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l113 lab=ringn}
C {lab_pin.sym} -20 2400 0 0 {name=l114 lab=n4}
C {lab_pin.sym} 20 2430 0 1 {name=l115 lab=n5}
C {lab_pin.sym} 20 2400 0 1 {name=l116 lab=ringn}
T {ring N stage 4, p twice n for even edges, sets 200 MHz at 55 uA} 60 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2400 0 0 {name=MRNN4 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2370 0 1 {name=l117 lab=n5}
C {lab_pin.sym} 480 2400 0 0 {name=l118 lab=n4}
C {lab_pin.sym} 520 2430 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 520 2400 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=MRPN5 l=0.3u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 1 {name=l121 lab=ringn}
C {lab_pin.sym} 980 2400 0 0 {name=l122 lab=n5}
C {lab_pin.sym} 1020 2430 0 1 {name=l123 lab=outn}
C {lab_pin.sym} 1020 2400 0 1 {name=l124 lab=ringn}
T {ring N stage 5, p twice n for even edges, sets 200 MHz at 55 uA} 1060 2355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=MRNN5 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l125 lab=outn}
C {lab_pin.sym} 1480 2400 0 0 {name=l126 lab=n5}
C {lab_pin.sym} 1520 2430 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1520 2400 0 1 {name=l128 lab=vss}

C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RTP w=4u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l_RTP_a lab=vdd}
C {lab_pin.sym} 2000 30 0 1 {name=l_RTP_b lab=sp}
T {degeneration P, 50 mV at 45 uA, cuts the tail noise by a quarter} 2060 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1500 0 0 {name=RTN w=4u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1470 0 1 {name=l_RTN_a lab=vdd}
C {lab_pin.sym} 2000 1530 0 1 {name=l_RTN_b lab=sn}
T {degeneration N} 2060 1455 0 0 0.2 0.2 {}