MATCID loop delay: restorer, PFD, and the lag from a DAC unit edge to the CCO phase
.include ../spice/dac.spice

.param icm=12u tflip=150n flip=1

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u
xbias vdd 0 iref vbc vbn vbs vbln vblp vbhn vbhp bias
xcco vdd 0 iref vbc vbn vbs inp inn ringp ringn outp outn cco_pair
xrp vddd 0 outp ckp ring_restore
xrn vddd 0 outn ckn ring_restore
xpfd vddd 0 ckp ckn up dn pfd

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

.ic v(xcco.p2)=0 v(xcco.n2)=0
* the bias resistor's model stops some runs with a time step too small at the default reltol
.option method=gear reltol=1e-4
.control
save v(outp) v(ckp) v(ckn) v(up) v(dn) v(sel) v(xcco.p2) v(xcco.p3) v(xcco.p4) v(xcco.p5) v(ringp)
set wr_singlescale
set wr_vecnames
tran 20p 200n
wrdata delay_flip.dat v(outp) v(xcco.p2) v(xcco.p3) v(xcco.p4) v(xcco.p5) v(ringp) v(ckp) v(ckn) v(up) v(dn) v(sel)
alterparam flip=0
reset
tran 20p 200n
wrdata delay_hold.dat v(outp) v(xcco.p2) v(xcco.p3) v(xcco.p4) v(xcco.p5) v(ringp) v(ckp) v(ckn) v(up) v(dn) v(sel)
.endc
.end
