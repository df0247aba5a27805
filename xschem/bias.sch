v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=iref}
C {opin.sym} -400 -540 0 0 {name=p4 lab=vbc}
C {opin.sym} -400 -520 0 0 {name=p5 lab=vbn}
C {opin.sym} -400 -500 0 0 {name=p6 lab=vbs}
C {opin.sym} -400 -480 0 0 {name=p7 lab=vbln}
C {opin.sym} -400 -460 0 0 {name=p8 lab=vblp}
C {opin.sym} -400 -440 0 0 {name=p9 lab=vbhn}
C {opin.sym} -400 -420 0 0 {name=p10 lab=vbhp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=3u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=s1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=iref}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {reference diode, tails mirror it at 4.5 and dac units at 0.8} 60 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M2 l=3u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=s2}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {9 uA into the sink master} 560 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M3 l=8u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {sink master at the input sink density} 1060 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M4 l=8u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=vbc}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
T {4.5 uA for the cascode gate} 1560 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5 l=0.85u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=vbc}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=vbc}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vdd}
T {cascode gate diode, leaves the tails 0.25 to 0.35 V at every corner} 60 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=M6 l=3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l21 lab=s6}
C {lab_pin.sym} 480 300 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 520 330 0 1 {name=l23 lab=vbs}
C {lab_pin.sym} 520 300 0 1 {name=l24 lab=vdd}
T {5 uA for the input cascode gate} 560 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M7 l=0.5u w=3.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l25 lab=vbs}
C {lab_pin.sym} 980 300 0 0 {name=l26 lab=vbs}
C {lab_pin.sym} 1020 330 0 1 {name=l27 lab=sr}
C {lab_pin.sym} 1020 300 0 1 {name=l28 lab=vss}
T {replica of the input cascode at its density} 1060 255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l31 lab=vbc}
C {lab_pin.sym} 0 630 0 1 {name=l32 lab=vss}
T {bias wire} 60 555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 600 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l33 lab=vbn}
C {lab_pin.sym} 500 630 0 1 {name=l34 lab=vss}
T {bias wire} 560 555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l35 lab=vbs}
C {lab_pin.sym} 1000 630 0 1 {name=l36 lab=vss}
T {bias wire} 1060 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=M8 l=3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l37 lab=s8}
C {lab_pin.sym} 1480 600 0 0 {name=l38 lab=iref}
C {lab_pin.sym} 1520 630 0 1 {name=l39 lab=vbln}
C {lab_pin.sym} 1520 600 0 1 {name=l40 lab=vdd}
T {2.0 uA into the sro low n master} 1560 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M9 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l41 lab=vbln}
C {lab_pin.sym} -20 900 0 0 {name=l42 lab=vbln}
C {lab_pin.sym} 20 930 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l44 lab=vss}
T {sro low n master, 1:1 with the ring's starving device} 60 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=M10 l=3u w=10.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l45 lab=s10}
C {lab_pin.sym} 480 900 0 0 {name=l46 lab=iref}
C {lab_pin.sym} 520 930 0 1 {name=l47 lab=vbhn}
C {lab_pin.sym} 520 900 0 1 {name=l48 lab=vdd}
T {5.1 uA into the sro switched n master} 560 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=M11 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l49 lab=vbhn}
C {lab_pin.sym} 980 900 0 0 {name=l50 lab=vbhn}
C {lab_pin.sym} 1020 930 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1020 900 0 1 {name=l52 lab=vss}
T {sro switched n master, 1:1 with the ring's starving device} 1060 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=M12 l=8u w=4.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l53 lab=vblp}
C {lab_pin.sym} 1480 900 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 1520 930 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1520 900 0 1 {name=l56 lab=vss}
T {sro low p master feed, l=8u like the sink master it mirrors} 1560 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M13 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l58 lab=vblp}
C {lab_pin.sym} 20 1230 0 1 {name=l59 lab=vblp}
C {lab_pin.sym} 20 1200 0 1 {name=l60 lab=vdd}
T {sro low p master} 60 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=M14 l=8u w=11u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l61 lab=vbhp}
C {lab_pin.sym} 480 1200 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 520 1230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 520 1200 0 1 {name=l64 lab=vss}
T {sro switched p master feed, sized for 0.9 of the n current at typical} 560 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M15 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l66 lab=vbhp}
C {lab_pin.sym} 1020 1230 0 1 {name=l67 lab=vbhp}
C {lab_pin.sym} 1020 1200 0 1 {name=l68 lab=vdd}
T {sro switched p master} 1060 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=l69 lab=vbln}
C {lab_pin.sym} 1500 1230 0 1 {name=l70 lab=vss}
T {bias wire} 1560 1155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l71 lab=vblp}
C {lab_pin.sym} 0 1530 0 1 {name=l72 lab=vss}
T {bias wire} 60 1455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1500 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 1470 0 1 {name=l73 lab=vbhn}
C {lab_pin.sym} 500 1530 0 1 {name=l74 lab=vss}
T {bias wire} 560 1455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1500 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 1 {name=l75 lab=vbhp}
C {lab_pin.sym} 1000 1530 0 1 {name=l76 lab=vss}
T {bias wire} 1060 1455 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M16 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l_M16_d lab=sr}
C {lab_pin.sym} 1480 300 0 0 {name=l_M16_g lab=sr}
C {lab_pin.sym} 1520 330 0 1 {name=l_M16_s lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l_M16_b lab=vss}
T {sets the input nodes one Vgs above ground, which tracks the ring node} 1560 255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R1 w=1u l=18.3u model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l_R1_a lab=vdd}
C {lab_pin.sym} 2000 30 0 1 {name=l_R1_b lab=s1}
T {degeneration, 50 mV at every mirror on iref} 2060 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=R2 w=1u l=20.4u model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 1 {name=l_R2_a lab=vdd}
C {lab_pin.sym} 2000 330 0 1 {name=l_R2_b lab=s2}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R6 w=1u l=36.6u model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 1 {name=l_R6_a lab=vdd}
C {lab_pin.sym} 2000 630 0 1 {name=l_R6_b lab=s6}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=R8 w=0.5u l=45.6u model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 1 {name=l_R8_a lab=vdd}
C {lab_pin.sym} 2000 930 0 1 {name=l_R8_b lab=s8}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=R10 w=1u l=36u model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 1 {name=l_R10_a lab=vdd}
C {lab_pin.sym} 2000 1230 0 1 {name=l_R10_b lab=s10}
C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=C8 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 1 {name=l_C8_a lab=vdd}
C {lab_pin.sym} 2500 30 0 1 {name=l_C8_b lab=iref}
T {decoupling, about 0.6 pF each, so that the two rings do not pull each other through the shared gates} 2560 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 300 0 0 {name=C9 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 270 0 1 {name=l_C9_a lab=vdd}
C {lab_pin.sym} 2500 330 0 1 {name=l_C9_b lab=vbc}
C {sg13g2_pr/cap_cmim.sym} 2500 600 0 0 {name=C10 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 570 0 1 {name=l_C10_a lab=vbs}
C {lab_pin.sym} 2500 630 0 1 {name=l_C10_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2500 900 0 0 {name=C11 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 870 0 1 {name=l_C11_a lab=vbn}
C {lab_pin.sym} 2500 930 0 1 {name=l_C11_b lab=vss}