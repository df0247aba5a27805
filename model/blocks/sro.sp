sro mean frequency against sw duty, 200 MHz trains through a real driver, one duty after another

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u
xbias vdd 0 iref vbc vbn vbs vbln vblp vbhn vbhp bias

* sw driver, inverting, so its input is low while sw is high
vdrive drive 0 pwl($DRIVE)
rdrive drive driver 50
xdp sw driver vddd vddd sg13_lv_pmos w=1u l=0.13u
xdn sw driver 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcsw sw 0 cparasitic C=5f
xs vdd 0 vbln vblp vbhn vbhp sw ph0 ph1 ph2 ph3 ph4 sro
.ic v(xs.n0)=0

* flip-flop data inputs and wires
.subckt phload ph vddd
xn 0 ph 0 0 sg13_lv_nmos w=0.6u l=0.13u
xp vddd ph vddd vddd sg13_lv_pmos w=1.3u l=0.13u
xc ph 0 cparasitic C=5f
.ends
xl0 ph0 vddd phload
xl1 ph1 vddd phload
xl2 ph2 vddd phload
xl3 ph3 vddd phload
xl4 ph4 vddd phload

.option method=gear
.control
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(sw)
tran 50p $STOP 0 100p
set wr_singlescale
set wr_vecnames
wrdata sro_duty.dat v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(sw)
.endc
.end
