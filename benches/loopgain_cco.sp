* loop gain, cco pair and dac part, included by matcid.loopgain after the corner header and the cells
.include $ROOT/spice/dac.spice

.param icm=12u delta=0

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u
xbias vdd 0 iref vbc vbn vbs vbln vblp vbhn vbhp bias

* dac at mid code
xcco vdd 0 iref vbc vbn vbs inp inn ringp ringn outp outn cco_pair
xdac vdd vddd 0 iref vbc 0 0 0 0 0 vddd vddd vddd vddd vddd 0 0 0 0 0 vddd vddd vddd vddd vddd ringp ringn dac
xrp vddd 0 outp ckp ring_restore
xrn vddd 0 outn ckn ring_restore
xpfd vddd 0 ckp ckn up dn pfd

* photodiodes
ipdp inp 0 {icm+delta}
cpdp inp 0 5p
rpdp inp 0 100meg
ipdn inn 0 {icm-delta}
cpdn inn 0 5p
rpdn inn 0 100meg

.ic v(xcco.p2)=0 v(xcco.n2)=0
.option method=gear
.control
save v(ckp) v(ckn) @n.xdac.xa0.xm1.nsg13_lv_pmos[ids] @n.xdac.xb0.xm1.nsg13_lv_pmos[ids]
set wr_singlescale
set wr_vecnames
alterparam delta=-2u
reset
tran 50p 200n
wrdata lg_cco_minus.dat v(ckp) v(ckn) @n.xdac.xa0.xm1.nsg13_lv_pmos[ids] @n.xdac.xb0.xm1.nsg13_lv_pmos[ids]
alterparam delta=2u
reset
tran 50p 200n
wrdata lg_cco_plus.dat v(ckp) v(ckn) @n.xdac.xa0.xm1.nsg13_lv_pmos[ids] @n.xdac.xb0.xm1.nsg13_lv_pmos[ids]
.endc
