pfd transfer at 200 MHz
* rshunt gives the dynamic nodes a dc path, without which the operating point fails at slow_cold
.option method=gear reltol=1e-4 rshunt=1e12
.csparam vdd_half={vddd/2}
* the pfd runs on vddd alone; the analog supply is set up only to hold the corner's value
vvdd vdd 0 {vdd}
rvdd vdd 0 1meg

vdrive vdrive 0 {vddd}

* stand-ins: restorer output stage, sro sw input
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

* the leading input gets the first edge, so each instance starts in its own state
vsup_minus97 sup_minus97 0 {vddd}
vckp_minus97 ckpsrc_minus97 0 pulse(0 {vddd} 5.850n 50p 50p 2.45n 5n)
vckn_minus97 cknsrc_minus97 0 pulse(0 {vddd} 1.000n 50p 50p 2.45n 5n)
xrp_minus97 vdrive 0 ckpsrc_minus97 ckp_minus97 restorer
xrn_minus97 vdrive 0 cknsrc_minus97 ckn_minus97 restorer
xcp_minus97 ckp_minus97 0 cparasitic C=3f
xcn_minus97 ckn_minus97 0 cparasitic C=3f
xpfd_minus97 sup_minus97 0 ckp_minus97 ckn_minus97 up_minus97 dn_minus97 pfd
xlu_minus97 vdrive 0 up_minus97 gate_load
xld_minus97 vdrive 0 dn_minus97 gate_load
xcu_minus97 up_minus97 0 cparasitic C=3f
xcd_minus97 dn_minus97 0 cparasitic C=3f

vsup_minus95 sup_minus95 0 {vddd}
vckp_minus95 ckpsrc_minus95 0 pulse(0 {vddd} 5.750n 50p 50p 2.45n 5n)
vckn_minus95 cknsrc_minus95 0 pulse(0 {vddd} 1.000n 50p 50p 2.45n 5n)
xrp_minus95 vdrive 0 ckpsrc_minus95 ckp_minus95 restorer
xrn_minus95 vdrive 0 cknsrc_minus95 ckn_minus95 restorer
xcp_minus95 ckp_minus95 0 cparasitic C=3f
xcn_minus95 ckn_minus95 0 cparasitic C=3f
xpfd_minus95 sup_minus95 0 ckp_minus95 ckn_minus95 up_minus95 dn_minus95 pfd
xlu_minus95 vdrive 0 up_minus95 gate_load
xld_minus95 vdrive 0 dn_minus95 gate_load
xcu_minus95 up_minus95 0 cparasitic C=3f
xcd_minus95 dn_minus95 0 cparasitic C=3f

vsup_minus90 sup_minus90 0 {vddd}
vckp_minus90 ckpsrc_minus90 0 pulse(0 {vddd} 5.500n 50p 50p 2.45n 5n)
vckn_minus90 cknsrc_minus90 0 pulse(0 {vddd} 1.000n 50p 50p 2.45n 5n)
xrp_minus90 vdrive 0 ckpsrc_minus90 ckp_minus90 restorer
xrn_minus90 vdrive 0 cknsrc_minus90 ckn_minus90 restorer
xcp_minus90 ckp_minus90 0 cparasitic C=3f
xcn_minus90 ckn_minus90 0 cparasitic C=3f
xpfd_minus90 sup_minus90 0 ckp_minus90 ckn_minus90 up_minus90 dn_minus90 pfd
xlu_minus90 vdrive 0 up_minus90 gate_load
xld_minus90 vdrive 0 dn_minus90 gate_load
xcu_minus90 up_minus90 0 cparasitic C=3f
xcd_minus90 dn_minus90 0 cparasitic C=3f

