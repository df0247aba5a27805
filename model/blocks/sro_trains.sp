sro pair under the loop's own pulse trains from the model, sampled as in the loop
.include $ROOT/spice/sampler_bank.spice
.include $ROOT/model/blocks/sro_chain.sp

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u

* inputs of the pfd output stages, low while sw is high
vupb upb 0 pwl($DRIVE_A)
vdnb dnb 0 pwl($DRIVE_B)

* the model's clock edges, through the clock buffer
vclk clkpad 0 pulse(0 {vddd} $CLOCK_DELAY 50p 50p $CLOCK_HIGH $CLOCK_PERIOD)
rclk clkpad clkin 50

xchain vdd vddd 0 iref clkin upb dnb up dn clk pha0 pha1 pha2 pha3 pha4 phb0 phb1 phb2 phb3 phb4 sro_chain

.ic v(xchain.xsa.n0)=0 v(xchain.xsb.n3)=0
* rshunt gives the flip-flops' dynamic nodes a dc path, without which the operating point fails at slow_cold
.option method=gear rshunt=1e12
.control
save v(pha0) v(pha1) v(pha2) v(pha3) v(pha4) v(phb0) v(phb1) v(phb2) v(phb3) v(phb4) v(up) v(dn) v(clk)
tran 50p $STOP 0 200p
set wr_singlescale
set wr_vecnames
wrdata sro_trains.dat v(pha0) v(pha1) v(pha2) v(pha3) v(pha4) v(phb0) v(phb1) v(phb2) v(phb3) v(phb4) v(up) v(dn)
+ v(clk)
.endc
.end
