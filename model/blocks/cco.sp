cco pair frequency against ring-node current, differential staircase
.include $ROOT/spice/dac.spice

.param icm=12u

vvdd vdd 0 {vdd}
vvddc vddc 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u
xbias vdd 0 iref vbc vbn vbs vbln vblp vbhn vbhp bias
xcco vddc 0 iref vbc vbn vbs inp inn ringp ringn outp outn cco_pair

* dac at mid code: side a to ringp, side b to ringn; unit a0 moves to ringn and back through a driver like
* the xor output
vsel selin 0 pwl($SELECT)
xs1p selb selin vddd vddd sg13_lv_pmos w=1u l=0.13u
xs1n selb selin 0 0 sg13_lv_nmos w=0.5u l=0.13u
xs2p sel selb vddd vddd sg13_lv_pmos w=1u l=0.13u
xs2n sel selb 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdac vdd vddd 0 iref vbc sel 0 0 0 0 selb vddd vddd vddd vddd 0 0 0 0 0 vddd vddd vddd vddd vddd ringp ringn dac
xrp vddd 0 outp ckp ring_restore
xrn vddd 0 outn ckn ring_restore
xpfd vddd 0 ckp ckn up dn pfd

* photodiodes at their standing current
ipdp inp 0 {icm}
cpdp inp 0 5p
rpdp inp 0 100meg
ipdn inn 0 {icm}
cpdn inn 0 5p
rpdn inn 0 100meg

* extra ring-node current, the same staircase into p and out of n
iextp 0 ringp pwl($STAIR_P)
iextn 0 ringn pwl($STAIR_N)

.ic v(xcco.p2)=0 v(xcco.n2)=0
* noopiter and itl4 as in the loop deck, and a tighter reltol, against the time step that stalls at iref
* (doc/notes/loop-timestep-iref.md). Without reltol the deck stopped there at typical and fast_hot.
.option method=gear rshunt=1e12 noopiter itl4=40 reltol=$RELTOL
.control
save v(outp) v(xcco.p2) v(xcco.p3) v(xcco.p4) v(xcco.p5) v(outn) v(xcco.n2) v(xcco.n3) v(xcco.n4) v(xcco.n5)
+ v(ringp) v(ringn) i(vvddc) @iextp[current] @iextn[current] v(ckp) v(up) v(sel)
tran 50p $STOP 0 $MAXSTEP
set wr_singlescale
set wr_vecnames
wrdata cco_steps.dat v(outp) v(xcco.p2) v(xcco.p3) v(xcco.p4) v(xcco.p5) v(outn) v(xcco.n2) v(xcco.n3) v(xcco.n4)
+ v(xcco.n5) v(ringp) v(ringn) i(vvddc) @iextp[current] @iextn[current] v(ckp) v(up) v(sel)
.endc
.end