vsup_minus50 sup_minus50 0 {vddd}
vckp_minus50 ckpsrc_minus50 0 pulse(0 {vddd} 3.500n 50p 50p 2.45n 5n)
vckn_minus50 cknsrc_minus50 0 pulse(0 {vddd} 1.000n 50p 50p 2.45n 5n)
xrp_minus50 vdrive 0 ckpsrc_minus50 ckp_minus50 restorer
xrn_minus50 vdrive 0 cknsrc_minus50 ckn_minus50 restorer
xcp_minus50 ckp_minus50 0 cparasitic C=3f
xcn_minus50 ckn_minus50 0 cparasitic C=3f
xpfd_minus50 sup_minus50 0 ckp_minus50 ckn_minus50 up_minus50 dn_minus50 pfd
xlu_minus50 vdrive 0 up_minus50 gate_load
xld_minus50 vdrive 0 dn_minus50 gate_load
xcu_minus50 up_minus50 0 cparasitic C=3f
xcd_minus50 dn_minus50 0 cparasitic C=3f

vsup_minus10 sup_minus10 0 {vddd}
vckp_minus10 ckpsrc_minus10 0 pulse(0 {vddd} 1.500n 50p 50p 2.45n 5n)
vckn_minus10 cknsrc_minus10 0 pulse(0 {vddd} 1.000n 50p 50p 2.45n 5n)
xrp_minus10 vdrive 0 ckpsrc_minus10 ckp_minus10 restorer
xrn_minus10 vdrive 0 cknsrc_minus10 ckn_minus10 restorer
xcp_minus10 ckp_minus10 0 cparasitic C=3f
xcn_minus10 ckn_minus10 0 cparasitic C=3f
xpfd_minus10 sup_minus10 0 ckp_minus10 ckn_minus10 up_minus10 dn_minus10 pfd
xlu_minus10 vdrive 0 up_minus10 gate_load
xld_minus10 vdrive 0 dn_minus10 gate_load
xcu_minus10 up_minus10 0 cparasitic C=3f
xcd_minus10 dn_minus10 0 cparasitic C=3f

vsup_minus2 sup_minus2 0 {vddd}
vckp_minus2 ckpsrc_minus2 0 pulse(0 {vddd} 1.100n 50p 50p 2.45n 5n)
vckn_minus2 cknsrc_minus2 0 pulse(0 {vddd} 1.000n 50p 50p 2.45n 5n)
xrp_minus2 vdrive 0 ckpsrc_minus2 ckp_minus2 restorer
xrn_minus2 vdrive 0 cknsrc_minus2 ckn_minus2 restorer
xcp_minus2 ckp_minus2 0 cparasitic C=3f
xcn_minus2 ckn_minus2 0 cparasitic C=3f
xpfd_minus2 sup_minus2 0 ckp_minus2 ckn_minus2 up_minus2 dn_minus2 pfd
xlu_minus2 vdrive 0 up_minus2 gate_load
xld_minus2 vdrive 0 dn_minus2 gate_load
xcu_minus2 up_minus2 0 cparasitic C=3f
xcd_minus2 dn_minus2 0 cparasitic C=3f

vsup_zero sup_zero 0 {vddd}
vckp_zero ckpsrc_zero 0 pulse(0 {vddd} 1.000n 50p 50p 2.45n 5n)
vckn_zero cknsrc_zero 0 pulse(0 {vddd} 1.000n 50p 50p 2.45n 5n)
xrp_zero vdrive 0 ckpsrc_zero ckp_zero restorer
xrn_zero vdrive 0 cknsrc_zero ckn_zero restorer
xcp_zero ckp_zero 0 cparasitic C=3f
xcn_zero ckn_zero 0 cparasitic C=3f
xpfd_zero sup_zero 0 ckp_zero ckn_zero up_zero dn_zero pfd
xlu_zero vdrive 0 up_zero gate_load
xld_zero vdrive 0 dn_zero gate_load
xcu_zero up_zero 0 cparasitic C=3f
xcd_zero dn_zero 0 cparasitic C=3f

