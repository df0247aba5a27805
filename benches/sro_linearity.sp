sro mean frequency against sw duty, and switching delay
.param tdel=2.5n pw=2.45n per=5n

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vmid mid 0 {vdd/2}

* bias from the 10 uA reference
iiref iref 0 10u
xbias vdd 0 iref vbc vbn vbs vbln vblp vbhn vbhp bias

* sw driver, inverting, so its input pulses low while sw is high
vpulse pulse 0 pulse({vddd} 0 {tdel} 50p 50p {pw} {per})
rpulse pulse pulser 50
xdp sw pulser vddd vddd sg13_lv_pmos w=1u l=0.13u
xdn sw pulser 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcsw sw 0 cparasitic C=5f

vs vdd vdds 0
xs vdds 0 vbln vblp vbhn vbhp sw ph0 ph1 ph2 ph3 ph4 sro
.ic v(xs.n0)=0

* flip-flop data inputs and wires
.subckt phload ph vddd
xn 0 ph 0 0 sg13_lv_nmos w=0.6u l=0.13u
xp vddd ph vddd vddd sg13_lv_pmos w=1.3u l=0.13u
xc ph 0 cparasitic C=5f
.ends
xl0 ph0 vddd phload
xl1 ph1 vddd phload
xl2 ph2 vddd phload
xl3 ph3 vddd phload
xl4 ph4 vddd phload

.option method=gear reltol=1e-4
.control
save v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(sw) v(mid) i(vs)

* ring phase in cycles from the five stage outputs, whose fundamentals are 144 degrees apart
define ringphase(a0, a1, a2, a3, a4, m) cph((a0-m) + (a1-m)*exp(j(0.8*pi)) + (a2-m)*exp(j(1.6*pi)) + (a3-m)*exp(j(2.4*pi)) + (a4-m)*exp(j(3.2*pi)))/(2*pi)

* mean frequency over 200 whole pulse periods, 200 ns to 1.2 us
set points = ( 10 30 50 70 90 )
set fmeans = ( )
foreach p $points
let width = $p*5e-11 - 50e-12
alterparam tdel=2.5n
alterparam per=5n
alterparam pw=$&width
reset
tran 50p 1.205u
let vm = v(mid)[0]
let phase = abs(ringphase(v(xs.n0), v(xs.n1), v(xs.n2), v(xs.n3), v(xs.n4), vm))
meas tran p1_d$p find phase at=200n
meas tran p2_d$p find phase at=1.2u
meas tran isupply_d$p avg i(vs) from=200n to=1.2u
let fmean = (p2_d$p - p1_d$p)/1u
let fmean_mhz = fmean/1e6
let idd_ua = isupply_d$p*1e6
echo "f_mhz_d$p = $&fmean_mhz"
echo "idd_ua_d$p = $&idd_ua"
set fmeans = ( $fmeans $&fmean )
end

* sw low, high from 600 ns to 900 ns, then low: static fL and fH and the delay to each new rate
alterparam tdel=600n
alterparam pw=300n
alterparam per=10u
reset
tran 50p 1.4u
let vm = v(mid)[0]
let phase = abs(ringphase(v(xs.n0), v(xs.n1), v(xs.n2), v(xs.n3), v(xs.n4), vm))
meas tran trise when v(sw)=vm rise=1
meas tran tfall when v(sw)=vm fall=1

* least-squares line over each window, time taken from the window centre
let u = time - 345n
let up = u*phase
let uu = u*u
meas tran pl1 avg phase from=90n to=600n
meas tran sl1 avg up from=90n to=600n
meas tran ql1 avg uu from=90n to=600n
let u = time - 750n
let up = u*phase
let uu = u*u
meas tran ph avg phase from=610n to=890n
meas tran sh avg up from=610n to=890n
meas tran qh avg uu from=610n to=890n
let u = time - 1150n
let up = u*phase
let uu = u*u
meas tran pl2 avg phase from=910n to=1.39u
meas tran sl2 avg up from=910n to=1.39u
meas tran ql2 avg uu from=910n to=1.39u
let fl = sl1/ql1
let fh = sh/qh
let fl2 = sl2/ql2
let fl_mhz = fl/1e6
let fh_mhz = fh/1e6
echo "fl_mhz = $&fl_mhz"
echo "fh_mhz = $&fh_mhz"

* phase lost against an instant change of rate, over the frequency step
let delay_rise = ((pl1 + fl*(trise - 345n)) - (ph + fh*(trise - 750n)))/(fh - fl)
let delay_fall = ((pl2 + fl2*(tfall - 1150n)) - (ph + fh*(tfall - 750n)))/(fh - fl2)
let switch_delay_rise_ps = delay_rise*1e12
let switch_delay_fall_ps = delay_fall*1e12
let switch_delay_ps = max(abs(delay_rise), abs(delay_fall))*1e12
echo "switch_delay_rise_ps = $&switch_delay_rise_ps"
echo "switch_delay_fall_ps = $&switch_delay_fall_ps"
echo "switch_delay_ps = $&switch_delay_ps"

* deviation from the line through the duty 0.1 and 0.9 points, in % of fH - fL
let fm = vector(5)
let k = 0
foreach f $fmeans
let fm[k] = $f
let k = k + 1
end
let worst = 0
let k = 0
foreach p $points
let line = fm[0] + (fm[4] - fm[0])*($p - 10)/80
let deviation = 100*(fm[k] - line)/(fh - fl)
echo "dev_pct_d$p = $&deviation"
let worst = max(worst, abs(deviation))
let k = k + 1
end
echo "duty_linearity_pct = $&worst"
.endc
.end
