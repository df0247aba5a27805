MATCID open-loop polarity: input current and one side-b dac unit against the CCO frequencies
.include ../spice/dac.spice

.param icm=12u extra=0 bunit=0

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u
xbias vdd 0 iref vbc vbn vbs vbln vblp vbhn vbhp bias
xcco vdd 0 iref vbc vbn vbs inp inn ringp ringn outp outn cco_pair

* side b unit 0 follows bunit through a real driver, every other unit at mid code
vb0 b0in 0 {vddd*bunit}
xb0p b0i b0in vddd vddd sg13_lv_pmos w=1u l=0.13u
xb0n b0i b0in 0 0 sg13_lv_nmos w=0.5u l=0.13u
xb1p db0 b0i vddd vddd sg13_lv_pmos w=1u l=0.13u
xb1n db0 b0i 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdac vdd vddd 0 iref vbc 0 0 0 0 0 vddd vddd vddd vddd vddd db0 0 0 0 0 b0i vddd vddd vddd vddd ringp ringn dac
xrp vddd 0 outp ckp ring_restore
xrn vddd 0 outn ckn ring_restore
xpfd vddd 0 ckp ckn up dn pfd

* photodiodes, extra current on inp only
ipdp inp 0 {icm+extra}
cpdp inp 0 5p
rpdp inp 0 100meg
ipdn inn 0 {icm}
cpdn inn 0 5p
rpdn inn 0 100meg

.ic v(xcco.p2)=0 v(xcco.n2)=0
* the bias resistor's model stops some runs with a time step too small at the default reltol
.option method=gear reltol=1e-4
.control
save v(ckp) v(ckn)
set wr_singlescale
set wr_vecnames
tran 50p 350n
wrdata polarity_base.dat v(ckp) v(ckn)
alterparam extra=2u
reset
tran 50p 350n
wrdata polarity_input.dat v(ckp) v(ckn)
alterparam extra=0
alterparam bunit=1
reset
tran 50p 350n
wrdata polarity_unit.dat v(ckp) v(ckn)
.endc
.end