vsup_plus2 sup_plus2 0 {vddd}
vckp_plus2 ckpsrc_plus2 0 pulse(0 {vddd} 1.000n 50p 50p 2.45n 5n)
vckn_plus2 cknsrc_plus2 0 pulse(0 {vddd} 1.100n 50p 50p 2.45n 5n)
xrp_plus2 vdrive 0 ckpsrc_plus2 ckp_plus2 restorer
xrn_plus2 vdrive 0 cknsrc_plus2 ckn_plus2 restorer
xcp_plus2 ckp_plus2 0 cparasitic C=3f
xcn_plus2 ckn_plus2 0 cparasitic C=3f
xpfd_plus2 sup_plus2 0 ckp_plus2 ckn_plus2 up_plus2 dn_plus2 pfd
xlu_plus2 vdrive 0 up_plus2 gate_load
xld_plus2 vdrive 0 dn_plus2 gate_load
xcu_plus2 up_plus2 0 cparasitic C=3f
xcd_plus2 dn_plus2 0 cparasitic C=3f

vsup_plus10 sup_plus10 0 {vddd}
vckp_plus10 ckpsrc_plus10 0 pulse(0 {vddd} 1.000n 50p 50p 2.45n 5n)
vckn_plus10 cknsrc_plus10 0 pulse(0 {vddd} 1.500n 50p 50p 2.45n 5n)
xrp_plus10 vdrive 0 ckpsrc_plus10 ckp_plus10 restorer
xrn_plus10 vdrive 0 cknsrc_plus10 ckn_plus10 restorer
xcp_plus10 ckp_plus10 0 cparasitic C=3f
xcn_plus10 ckn_plus10 0 cparasitic C=3f
xpfd_plus10 sup_plus10 0 ckp_plus10 ckn_plus10 up_plus10 dn_plus10 pfd
xlu_plus10 vdrive 0 up_plus10 gate_load
xld_plus10 vdrive 0 dn_plus10 gate_load
xcu_plus10 up_plus10 0 cparasitic C=3f
xcd_plus10 dn_plus10 0 cparasitic C=3f

vsup_plus50 sup_plus50 0 {vddd}
vckp_plus50 ckpsrc_plus50 0 pulse(0 {vddd} 1.000n 50p 50p 2.45n 5n)
vckn_plus50 cknsrc_plus50 0 pulse(0 {vddd} 3.500n 50p 50p 2.45n 5n)
xrp_plus50 vdrive 0 ckpsrc_plus50 ckp_plus50 restorer
xrn_plus50 vdrive 0 cknsrc_plus50 ckn_plus50 restorer
xcp_plus50 ckp_plus50 0 cparasitic C=3f
xcn_plus50 ckn_plus50 0 cparasitic C=3f
xpfd_plus50 sup_plus50 0 ckp_plus50 ckn_plus50 up_plus50 dn_plus50 pfd
xlu_plus50 vdrive 0 up_plus50 gate_load
xld_plus50 vdrive 0 dn_plus50 gate_load
xcu_plus50 up_plus50 0 cparasitic C=3f
xcd_plus50 dn_plus50 0 cparasitic C=3f

vsup_plus90 sup_plus90 0 {vddd}
vckp_plus90 ckpsrc_plus90 0 pulse(0 {vddd} 1.000n 50p 50p 2.45n 5n)
vckn_plus90 cknsrc_plus90 0 pulse(0 {vddd} 5.500n 50p 50p 2.45n 5n)
xrp_plus90 vdrive 0 ckpsrc_plus90 ckp_plus90 restorer
xrn_plus90 vdrive 0 cknsrc_plus90 ckn_plus90 restorer
xcp_plus90 ckp_plus90 0 cparasitic C=3f
xcn_plus90 ckn_plus90 0 cparasitic C=3f
xpfd_plus90 sup_plus90 0 ckp_plus90 ckn_plus90 up_plus90 dn_plus90 pfd
xlu_plus90 vdrive 0 up_plus90 gate_load
xld_plus90 vdrive 0 dn_plus90 gate_load
xcu_plus90 up_plus90 0 cparasitic C=3f
xcd_plus90 dn_plus90 0 cparasitic C=3f

