* loop gain, sro part, included by matcid.loopgain after the corner header and the cells

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u
xbias vdd 0 iref vbc vbn vbs vbln vblp vbhn vbhp bias

* sro a held low and sro b held high through real drivers
xia1 swai 0 vddd vddd sg13_lv_pmos w=1u l=0.13u
xia2 swai 0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xia3 swa swai vddd vddd sg13_lv_pmos w=1u l=0.13u
xia4 swa swai 0 0 sg13_lv_nmos w=0.5u l=0.13u
xib1 swbi vddd vddd vddd sg13_lv_pmos w=1u l=0.13u
xib2 swbi vddd 0 0 sg13_lv_nmos w=0.5u l=0.13u
xib3 swb swbi vddd vddd sg13_lv_pmos w=1u l=0.13u
xib4 swb swbi 0 0 sg13_lv_nmos w=0.5u l=0.13u
xsa vdd 0 vbln vblp vbhn vbhp swa pha0 pha1 pha2 pha3 pha4 sro
xsb vdd 0 vbln vblp vbhn vbhp swb phb0 phb1 phb2 phb3 phb4 sro

* sampler flip-flops as the load, clock held low
xfa0 vddd 0 0 pha0 qa0 tspc_dff
xfa1 vddd 0 0 pha1 qa1 tspc_dff
xfa2 vddd 0 0 pha2 qa2 tspc_dff
xfa3 vddd 0 0 pha3 qa3 tspc_dff
xfa4 vddd 0 0 pha4 qa4 tspc_dff
xfb0 vddd 0 0 phb0 qb0 tspc_dff
xfb1 vddd 0 0 phb1 qb1 tspc_dff
xfb2 vddd 0 0 phb2 qb2 tspc_dff
xfb3 vddd 0 0 phb3 qb3 tspc_dff
xfb4 vddd 0 0 phb4 qb4 tspc_dff

.ic v(xsa.n0)=0 v(xsb.n0)=0
* rshunt gives the unclocked sampler nodes a dc path, without which the operating point fails at slow_cold
.option method=gear rshunt=1e12
.control
save v(pha0) v(phb0)
set wr_singlescale
set wr_vecnames
tran 100p 500n
wrdata lg_sro.dat v(pha0) v(phb0)
.endc
