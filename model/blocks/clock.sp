sampler bank and xors from the clock buffer, clock to da
.include $ROOT/spice/sampler_bank.spice

vvddd vddd 0 {vddd}
vvdd vdd 0 {vdd}
rvdd vdd 0 1meg

* 160 MHz clock through the clock buffer
vclk clksrc 0 pulse(0 {vddd} 2n 50p 50p 3.075n 6.25n)
rclk clksrc clkin 50
xclock vddd 0 clkin clk clk_buf

* sro phases stand in as pulse trains through inverters like the sro isolation buffers,
* at unequal periods so that every sample differs from some earlier one
.subckt phase_drive vddd in out
xp out in vddd vddd sg13_lv_pmos w=1u l=0.13u
xn out in 0 0 sg13_lv_nmos w=0.5u l=0.13u
xc out 0 cparasitic C=5f
.ends
vpa0 sa0 0 pulse(0 {vddd} 3.1n 100p 100p 10n 20n)
vpa1 sa1 0 pulse(0 {vddd} 7.3n 100p 100p 10n 20n)
vpa2 sa2 0 pulse(0 {vddd} 11.5n 100p 100p 10n 20n)
vpa3 sa3 0 pulse(0 {vddd} 15.7n 100p 100p 10n 20n)
vpa4 sa4 0 pulse(0 {vddd} 19.9n 100p 100p 10n 20n)
vpb0 sb0 0 pulse(0 {vddd} 1.7n 100p 100p 3.3n 6.7n)
vpb1 sb1 0 pulse(0 {vddd} 3.05n 100p 100p 3.3n 6.7n)
vpb2 sb2 0 pulse(0 {vddd} 4.4n 100p 100p 3.3n 6.7n)
vpb3 sb3 0 pulse(0 {vddd} 5.75n 100p 100p 3.3n 6.7n)
vpb4 sb4 0 pulse(0 {vddd} 7.1n 100p 100p 3.3n 6.7n)
xda0 vddd sa0 pha0 phase_drive
xda1 vddd sa1 pha1 phase_drive
xda2 vddd sa2 pha2 phase_drive
xda3 vddd sa3 pha3 phase_drive
xda4 vddd sa4 pha4 phase_drive
xdb0 vddd sb0 phb0 phase_drive
xdb1 vddd sb1 phb1 phase_drive
xdb2 vddd sb2 phb2 phase_drive
xdb3 vddd sb3 phb3 phase_drive
xdb4 vddd sb4 phb4 phase_drive

xbank vddd 0 clk pha0 pha1 pha2 pha3 pha4 phb0 phb1 phb2 phb3 phb4
+ da0 da1 da2 da3 da4 dab0 dab1 dab2 dab3 dab4 db0 db1 db2 db3 db4 dbb0 dbb1 dbb2 dbb3 dbb4 sampler_bank

* dac switch inputs and their wires
.subckt gate_load vdd vss in
xmp out in vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xmn out in vss vss sg13_lv_nmos w=0.8u l=0.13u
xc in vss cparasitic C=4f
.ends
xla0 vddd 0 da0 gate_load
xla1 vddd 0 da1 gate_load
xla2 vddd 0 da2 gate_load
xla3 vddd 0 da3 gate_load
xla4 vddd 0 da4 gate_load
xlab0 vddd 0 dab0 gate_load
xlab1 vddd 0 dab1 gate_load
xlab2 vddd 0 dab2 gate_load
xlab3 vddd 0 dab3 gate_load
xlab4 vddd 0 dab4 gate_load
xlb0 vddd 0 db0 gate_load
xlb1 vddd 0 db1 gate_load
xlb2 vddd 0 db2 gate_load
xlb3 vddd 0 db3 gate_load
xlb4 vddd 0 db4 gate_load
xlbb0 vddd 0 dbb0 gate_load
xlbb1 vddd 0 dbb1 gate_load
xlbb2 vddd 0 dbb2 gate_load
xlbb3 vddd 0 dbb3 gate_load
xlbb4 vddd 0 dbb4 gate_load

* rshunt gives the flip-flops' dynamic nodes a dc path, without which the operating point fails at slow_cold
.option method=gear rshunt=1e12
.control
save v(clk) v(da0) v(da1) v(da2) v(da3) v(da4) v(db0) v(db1) v(db2) v(db3) v(db4)
tran 20p 45n 0 200p
linearize
set wr_singlescale
set wr_vecnames
wrdata clock.dat v(clk) v(da0) v(da1) v(da2) v(da3) v(da4) v(db0) v(db1) v(db2) v(db3) v(db4)
.endc
.end