vsup_plus95 sup_plus95 0 {vddd}
vckp_plus95 ckpsrc_plus95 0 pulse(0 {vddd} 1.000n 50p 50p 2.45n 5n)
vckn_plus95 cknsrc_plus95 0 pulse(0 {vddd} 5.750n 50p 50p 2.45n 5n)
xrp_plus95 vdrive 0 ckpsrc_plus95 ckp_plus95 restorer
xrn_plus95 vdrive 0 cknsrc_plus95 ckn_plus95 restorer
xcp_plus95 ckp_plus95 0 cparasitic C=3f
xcn_plus95 ckn_plus95 0 cparasitic C=3f
xpfd_plus95 sup_plus95 0 ckp_plus95 ckn_plus95 up_plus95 dn_plus95 pfd
xlu_plus95 vdrive 0 up_plus95 gate_load
xld_plus95 vdrive 0 dn_plus95 gate_load
xcu_plus95 up_plus95 0 cparasitic C=3f
xcd_plus95 dn_plus95 0 cparasitic C=3f

vsup_plus97 sup_plus97 0 {vddd}
vckp_plus97 ckpsrc_plus97 0 pulse(0 {vddd} 1.000n 50p 50p 2.45n 5n)
vckn_plus97 cknsrc_plus97 0 pulse(0 {vddd} 5.850n 50p 50p 2.45n 5n)
xrp_plus97 vdrive 0 ckpsrc_plus97 ckp_plus97 restorer
xrn_plus97 vdrive 0 cknsrc_plus97 ckn_plus97 restorer
xcp_plus97 ckp_plus97 0 cparasitic C=3f
xcn_plus97 ckn_plus97 0 cparasitic C=3f
xpfd_plus97 sup_plus97 0 ckp_plus97 ckn_plus97 up_plus97 dn_plus97 pfd
xlu_plus97 vdrive 0 up_plus97 gate_load
xld_plus97 vdrive 0 dn_plus97 gate_load
xcu_plus97 up_plus97 0 cparasitic C=3f
xcd_plus97 dn_plus97 0 cparasitic C=3f

.ic v(xpfd_minus97.upb)={vddd} v(xpfd_minus97.dnb)={vddd}
+ v(xpfd_minus95.upb)={vddd} v(xpfd_minus95.dnb)={vddd}
+ v(xpfd_minus90.upb)={vddd} v(xpfd_minus90.dnb)={vddd}
+ v(xpfd_minus50.upb)={vddd} v(xpfd_minus50.dnb)={vddd}
+ v(xpfd_minus10.upb)={vddd} v(xpfd_minus10.dnb)={vddd}
+ v(xpfd_minus2.upb)={vddd} v(xpfd_minus2.dnb)={vddd}
+ v(xpfd_zero.upb)={vddd} v(xpfd_zero.dnb)={vddd}
+ v(xpfd_plus2.upb)={vddd} v(xpfd_plus2.dnb)={vddd}
+ v(xpfd_plus10.upb)={vddd} v(xpfd_plus10.dnb)={vddd}
+ v(xpfd_plus50.upb)={vddd} v(xpfd_plus50.dnb)={vddd}
+ v(xpfd_plus90.upb)={vddd} v(xpfd_plus90.dnb)={vddd}
+ v(xpfd_plus95.upb)={vddd} v(xpfd_plus95.dnb)={vddd}
+ v(xpfd_plus97.upb)={vddd} v(xpfd_plus97.dnb)={vddd}

