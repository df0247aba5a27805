input stage and dac units with the ring nodes held at their mid-code voltage
.include $ROOT/spice/dac.spice

.param icm=12u vringp=$VRINGP vringn=$VRINGN

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u
xbias vdd 0 iref vbc vbn vbs vbln vblp vbhn vbhp bias
xcco vdd 0 iref vbc vbn vbs inp inn ringp ringn outp outn cco_pair
xrp vddd 0 outp ckp ring_restore
xrn vddd 0 outn ckn ring_restore

* ring nodes and dac outputs held apart, so that each source carries one part's current
vholdp ringp 0 {vringp}
vholdn ringn 0 {vringn}
vdacp dacp 0 {vringp}
vdacn dacn 0 {vringn}

* dac at mid code: side a to p, side b to n
xdac vdd vddd 0 iref vbc 0 0 0 0 0 vddd vddd vddd vddd vddd 0 0 0 0 0 vddd vddd vddd vddd vddd dacp dacn dac

ipdp inp 0 {icm}
cpdp inp 0 5p
rpdp inp 0 100meg
ipdn inn 0 {icm}
cpdn inn 0 5p
rpdn inn 0 100meg

.option method=gear
.control
op
print @n.xdac.xa0.xm1.nsg13_lv_pmos[ids] @n.xdac.xa1.xm1.nsg13_lv_pmos[ids] @n.xdac.xa2.xm1.nsg13_lv_pmos[ids]
+ @n.xdac.xa3.xm1.nsg13_lv_pmos[ids] @n.xdac.xa4.xm1.nsg13_lv_pmos[ids] @n.xdac.xb0.xm1.nsg13_lv_pmos[ids]
+ @n.xdac.xb1.xm1.nsg13_lv_pmos[ids] @n.xdac.xb2.xm1.nsg13_lv_pmos[ids] @n.xdac.xb3.xm1.nsg13_lv_pmos[ids]
+ @n.xdac.xb4.xm1.nsg13_lv_pmos[ids] i(vdacp) i(vdacn) > dac_op.txt
set wr_singlescale
set wr_vecnames
dc ipdp 0 24u 2u
wrdata input_p.dat v(inp) i(vholdp)
dc ipdn 0 24u 2u
wrdata input_n.dat v(inn) i(vholdn)
.endc
.end
