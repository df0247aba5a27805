MATCID supply power by block, whole loop on transistors
.include $ROOT/spice/dac.spice
.include $ROOT/spice/sampler_bank.spice

.param step=0 icm=12u ts=6.25n tstep={4*ts}

* main supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u

* one 0 V source per block, turned as the main sources are, so that every current reads negative when drawn
vcco vdd_cco vdd 0
vbias vdd_bias vdd 0
vdac vdd_dac vdd 0
vdacd vddd_dac vddd 0
vsroa vdd_sroa vdd 0
vsrob vdd_srob vdd 0
vrestore vddd_restore vddd 0
vpfd vddd_pfd vddd 0
vbank vddd_bank vddd 0
vclock vddd_clock vddd 0

* clock through a 50 ohm source
vclk clkpad 0 pulse(0 {vddd} {ts/2} 50p 50p {ts/2-50p} {ts})
rclk clkpad clk 50

* photodiodes, the input reaches step x 20 uA at 4 Ts through a 1 ns edge
ipdp inp 0 pwl(0 {icm} {tstep} {icm} {tstep+1n} {icm+step*10u})
cpdp inp 0 5p
rpdp inp 0 100meg
ipdn inn 0 pwl(0 {icm} {tstep} {icm} {tstep+1n} {icm-step*10u})
cpdn inn 0 5p
rpdn inn 0 100meg

* the connections of spice/matcid.spice, with each block on its own supply; keep the two in step
xbias vdd_bias 0 iref vbc vbn vbs vbln vblp vbhn vbhp bias

xcco vdd_cco 0 iref vbc vbn vbs inp inn ringp ringn outp outn cco_pair
xrp vddd_restore 0 outp ckp ring_restore
xrn vddd_restore 0 outn ckn ring_restore
xpfd vddd_pfd 0 ckp ckn up dn pfd

xsa vdd_sroa 0 vbln vblp vbhn vbhp up pha0 pha1 pha2 pha3 pha4 sro
xsb vdd_srob 0 vbln vblp vbhn vbhp dn phb0 phb1 phb2 phb3 phb4 sro

xclk vddd_clock 0 clk clki clk_buf
xsmp vddd_bank 0 clki pha0 pha1 pha2 pha3 pha4 phb0 phb1 phb2 phb3 phb4
+ da0 da1 da2 da3 da4 dab0 dab1 dab2 dab3 dab4 db0 db1 db2 db3 db4 dbb0 dbb1 dbb2 dbb3 dbb4 sampler_bank
xdac vdd_dac vddd_dac 0 iref vbc da0 da1 da2 da3 da4 dab0 dab1 dab2 dab3 dab4
+ db0 db1 db2 db3 db4 dbb0 dbb1 dbb2 dbb3 dbb4 ringp ringn dac

xwckp ckp 0 cparasitic C=5f
xwckn ckn 0 cparasitic C=5f
xwup up 0 cparasitic C=10f
xwdn dn 0 cparasitic C=10f
xwvbc vbc 0 cparasitic C=20f
xwiref iref 0 cparasitic C=20f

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

* parameters for the post script
vpstep pstep 0 {step}
rpstep pstep 0 1meg
vpvdd pvdd 0 {vdd}
rpvdd pvdd 0 1meg
vpvddd pvddd 0 {vddd}
rpvddd pvddd 0 1meg
.csparam t_step={tstep}
.csparam ts={ts}
.csparam t_start={tstep+12*ts}
.csparam tstop={tstep+12*ts+32*ts}

* rings start from unequal states as in the loop deck
.ic v(xcco.p2)=0 v(xcco.n4)=0 v(xsa.n0)=0 v(xsb.n3)=0
* at step=0.9 this stops with a time step too small at iref after about 240 ns; reltol=1e-4 runs it to the
* end but takes about 14 minutes, against 5 at zero input
.option method=gear rshunt=1e12 noopiter itl4=40
.control
save i(vvdd) i(vvddd) i(vcco) i(vbias) i(vdac) i(vdacd) i(vsroa) i(vsrob) i(vrestore) i(vpfd) i(vbank) i(vclock)
+ v(clki) v(pstep) v(pvdd) v(pvddd)
tran 100p $&tstop
let step = v(pstep)[0]
let supply = v(pvdd)[0]
let supplyd = v(pvddd)[0]
echo "step = $&step" > power.par
echo "vdd = $&supply" >> power.par
echo "vddd = $&supplyd" >> power.par
echo "ts = $&ts" >> power.par
echo "t_start = $&t_start" >> power.par
echo "t_stop = $&tstop" >> power.par
let clk = v(clki)
set wr_singlescale
set wr_vecnames
wrdata power.dat clk i(vvdd) i(vvddd) i(vcco) i(vbias) i(vdac) i(vdacd) i(vsroa) i(vsrob) i(vrestore) i(vpfd)
+ i(vbank) i(vclock)
.endc
.end
