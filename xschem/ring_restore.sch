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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=x}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddd}
T {weak load, gate on the tap so it is nearly off while the tap is high} 60 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=x}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {strong pull-down, trips near mid swing of a 0.5 V tap} 560 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=vddd}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=out}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vddd}
T {output to pfd} 1060 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=x}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l17 lab=x}
C {lab_pin.sym} 0 330 0 1 {name=l18 lab=vss}
T {inner wire} 60 255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 300 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l19 lab=out}
C {lab_pin.sym} 500 330 0 1 {name=l20 lab=vss}
T {wire to pfd} 560 255 0 0 0.2 0.2 {}
