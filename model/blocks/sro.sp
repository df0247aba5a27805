sro pair mean frequency against sw duty at the pfd rate, both sros in the loop's chain
.include $ROOT/spice/sampler_bank.spice
.include $ROOT/model/blocks/sro_chain.sp

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u

* inputs of the pfd output stages, low while sw is high
vupb upb 0 pwl($DRIVE_A)
vdnb dnb 0 pwl($DRIVE_B)

vclk clkpad 0 pulse(0 {vddd} 3.125n 50p 50p 3.075n 6.25n)
rclk clkpad clkin 50

xchain vdd vddd 0 iref clkin upb dnb up dn clk pha0 pha1 pha2 pha3 pha4 phb0 phb1 phb2 phb3 phb4 sro_chain

* rings started from unequal stages, as in the loop deck
.ic v(xchain.xsa.n0)=0 v(xchain.xsb.n3)=0
* rshunt gives the flip-flops' dynamic nodes a dc path, without which the operating point fails at slow_cold
.option method=gear rshunt=1e12
.control
save v(pha0) v(pha1) v(pha2) v(pha3) v(pha4) v(phb0) v(phb1) v(phb2) v(phb3) v(phb4) v(up) v(dn) v(clk)
tran 50p $STOP 0 200p
set wr_singlescale
set wr_vecnames
wrdata sro_duty.dat v(pha0) v(pha1) v(pha2) v(pha3) v(pha4) v(phb0) v(phb1) v(phb2) v(phb3) v(phb4) v(up) v(dn)
+ v(clk)
.endc
.end
