* agreement, whole modulator at one dc input, included by matcid.agreement after the corner header and the cells
.include $ROOT/spice/matcid.spice

.param dc=0 icm=12u ts=6.25n lead=4

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u

vclk clkpad 0 pulse(0 {vddd} {ts/2} 50p 50p {ts/2-50p} {ts})
rclk clkpad clk 50

* photodiodes at dc from power-up
ipdp inp 0 {icm+dc*10u}
cpdp inp 0 5p
rpdp inp 0 100meg
ipdn inn 0 {icm-dc*10u}
cpdn inn 0 5p
rpdn inn 0 100meg

xdut vdd vddd 0 inp inn iref clk da0 da1 da2 da3 da4 db0 db1 db2 db3 db4 matcid

xlda0 da0 0 cparasitic C=5f
xlda1 da1 0 cparasitic C=5f
xlda2 da2 0 cparasitic C=5f
xlda3 da3 0 cparasitic C=5f
xlda4 da4 0 cparasitic C=5f
xldb0 db0 0 cparasitic C=5f
xldb1 db1 0 cparasitic C=5f
xldb2 db2 0 cparasitic C=5f
xldb3 db3 0 cparasitic C=5f
xldb4 db4 0 cparasitic C=5f

* lead-in, 64 clocks of window and the clock that closes it
.csparam tstop={(lead+65.5)*ts}

* the same start and options as the loop deck (doc/notes/loop-timestep-iref.md)
.ic v(xdut.xcco.p2)=0 v(xdut.xcco.n4)=0 v(xdut.xsa.n0)=0 v(xdut.xsb.n3)=0
.option method=gear rshunt=1e12 noopiter itl4=40
.control
save v(xdut.clki) v(xdut.ckp) v(xdut.ckn) v(da0) v(da1) v(da2) v(da3) v(da4) v(db0) v(db1) v(db2) v(db3) v(db4)
+ @n.xdut.xdac.xa0.xm1.nsg13_lv_pmos[ids] @n.xdut.xdac.xa1.xm1.nsg13_lv_pmos[ids] @n.xdut.xdac.xa2.xm1.nsg13_lv_pmos[ids] @n.xdut.xdac.xa3.xm1.nsg13_lv_pmos[ids] @n.xdut.xdac.xa4.xm1.nsg13_lv_pmos[ids] @n.xdut.xdac.xb0.xm1.nsg13_lv_pmos[ids] @n.xdut.xdac.xb1.xm1.nsg13_lv_pmos[ids] @n.xdut.xdac.xb2.xm1.nsg13_lv_pmos[ids] @n.xdut.xdac.xb3.xm1.nsg13_lv_pmos[ids] @n.xdut.xdac.xb4.xm1.nsg13_lv_pmos[ids]
tran 100p $&tstop
let clk = v(xdut.clki)
let ckp = v(xdut.ckp)
let ckn = v(xdut.ckn)
let iu = (abs(@n.xdut.xdac.xa0.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xdac.xa1.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xdac.xa2.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xdac.xa3.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xdac.xa4.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xdac.xb0.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xdac.xb1.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xdac.xb2.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xdac.xb3.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xdac.xb4.xm1.nsg13_lv_pmos[ids])) / 10
set wr_singlescale
set wr_vecnames
wrdata agreement.dat clk ckp ckn iu v(da0) v(da1) v(da2) v(da3) v(da4) v(db0) v(db1) v(db2) v(db3) v(db4)
.endc
