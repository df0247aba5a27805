sro mean frequency against sw duty, and switching delay
.param duty=0.5 tdel=2.5n pw=2.45n per=5n

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vmid mid 0 {vdd/2}

* bias stand-in
iln vdd vbln 2.4u
xmln vbln vbln 0 0 sg13_lv_nmos w=1.2u l=2u
ilp vblp 0 2.4u
xmlp vblp vblp vdd vdd sg13_lv_pmos w=2.4u l=2u
ihn vdd vbhn 2.9u
xmhn vbhn vbhn 0 0 sg13_lv_nmos w=1.2u l=2u
ihp vbhp 0 2.9u
xmhp vbhp vbhp vdd vdd sg13_lv_pmos w=2.4u l=2u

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

* mean frequency over 200 whole pulse periods
set duties = ( 0.1 0.3 0.5 0.7 0.9 )
set fmeans = ( )
foreach d $duties
alterparam duty=$d
alterparam tdel=2.5n
alterparam per=5n
alterparam pw={$d*5n - 50p}
reset
tran 50p 1.2u
let vm = v(mid)[0]
let phase = abs(ringphase(v(xs.n0), v(xs.n1), v(xs.n2), v(xs.n3), v(xs.n4), vm))
meas tran p1 find phase at=200n
meas tran p2 find phase at=1.2u
meas tran isupply avg i(vs) from=200n to=1.2u
let fmean = (p2 - p1)/1u
let fmean_mhz = fmean/1e6
let idd_ua = isupply*1e6
echo "duty = $d"
echo "fmean_mhz = $&fmean_mhz"
echo "idd_ua = $&idd_ua"
set fmeans = ( $fmeans $&fmean )
end

* static fL and fH, and the delay to the new rate after each sw edge
alterparam tdel=600n
alterparam pw=300n
alterparam per=10u
reset
tran 50p 1.4u
let vm = v(mid)[0]
let phase = abs(ringphase(v(xs.n0), v(xs.n1), v(xs.n2), v(xs.n3), v(xs.n4), vm))
meas tran trise when v(sw)=vm rise=1
meas tran tfall when v(sw)=vm fall=1

* least-squares line over each window, centred on the window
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
meas tran pl2 avg phase from=900n to=1.4u
meas tran sl2 avg up from=900n to=1.4u
meas tran ql2 avg uu from=900n to=1.4u
let fl = sl1/ql1
let fh = sh/qh
let fl2 = sl2/ql2
let fl_mhz = fl/1e6
let fh_mhz = fh/1e6
let fl2_mhz = fl2/1e6
echo "fl_mhz = $&fl_mhz"
echo "fh_mhz = $&fh_mhz"
echo "fl_after_mhz = $&fl2_mhz"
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
foreach d $duties
let line = fm[0] + (fm[4] - fm[0])*($d - 0.1)/0.8
let deviation = 100*(fm[k] - line)/(fh - fl)
echo "deviation_pct_$d = $&deviation"
let worst = max(worst, abs(deviation))
let k = k + 1
end
echo "duty_linearity_pct = $&worst"
.endc
.end
