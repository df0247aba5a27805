tails and dac noise spectrum, input-referred
.include $ROOT/spice/dac.spice

.param icm=12u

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

ipdp inp 0 {icm}
cpdp inp 0 5p
rpdp inp 0 100meg
ipdn inn 0 {icm}
cpdn inn 0 5p
rpdn inn 0 100meg
* the test source drives inp alone, so one ampere of it is one ampere of Iin = Ip - In
iin inp 0 dc 0 ac 1

.ic v(xcco.p2)=0 v(xcco.n2)=0
.option noisedetail method=gear
.control
op
* ring current from terminal currents, since an extracted core has no device names
let tail = abs(i(vvddc)) / 2
let dac = abs(@n.xdac.xa0.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdac.xa1.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdac.xa2.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdac.xa3.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdac.xa4.xm1.nsg13_lv_pmos[ids])
let sink = 2 * abs(@n.xbias.xm3.nsg13_lv_nmos[ids])
let rpdp_ohm = @rpdp[resistance]
echo "tail = $&tail" > noise_op.txt
echo "dac = $&dac" >> noise_op.txt
echo "sink = $&sink" >> noise_op.txt
echo "rpdp_ohm = $&rpdp_ohm" >> noise_op.txt
* one point at a time, because a swept noise analysis keeps no device contributions
foreach frequency $NOISE_FREQS
  noise v(ringp, ringn) iin lin 1 $frequency $frequency 1
  setplot noise1
  print all > noise_{$frequency}.txt
  destroy all
end
.endc
.end
