MATCID DAC and its bias line under the codes of a tone, ring nodes free
.include $ROOT/spice/dac.spice

.param icm=12u

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u
xbias vdd 0 iref vbc vbn vbs vbln vblp vbhn vbhp bias
xcco vdd 0 iref vbc vbn vbs inp inn ringp ringn outp outn cco_pair
xwvbc vbc 0 cparasitic C=20f
xwiref iref 0 cparasitic C=20f

* the model's da and db, with complements, as the sampler bank drives them
$BITS

* ammeters between the dac and the ring nodes, or sources that hold the dac's outputs
xdac vdd vddd 0 iref vbc da0 da1 da2 da3 da4 dab0 dab1 dab2 dab3 dab4 db0 db1 db2 db3 db4 dbb0 dbb1 dbb2 dbb3 dbb4
+ dacp dacn dac
$LOADS

* the model's input tone on the photodiodes
ipdp inp 0 sin({icm} $AMPLITUDE $FREQ 0 0 $PHASE)
cpdp inp 0 5p
rpdp inp 0 100meg
ipdn inn 0 sin({icm} -$AMPLITUDE $FREQ 0 0 $PHASE)
cpdn inn 0 5p
rpdn inn 0 100meg

* start-up kick at unequal instants in place of a .ic
ikp xcco.p2 0 pwl(0 0 50p 200u 300p 200u 350p 0)
ikn xcco.n2 0 pwl(0 0 1.05n 0 1.1n 200u 1.35n 200u 1.4n 0)
.option method=gear rshunt=1e12 noopiter
.control
save i(vmp) i(vmn) v(iref) v(ringp) v(ringn)
tran 50p $STOP 0 $MAXSTEP
set wr_singlescale
set wr_vecnames
wrdata dac_codes.dat i(vmp) i(vmn) v(iref) v(ringp) v(ringn)
.endc
.end
