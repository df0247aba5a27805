MATCID CCO pair: centre frequency and P-N mismatch
.include ../spice/dac.spice

.param icm=12u

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u
xbias vdd 0 iref vbc vbn vbs vbln vblp vbhn vbhp bias
xcco vdd 0 iref vbc vbn vbs inp inn ringp ringn outp outn cco_pair

* dac at mid code: side a to ringp, side b to ringn
xdac vdd vddd 0 iref vbc 0 0 0 0 0 vddd vddd vddd vddd vddd 0 0 0 0 0 vddd vddd vddd vddd vddd ringp ringn dac
xrp vddd 0 outp ckp ring_restore
xrn vddd 0 outn ckn ring_restore
xpfd vddd 0 ckp ckn up dn pfd

* photodiodes at zero input
ipdp inp 0 {icm}
cpdp inp 0 5p
rpdp inp 0 100meg
ipdn inn 0 {icm}
cpdn inn 0 5p
rpdn inn 0 100meg

* start-up kick: 200 uA into each ring for 0.3 ns in place of a .ic, which cost some mismatch samples
* their operating point (doc/notes/bias-rppd-convergence.md)
ikp xcco.p2 0 pwl(0 0 50p 200u 300p 200u 350p 0)
ikn xcco.n2 0 pwl(0 0 50p 200u 300p 200u 350p 0)
* noopiter: the first plain Newton step from zero throws the poly resistors' nodes so far that their model returns
* NaN in some mismatch samples, and gmin stepping does not
.option method=gear rshunt=1e12 noopiter
.control
save v(ckp) v(ckn)
tran 50p 105n
set wr_singlescale
set wr_vecnames
wrdata cco.dat v(ckp) v(ckn)
.endc
.end
