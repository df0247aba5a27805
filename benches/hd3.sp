MATCID input stage: third harmonic of the cascode currents at 596 kHz and -3 dBFS
.include ../spice/dac.spice

.param icm=12u tone=595.703125k amp=7.0711u

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u
xbias vdd 0 iref vbc vbn vbs vbln vblp vbhn vbhp bias
xcco vdd 0 iref vbc vbn vbs inp inn ringp ringn outp outn cco_pair
xdac vdd vddd 0 iref vbc 0 0 0 0 0 vddd vddd vddd vddd vddd 0 0 0 0 0 vddd vddd vddd vddd vddd ringp ringn dac
xrp vddd 0 outp ckp ring_restore
xrn vddd 0 outn ckn ring_restore
xpfd vddd 0 ckp ckn up dn pfd

* photodiodes with a differential tone of 14.1 uA peak
ipdp inp 0 sin({icm} {amp} {tone})
cpdp inp 0 5p
rpdp inp 0 100meg
ipdn inn 0 sin({icm} {-amp} {tone})
cpdn inn 0 5p
rpdn inn 0 100meg

* start-up kick in place of a .ic, and gmin stepping first, as in the cco deck
ikp xcco.p2 0 pwl(0 0 50p 200u 300p 200u 350p 0)
ikn xcco.n2 0 pwl(0 0 50p 200u 300p 200u 350p 0)
* the default reltol stops four of the five crossed corners with a time step too small at iref or the ring node
.option method=gear rshunt=1e12 reltol=1e-4 noopiter
.control
save @n.xcco.xmip.nsg13_lv_nmos[ids] @n.xcco.xmin.nsg13_lv_nmos[ids]
tran 200p 5.25u
set wr_singlescale
set wr_vecnames
let ip = @n.xcco.xmip.nsg13_lv_nmos[ids]
let in = @n.xcco.xmin.nsg13_lv_nmos[ids]
wrdata hd3.dat ip in
.endc
.end
