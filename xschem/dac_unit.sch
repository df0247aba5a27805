v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vddd}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=vbp}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=vbc}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=sel}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=selb}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=outp}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=s0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {unit source, 8 uA at the tail current density} 60 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M2 l=0.5u w=22.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=s}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=vbc}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=c}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {cascode, wide so the unit source keeps its headroom} 560 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=c}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vdd}
T {switch to outp, on while sel is high, small for less kick into the ring node} 1060 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=c}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vdd}
T {switch to outn, on while selb is high} 1560 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=vddd}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=sel}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=gp}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vddd}
T {driver, slow rise and fast fall so both switches overlap on} 60 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l21 lab=gp}
C {lab_pin.sym} 480 300 0 0 {name=l22 lab=sel}
C {lab_pin.sym} 520 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l25 lab=vddd}
C {lab_pin.sym} 980 300 0 0 {name=l26 lab=selb}
C {lab_pin.sym} 1020 330 0 1 {name=l27 lab=gn}
C {lab_pin.sym} 1020 300 0 1 {name=l28 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l29 lab=gn}
C {lab_pin.sym} 1480 300 0 0 {name=l30 lab=selb}
C {lab_pin.sym} 1520 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l33 lab=s}
C {lab_pin.sym} 0 630 0 1 {name=l34 lab=vss}
T {inner wire} 60 555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 600 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l35 lab=c}
C {lab_pin.sym} 500 630 0 1 {name=l36 lab=vss}
T {inner wire} 560 555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l37 lab=gp}
C {lab_pin.sym} 1000 630 0 1 {name=l38 lab=vss}
T {driver wire} 1060 555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=l39 lab=gn}
C {lab_pin.sym} 1500 630 0 1 {name=l40 lab=vss}
T {driver wire} 1560 555 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R1 w=2u l=45.6u model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l_R1_a lab=vdd}
C {lab_pin.sym} 2000 30 0 1 {name=l_R1_b lab=s0}
T {degeneration, 50 mV at 8 uA for noise and matching} 2060 -45 0 0 0.2 0.2 {}