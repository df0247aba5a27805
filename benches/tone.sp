MATCID tone: -3 dBFS sine through the transistor loop
.include ../spice/matcid.spice

* tone at bin 7 of 2048 clocks (546.875 kHz), so that HD3 falls in the band; clocks counts the record after the
* lead-in, and the integration settings are parameters so that one deck serves the tightened runs
.param clocks=2048 tone_bin=7 lead=16 icm=12u ts=6.25n amplitude={10u/sqrt(2)}
.param tstart={lead*ts} ftone={tone_bin/(2048*ts)}
.param maxstep=100p reltol=1e-3 chgtol=1e-14

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u

* clock through a 50 ohm source
vclk clkpad 0 pulse(0 {vddd} {ts/2} 50p 50p {ts/2-50p} {ts})
rclk clkpad clk 50

* photodiodes, the sine starts at zero phase after the lead-in
ipdp inp 0 sin({icm} {amplitude} {ftone} {tstart})
cpdp inp 0 5p
rpdp inp 0 100meg
ipdn inn 0 sin({icm} {-amplitude} {ftone} {tstart})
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
vpvddd pvddd 0 {vddd}
rpvddd pvddd 0 1meg
.csparam tstart={tstart}
.csparam ts={ts}
.csparam ftone={ftone}
.csparam amplitude={amplitude}
.csparam clocks={clocks}
.csparam tstop={tstart+(clocks+1)*ts}
.csparam maxstep={maxstep}
.csparam reltol={reltol}
.csparam chgtol={chgtol}

* same start as the loop deck (doc/notes/loop-timestep-iref.md)
.ic v(xdut.xcco.p2)=0 v(xdut.xcco.n4)=0 v(xdut.xsa.n0)=0 v(xdut.xsb.n3)=0
.option method=gear rshunt=1e12 noopiter itl4=40
.control
* option takes the values through variables, not through $& directly
set tone_reltol = $&reltol
set tone_chgtol = $&chgtol
option reltol=$tone_reltol chgtol=$tone_chgtol
save v(xdut.clki) v(xdut.ckp) v(xdut.ckn) v(xdut.up) v(xdut.dn) v(da0) v(da1) v(da2) v(da3) v(da4)
+ v(db0) v(db1) v(db2) v(db3) v(db4) v(pvddd)
tran 100p $&tstop 0 $&maxstep
let supplyd = v(pvddd)[0]
echo "vddd = $&supplyd" > tone.par
echo "tstart = $&tstart" >> tone.par
echo "ts = $&ts" >> tone.par
echo "ftone = $&ftone" >> tone.par
echo "amplitude = $&amplitude" >> tone.par
echo "clocks = $&clocks" >> tone.par
echo "maxstep = $&maxstep" >> tone.par
echo "reltol = $&reltol" >> tone.par
echo "chgtol = $&chgtol" >> tone.par
let clk = v(xdut.clki)
let ckp = v(xdut.ckp)
let ckn = v(xdut.ckn)
let up = v(xdut.up)
let dn = v(xdut.dn)
set wr_singlescale
set wr_vecnames
wrdata tone.dat clk ckp ckn up dn v(da0) v(da1) v(da2) v(da3) v(da4) v(db0) v(db1) v(db2) v(db3) v(db4)
.endc
.end
