v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vddd}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=clkin}
C {opin.sym} 0 -340 0 0 {name=p4 lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=clkin}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vddd}
T {a third of the driver, pad input} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clkin}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {a third of the driver, pad input} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vddd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=clk}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vddd}
T {sharp rise into 20 flops and spine} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=clk}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=vss}
T {fall only starts precharge} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l17 lab=clkb}
C {lab_pin.sym} 1000 30 0 1 {name=l18 lab=vss}
T {short wire to driver} 940 45 0 0 0.2 0.2 {}
