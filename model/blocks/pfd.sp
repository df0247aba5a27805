pfd reset pulse and range at 200 MHz
* rshunt gives the dynamic nodes a dc path, without which the operating point fails at slow_cold
.option method=gear rshunt=1e12
vvdd vdd 0 {vdd}
rvdd vdd 0 1meg
vdrive vdrive 0 {vddd}

* restorer output stage and sro sw input as the pfd's source and load
.subckt restorer vdd vss in out
xmp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmp2 out mid vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xmn2 out mid vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends
.subckt gate_load vdd vss in
xmp out in vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
xmn out in vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
.ends

* ckn lags ckp by the named share of a period
.subckt pfd_case vddd vdrive ckpsrc cknsrc up dn
xrp vdrive 0 ckpsrc ckp restorer
xrn vdrive 0 cknsrc ckn restorer
xcp ckp 0 cparasitic C=3f
xcn ckn 0 cparasitic C=3f
xpfd vddd 0 ckp ckn up dn pfd
xlu vdrive 0 up gate_load
xld vdrive 0 dn gate_load
xcu up 0 cparasitic C=3f
xcd dn 0 cparasitic C=3f
.ends

vckp_zero ckp_zero 0 pulse(0 {vddd} 1n 50p 50p 2.45n 5n)
vckn_zero ckn_zero 0 pulse(0 {vddd} 1.000n 50p 50p 2.45n 5n)
xzero vddd vdrive ckp_zero ckn_zero up_zero dn_zero pfd_case
vckp_half ckp_half 0 pulse(0 {vddd} 1n 50p 50p 2.45n 5n)
vckn_half ckn_half 0 pulse(0 {vddd} 3.500n 50p 50p 2.45n 5n)
xhalf vddd vdrive ckp_half ckn_half up_half dn_half pfd_case
vckp_lag92 ckp_lag92 0 pulse(0 {vddd} 1n 50p 50p 2.45n 5n)
vckn_lag92 ckn_lag92 0 pulse(0 {vddd} 5.600n 50p 50p 2.45n 5n)
xlag92 vddd vdrive ckp_lag92 ckn_lag92 up_lag92 dn_lag92 pfd_case
vckp_lag94 ckp_lag94 0 pulse(0 {vddd} 1n 50p 50p 2.45n 5n)
vckn_lag94 ckn_lag94 0 pulse(0 {vddd} 5.700n 50p 50p 2.45n 5n)
xlag94 vddd vdrive ckp_lag94 ckn_lag94 up_lag94 dn_lag94 pfd_case
vckp_lag96 ckp_lag96 0 pulse(0 {vddd} 1n 50p 50p 2.45n 5n)
vckn_lag96 ckn_lag96 0 pulse(0 {vddd} 5.800n 50p 50p 2.45n 5n)
xlag96 vddd vdrive ckp_lag96 ckn_lag96 up_lag96 dn_lag96 pfd_case
vckp_lag98 ckp_lag98 0 pulse(0 {vddd} 1n 50p 50p 2.45n 5n)
vckn_lag98 ckn_lag98 0 pulse(0 {vddd} 5.900n 50p 50p 2.45n 5n)
xlag98 vddd vdrive ckp_lag98 ckn_lag98 up_lag98 dn_lag98 pfd_case
vvddd vddd 0 {vddd}
.ic v(xzero.xpfd.upb)={vddd} v(xzero.xpfd.dnb)={vddd}
+ v(xhalf.xpfd.upb)={vddd} v(xhalf.xpfd.dnb)={vddd}
+ v(xlag92.xpfd.upb)={vddd} v(xlag92.xpfd.dnb)={vddd}
+ v(xlag94.xpfd.upb)={vddd} v(xlag94.xpfd.dnb)={vddd}
+ v(xlag96.xpfd.upb)={vddd} v(xlag96.xpfd.dnb)={vddd}
+ v(xlag98.xpfd.upb)={vddd} v(xlag98.xpfd.dnb)={vddd}

.control
save v(up_zero) v(dn_zero) v(up_half) v(dn_half) v(up_lag92) v(dn_lag92) v(up_lag94) v(dn_lag94) v(up_lag96) v(dn_lag96) v(up_lag98) v(dn_lag98) v(ckp_zero)
tran 10p 47n 0 50p
linearize
set wr_singlescale
set wr_vecnames
wrdata pfd_cases.dat v(up_zero) v(dn_zero) v(up_half) v(dn_half) v(up_lag92) v(dn_lag92) v(up_lag94) v(dn_lag94) v(up_lag96) v(dn_lag96) v(up_lag98) v(dn_lag98) v(ckp_zero)
.endc
.end
