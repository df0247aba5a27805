MATCID loop delay by stage: restorer, PFD, SRO switching, SRO buffer, clock to da, DAC to CCO
.include ../spice/dac.spice
.include ../spice/sampler_bank.spice

.param icm=12u tflip=100n flip=1

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u
xbias vdd 0 iref vbc vbn vbs vbln vblp vbhn vbhp bias
xcco vdd 0 iref vbc vbn vbs inp inn ringp ringn outp outn cco_pair
xrp vddd 0 outp ckp ring_restore
xrn vddd 0 outn ckn ring_restore
xpfd vddd 0 ckp ckn up dn pfd
xcup up 0 cparasitic C=3f
xcdn dn 0 cparasitic C=3f

* side a unit 0 moves from ringp to ringn at tflip, through a driver like the xor output
vsel selin 0 pwl(0 0 {tflip} 0 {tflip+40p} {vddd*flip})
xs1p selb selin vddd vddd sg13_lv_pmos w=1u l=0.13u
xs1n selb selin 0 0 sg13_lv_nmos w=0.5u l=0.13u
xs2p sel selb vddd vddd sg13_lv_pmos w=1u l=0.13u
xs2n sel selb 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdac vdd vddd 0 iref vbc sel 0 0 0 0 selb vddd vddd vddd vddd 0 0 0 0 0 vddd vddd vddd vddd vddd ringp ringn dac

* photodiodes
ipdp inp 0 {icm}
cpdp inp 0 5p
rpdp inp 0 100meg
ipdn inn 0 {icm}
cpdn inn 0 5p
rpdn inn 0 100meg

* the sros get their own bias, so that their sw pulses do not reach the cco pair's bias lines
iirefs irefs 0 10u
xbiass vdd 0 irefs vbcs vbns vbss vbln vblp vbhn vbhp bias

* sw pulses every 5 ns from 50 ns, high on sro a and low on sro b, through drivers like the pfd output
* the widths are unequal because a regular train locks the ring to sw and hides its delay
vswa swasrc 0 pwl(0 {vddd} 50n {vddd} 50.05n {vddd*(1-flip)} 51.3n {vddd*(1-flip)} 51.35n {vddd} 55n {vddd}
+ 55.05n {vddd*(1-flip)} 58.6n {vddd*(1-flip)} 58.65n {vddd} 60n {vddd} 60.05n {vddd*(1-flip)} 60.8n {vddd*(1-flip)}
+ 60.85n {vddd} 65n {vddd} 65.05n {vddd*(1-flip)} 67.9n {vddd*(1-flip)} 67.95n {vddd} 70n {vddd}
+ 70.05n {vddd*(1-flip)} 74.1n {vddd*(1-flip)} 74.15n {vddd} 75n {vddd} 75.05n {vddd*(1-flip)} 76.9n {vddd*(1-flip)}
+ 76.95n {vddd} 80n {vddd} 80.05n {vddd*(1-flip)} 83.2n {vddd*(1-flip)} 83.25n {vddd} 85n {vddd}
+ 85.05n {vddd*(1-flip)} 85.6n {vddd*(1-flip)} 85.65n {vddd} 90n {vddd} 90.05n {vddd*(1-flip)} 92.4n {vddd*(1-flip)}
+ 92.45n {vddd} 95n {vddd} 95.05n {vddd*(1-flip)} 99.4n {vddd*(1-flip)} 99.45n {vddd} 100n {vddd}
+ 100.05n {vddd*(1-flip)} 101.1n {vddd*(1-flip)} 101.15n {vddd} 105n {vddd} 105.05n {vddd*(1-flip)} 108.8n {vddd*(1-flip)}
+ 108.85n {vddd} 110n {vddd} 110.05n {vddd*(1-flip)} 112n {vddd*(1-flip)} 112.05n {vddd} 115n {vddd}
+ 115.05n {vddd*(1-flip)} 115.9n {vddd*(1-flip)} 115.95n {vddd} 120n {vddd} 120.05n {vddd*(1-flip)} 123.4n {vddd*(1-flip)}
+ 123.45n {vddd} 125n {vddd} 125.05n {vddd*(1-flip)} 127.7n {vddd*(1-flip)} 127.75n {vddd} 130n {vddd}
+ 130.05n {vddd*(1-flip)} 131.6n {vddd*(1-flip)} 131.65n {vddd})
vswb swbsrc 0 pwl(0 0 50n 0 50.05n {vddd*flip} 51.3n {vddd*flip} 51.35n 0 55n 0
+ 55.05n {vddd*flip} 58.6n {vddd*flip} 58.65n 0 60n 0 60.05n {vddd*flip} 60.8n {vddd*flip}
+ 60.85n 0 65n 0 65.05n {vddd*flip} 67.9n {vddd*flip} 67.95n 0 70n 0
+ 70.05n {vddd*flip} 74.1n {vddd*flip} 74.15n 0 75n 0 75.05n {vddd*flip} 76.9n {vddd*flip}
+ 76.95n 0 80n 0 80.05n {vddd*flip} 83.2n {vddd*flip} 83.25n 0 85n 0
+ 85.05n {vddd*flip} 85.6n {vddd*flip} 85.65n 0 90n 0 90.05n {vddd*flip} 92.4n {vddd*flip}
+ 92.45n 0 95n 0 95.05n {vddd*flip} 99.4n {vddd*flip} 99.45n 0 100n 0
+ 100.05n {vddd*flip} 101.1n {vddd*flip} 101.15n 0 105n 0 105.05n {vddd*flip} 108.8n {vddd*flip}
+ 108.85n 0 110n 0 110.05n {vddd*flip} 112n {vddd*flip} 112.05n 0 115n 0
+ 115.05n {vddd*flip} 115.9n {vddd*flip} 115.95n 0 120n 0 120.05n {vddd*flip} 123.4n {vddd*flip}
+ 123.45n 0 125n 0 125.05n {vddd*flip} 127.7n {vddd*flip} 127.75n 0 130n 0
+ 130.05n {vddd*flip} 131.6n {vddd*flip} 131.65n 0)
xdap swa swasrc vddd vddd sg13_lv_pmos w=3u l=0.13u
xdan swa swasrc 0 0 sg13_lv_nmos w=1.5u l=0.13u
xdbp swb swbsrc vddd vddd sg13_lv_pmos w=3u l=0.13u
xdbn swb swbsrc 0 0 sg13_lv_nmos w=1.5u l=0.13u
xcswa swa 0 cparasitic C=5f
xcswb swb 0 cparasitic C=5f
xa vdd 0 vbln vblp vbhn vbhp swa pha0 pha1 pha2 pha3 pha4 sro
xb vdd 0 vbln vblp vbhn vbhp swb phb0 phb1 phb2 phb3 phb4 sro
.ic v(xa.n0)=0 v(xb.n0)=0

