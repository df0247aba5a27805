MATCID tails and DAC noise, input-referred
.include ../spice/dac.spice

.param icm=12u delta=0

vvdd vdd 0 {vdd}
* the pair has its own supply source, which carries both tails
vvddc vddc 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u
xbias vdd 0 iref vbc vbn vbs vbln vblp vbhn vbhp bias
xcco vddc 0 iref vbc vbn vbs inp inn ringp ringn outp outn cco_pair
xdac vdd vddd 0 iref vbc 0 0 0 0 0 vddd vddd vddd vddd vddd 0 0 0 0 0 vddd vddd vddd vddd vddd ringp ringn dac
xrp vddd 0 outp ckp ring_restore
xrn vddd 0 outn ckn ring_restore

* photodiodes
ipdp inp 0 {icm+delta}
cpdp inp 0 5p
rpdp inp 0 100meg
ipdn inn 0 {icm-delta}
cpdn inn 0 5p
rpdn inn 0 100meg
* the test source drives inp alone, so one ampere of it is one ampere of Iin = Ip - In. A source from inp to
* inn would move Iin by two of its amperes.
iin inp 0 dc 0 ac 1

.ic v(xcco.p2)=0 v(xcco.n2)=0
.csparam icm_amps={icm}
.option noisedetail method=gear
.control
op
* ring current from terminal currents, since an extracted core has no device names: tail from the pair's supply,
* input cascode from the photodiode and the sink, which mirrors the bias cell's sink master at 2:1
let tail = abs(i(vvddc)) / 2
let dac = abs(@n.xdac.xa0.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdac.xa1.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdac.xa2.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdac.xa3.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdac.xa4.xm1.nsg13_lv_pmos[ids])
let input = icm_amps + 2 * abs(@n.xbias.xm3.nsg13_lv_nmos[ids])
let ring_current = tail + dac - input
echo "ring_current = $&ring_current" > noise.par
let rpdp_ohm = @rpdp[resistance]
let rpdn_ohm = @rpdn[resistance]
echo "rpdp_ohm = $&rpdp_ohm" >> noise.par
echo "rpdn_ohm = $&rpdn_ohm" >> noise.par
noise v(ringp, ringn) iin lin 1 1e6 1e6 1
setplot noise1
print all > noise.txt

* frequency and gain of the rings for the ideal-ring estimate
save v(ckp) v(ckn)
set wr_singlescale
set wr_vecnames
alterparam delta=-2u
reset
tran 50p 350n
wrdata ring_minus.dat v(ckp) v(ckn)
alterparam delta=2u
reset
tran 50p 350n
wrdata ring_plus.dat v(ckp) v(ckn)
meas tran ring_voltage avg v(ringp) from=150n to=350n
echo "ring_voltage = $&ring_voltage" >> noise.par
.endc
.end