.control
save v(up_minus97) v(dn_minus97) v(up_minus95) v(dn_minus95) v(up_minus90) v(dn_minus90) v(up_minus50) v(dn_minus50) v(up_minus10) v(dn_minus10) v(up_minus2) v(dn_minus2) v(up_zero) v(dn_zero) v(up_plus2) v(dn_plus2) v(up_plus10) v(dn_plus10) v(up_plus50) v(dn_plus50) v(up_plus90) v(dn_plus90) v(up_plus95) v(dn_plus95) v(up_plus97) v(dn_plus97) v(ckp_zero) v(ckp_plus50) i(vsup_zero)
tran 10p 75.500n
linearize
let dt = time[1] - time[0]
let period = 5.000n
let half = vdd_half

* mean up minus dn over whole periods after settling
* the +-0.95 and +-0.97 points show the range and stay out of linearity_pct
let a = floor((1.000n + 4*period)/dt)
let b = floor((1.000n + 14*period)/dt) - 1
let offsets = vector(13)
let offsets[0] = -0.97
let offsets[1] = -0.95
let offsets[2] = -0.9
let offsets[3] = -0.5
let offsets[4] = -0.1
let offsets[5] = -0.02
let offsets[6] = 0
let offsets[7] = 0.02
let offsets[8] = 0.1
let offsets[9] = 0.5
let offsets[10] = 0.9
let offsets[11] = 0.95
let offsets[12] = 0.97
let index = 0
let worst = 0
foreach n minus97 minus95 minus90 minus50 minus10 minus2 zero plus2 plus10 plus50 plus90 plus95 plus97
  let difference = (v(up_$n)[a,b] - v(dn_$n)[a,b])/(2*half)
  let duty = mean(difference)
  echo "duty_$n = $&duty"
  let error = abs(duty - offsets[index])
  if (error gt worst) and (abs(offsets[index]) lt 0.91)
    let worst = error
  end
  let index = index + 1
end

let linearity_pct = worst*100
echo "linearity_pct = $&linearity_pct"

* smallest peak of up and dn, one period around each lagging edge, so that a runt or a lost pulse shows
let peak_min_v = 10
let index = 0
foreach n minus97 minus95 minus90 minus50 minus10 minus2 zero plus2 plus10 plus50 plus90 plus95 plus97
  let lag = abs(offsets[index])*period
  let k = 4
  while k lt 14
    let first = floor((1.000n + lag - period/2 + k*period)/dt)
    let last = first + floor(period/dt) - 1
    let top = vecmax(v(up_$n)[first,last])
    if top lt peak_min_v
      let peak_min_v = top
    end
    let top = vecmax(v(dn_$n)[first,last])
    if top lt peak_min_v
      let peak_min_v = top
    end
    let k = k + 1
  end
  let index = index + 1
end
echo "peak_min_v = $&peak_min_v"

* reset pulse: width of up and dn at zero offset
let c = floor((1.000n + 6*period - 0.5n)/dt)
let d = c + floor(2n/dt)
let steps = vector(d - c + 1)
let pulse = v(up_zero)[c,d]
let at = vecmin(steps + (pulse lt half)*1e9)
let rise = at - 1 + (half - pulse[at-1])/(pulse[at] - pulse[at-1])
let at = vecmin(steps + ((pulse gt half) or (steps lt rise))*1e9)
let fall = at - 1 + (half - pulse[at-1])/(pulse[at] - pulse[at-1])
let reset_ps = (fall - rise)*dt*1e12
echo "reset_ps = $&reset_ps"

* ckp edge to up rising, offset +0.5
let clock = v(ckp_plus50)[c,d]
let pulse = v(up_plus50)[c,d]
let at = vecmin(steps + (clock lt half)*1e9)
let edge = at - 1 + (half - clock[at-1])/(clock[at] - clock[at-1])
let at = vecmin(steps + (pulse lt half)*1e9)
let set = at - 1 + (half - pulse[at-1])/(pulse[at] - pulse[at-1])
let delay_ps = (set - edge)*dt*1e12
echo "delay_ps = $&delay_ps"

* power at zero offset
let power_uw = -mean(i(vsup_zero)[a,b])*2*half*1e6
echo "power_uw = $&power_uw"
.endc
.end
