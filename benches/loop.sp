MATCID loop: step response on transistors
.include ../spice/matcid.spice

.param step=0 tdelay=0 icm=12u ts=6.25n tstep={16*ts+tdelay}

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u

* clock through a 50 ohm source
vclk clkpad 0 pulse(0 {vddd} {ts/2} 50p 50p {ts/2-50p} {ts})
rclk clkpad clk 50

* photodiodes, step of the differential current at 16 Ts plus tdelay
ipdp inp 0 pwl(0 {icm} {tstep} {icm} {tstep+1n} {icm+step*10u})
cpdp inp 0 5p
rpdp inp 0 100meg
ipdn inn 0 pwl(0 {icm} {tstep} {icm} {tstep+1n} {icm-step*10u})
cpdn inn 0 5p
rpdn inn 0 100meg

xdut vdd vddd 0 inp inn iref clk da0 da1 da2 da3 da4 db0 db1 db2 db3 db4 matcid

* decimator inputs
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

* reads the parameters into the control block
vpstep pstep 0 {step}
rpstep pstep 0 1meg
vpvdd pvdd 0 {vdd}
rpvdd pvdd 0 1meg
vpvddd pvddd 0 {vddd}
rpvddd pvddd 0 1meg
.csparam t_step={tstep}
.csparam ts={ts}
.csparam tstop={tstep+606.25n}

* each ring starts from a defined state, and the two rings of each pair from different stages, so the loop
* does not meet the step at zero phase error
.ic v(xdut.xcco.p2)=0 v(xdut.xcco.n4)=0 v(xdut.xsa.n0)=0 v(xdut.xsb.n3)=0
* rshunt (1 pA at 1 V) gives the dynamic logic nodes a dc path; without it the operating point fails at slow_cold.
* noopiter goes straight to gmin stepping, as in the cco deck, and itl4 lets a hard step iterate longer
* (doc/notes/loop-timestep-iref.md)
.option method=gear rshunt=1e12 noopiter itl4=40
.control
save v(xdut.clki) v(xdut.ckp) v(xdut.ckn) v(xdut.up) v(xdut.dn) v(da0) v(da1) v(da2) v(da3) v(da4)
+ v(db0) v(db1) v(db2) v(db3) v(db4) i(vvdd) i(vvddd) v(pstep) v(pvdd) v(pvddd) @n.xdut.xdac.xa0.xm1.nsg13_lv_pmos[ids] @n.xdut.xdac.xa1.xm1.nsg13_lv_pmos[ids] @n.xdut.xdac.xa2.xm1.nsg13_lv_pmos[ids] @n.xdut.xdac.xa3.xm1.nsg13_lv_pmos[ids] @n.xdut.xdac.xa4.xm1.nsg13_lv_pmos[ids] @n.xdut.xdac.xb0.xm1.nsg13_lv_pmos[ids] @n.xdut.xdac.xb1.xm1.nsg13_lv_pmos[ids] @n.xdut.xdac.xb2.xm1.nsg13_lv_pmos[ids] @n.xdut.xdac.xb3.xm1.nsg13_lv_pmos[ids] @n.xdut.xdac.xb4.xm1.nsg13_lv_pmos[ids]
tran 100p $&tstop
meas tran iu0 avg @n.xdut.xdac.xa0.xm1.nsg13_lv_pmos[ids] from=300n to=700n
meas tran iu1 avg @n.xdut.xdac.xa1.xm1.nsg13_lv_pmos[ids] from=300n to=700n
meas tran iu2 avg @n.xdut.xdac.xa2.xm1.nsg13_lv_pmos[ids] from=300n to=700n
meas tran iu3 avg @n.xdut.xdac.xa3.xm1.nsg13_lv_pmos[ids] from=300n to=700n
meas tran iu4 avg @n.xdut.xdac.xa4.xm1.nsg13_lv_pmos[ids] from=300n to=700n
meas tran iu5 avg @n.xdut.xdac.xb0.xm1.nsg13_lv_pmos[ids] from=300n to=700n
meas tran iu6 avg @n.xdut.xdac.xb1.xm1.nsg13_lv_pmos[ids] from=300n to=700n
meas tran iu7 avg @n.xdut.xdac.xb2.xm1.nsg13_lv_pmos[ids] from=300n to=700n
meas tran iu8 avg @n.xdut.xdac.xb3.xm1.nsg13_lv_pmos[ids] from=300n to=700n
meas tran iu9 avg @n.xdut.xdac.xb4.xm1.nsg13_lv_pmos[ids] from=300n to=700n
let iu = (abs(iu0) + abs(iu1) + abs(iu2) + abs(iu3) + abs(iu4) + abs(iu5) + abs(iu6) + abs(iu7) + abs(iu8) + abs(iu9)) / 10
let step = v(pstep)[0]
let supply = v(pvdd)[0]
let supplyd = v(pvddd)[0]
echo "step = $&step" > loop.par
echo "iu = $&iu" >> loop.par
echo "vdd = $&supply" >> loop.par
echo "vddd = $&supplyd" >> loop.par
echo "t_step = $&t_step" >> loop.par
echo "ts = $&ts" >> loop.par
let clk = v(xdut.clki)
let ckp = v(xdut.ckp)
let ckn = v(xdut.ckn)
let up = v(xdut.up)
let dn = v(xdut.dn)
set wr_singlescale
set wr_vecnames
wrdata loop.dat clk ckp ckn up dn v(da0) v(da1) v(da2) v(da3) v(da4) v(db0) v(db1) v(db2) v(db3) v(db4) i(vvdd) i(vvddd)
.endc
.end