* samplers on the sro phases, 160 MHz clock through the clock buffer
vclk clksrc 0 pulse(0 {vddd} 2n 50p 50p 3.075n 6.25n)
rclk clksrc clkin 50
xclock vddd 0 clkin clk clk_buf
xbank vddd 0 clk pha0 pha1 pha2 pha3 pha4 phb0 phb1 phb2 phb3 phb4
+ da0 da1 da2 da3 da4 dab0 dab1 dab2 dab3 dab4 db0 db1 db2 db3 db4 dbb0 dbb1 dbb2 dbb3 dbb4 sampler_bank
xcph0 pha0 0 cparasitic C=5f
xcph1 pha1 0 cparasitic C=5f
xcph2 pha2 0 cparasitic C=5f
xcph3 pha3 0 cparasitic C=5f
xcph4 pha4 0 cparasitic C=5f
xcph5 phb0 0 cparasitic C=5f
xcph6 phb1 0 cparasitic C=5f
xcph7 phb2 0 cparasitic C=5f
xcph8 phb3 0 cparasitic C=5f
xcph9 phb4 0 cparasitic C=5f

* dac switch inputs and their wires
.subckt gate_load vdd vss in
xmp out in vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xmn out in vss vss sg13_lv_nmos w=0.8u l=0.13u
xc in vss cparasitic C=4f
.ends
xla0 vddd 0 da0 gate_load
xla1 vddd 0 da1 gate_load
xla2 vddd 0 da2 gate_load
xla3 vddd 0 da3 gate_load
xla4 vddd 0 da4 gate_load
xlab0 vddd 0 dab0 gate_load
xlab1 vddd 0 dab1 gate_load
xlab2 vddd 0 dab2 gate_load
xlab3 vddd 0 dab3 gate_load
xlab4 vddd 0 dab4 gate_load
xlb0 vddd 0 db0 gate_load
xlb1 vddd 0 db1 gate_load
xlb2 vddd 0 db2 gate_load
xlb3 vddd 0 db3 gate_load
xlb4 vddd 0 db4 gate_load
xlbb0 vddd 0 dbb0 gate_load
xlbb1 vddd 0 dbb1 gate_load
xlbb2 vddd 0 dbb2 gate_load
xlbb3 vddd 0 dbb3 gate_load
xlbb4 vddd 0 dbb4 gate_load

.ic v(xcco.p2)=0 v(xcco.n2)=0
* the bias resistor's model stops some runs with a time step too small at the default reltol
.option method=gear reltol=1e-4
* rshunt gives the flip-flops' dynamic nodes a dc path, without which the operating point fails at slow_cold
.option rshunt=1e12
.control
save v(outp) v(ckp) v(ckn) v(up) v(dn) v(sel) v(xcco.p2) v(xcco.p3) v(xcco.p4) v(xcco.p5) v(ringp)
save v(swa) v(swb) v(clk)
save v(xa.n0) v(xa.n1) v(xa.n2) v(xa.n3) v(xa.n4) v(pha0) v(pha1) v(pha2) v(pha3) v(pha4)
save v(xb.n0) v(xb.n1) v(xb.n2) v(xb.n3) v(xb.n4) v(phb0) v(phb1) v(phb2) v(phb3) v(phb4)
save v(da0) v(da1) v(da2) v(da3) v(da4) v(db0) v(db1) v(db2) v(db3) v(db4)
set wr_singlescale
set wr_vecnames
set names = ( outp xcco.p2 xcco.p3 xcco.p4 xcco.p5 ringp ckp ckn up dn sel swa swb clk )
set names = ( $names xa.n0 xa.n1 xa.n2 xa.n3 xa.n4 pha0 pha1 pha2 pha3 pha4 )
set names = ( $names xb.n0 xb.n1 xb.n2 xb.n3 xb.n4 phb0 phb1 phb2 phb3 phb4 )
set names = ( $names da0 da1 da2 da3 da4 db0 db1 db2 db3 db4 )
* linearize drops the repeated last time point that some runs write
tran 20p 135n
linearize
wrdata delay_flip.dat $names
alterparam flip=0
reset
tran 20p 135n
linearize
wrdata delay_hold.dat $names
.endc
.end
