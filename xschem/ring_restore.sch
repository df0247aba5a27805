v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vddd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=in}
C {opin.sym} -400 -540 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=x}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddd}
T {ratioed pull-up: loses to M2 well below the top of the tap at fast_hot, lifts x once the tap falls} 60 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=x}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {strong pull-down, cuts off near 0.35 V on the fast falling edge of the tap} 560 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=vddd}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=y}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vddd}
T {small and skewed for a fast fall of y} 1060 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=y}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=x}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=vddd}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=y}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=out}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vddd}
T {output to pfd, rises with the falling tap} 60 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=out}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=y}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l25 lab=x}
C {lab_pin.sym} 0 430 0 1 {name=l26 lab=vss}
T {inner wire} 60 355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 400 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l27 lab=y}
C {lab_pin.sym} 500 430 0 1 {name=l28 lab=vss}
T {inner wire} 560 355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 400 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l29 lab=out}
C {lab_pin.sym} 1000 430 0 1 {name=l30 lab=vss}
T {wire to pfd} 1060 355 0 0 0.2 0.2 {}
