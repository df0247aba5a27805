sampler bank with clock buffer and pfd, 160 MHz
.include $ROOT/spice/sampler_bank.spice
* the logic runs on vddd alone; the analog supply is set up only to hold the corner's value
vvdd vdd 0 {vdd}
rvdd vdd 0 1meg
* rshunt gives the dynamic nodes a dc path, without which the operating point fails at slow_cold
.option method=gear reltol=1e-4 rshunt=1e12
.csparam vdd_half={vddd/2}

* supplies, one per block to split the power
vbank vbank 0 {vddd}
vclock vclock 0 {vddd}
vpfd vpfd 0 {vddd}
vdrive vdrive 0 {vddd}

* stand-ins: dac switch input, sro sw input, restorer output
.subckt gate_load vdd vss in
xmp out in vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
xmn out in vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
.ends
.subckt restorer vdd vss in out
xmp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmp2 out mid vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xmn2 out mid vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends

* clock
vclk clksrc 0 pulse(0 {vddd} 2.000n 50p 50p 3.075n 6.250n)
rclk clksrc clkin 50
xbuffer vclock 0 clkin clk clk_buf
xbank vbank 0 clk ph_a0 ph_a1 ph_a2 ph_a3 ph_a4 ph_b0 ph_b1 ph_b2 ph_b3 ph_b4
+ out_a0 out_a1 out_a2 out_a3 out_a4 outb_a0 outb_a1 outb_a2 outb_a3 outb_a4
+ out_b0 out_b1 out_b2 out_b3 out_b4 outb_b0 outb_b1 outb_b2 outb_b3 outb_b4 sampler_bank

* sro phases, each toggling at most once a clock and at least 0.8 ns from a clock edge
vph_a0 src_a0 0 pwl(0 0 24.729n 0 25.034n {vddd} 31.461n {vddd} 31.809n 0 73.504n 0 73.871n {vddd} 
+ 82.064n {vddd} 82.452n 0 84.010n 0 84.334n {vddd} 90.994n {vddd} 91.342n 0 96.821n 0 97.051n {vddd} 
+ 115.182n {vddd} 115.499n 0 130.166n 0 130.519n {vddd} 136.680n {vddd} 136.922n 0)
rph_a0 src_a0 ph_a0 1k
xcph_a0 ph_a0 0 cparasitic C=5f
vph_a1 src_a1 0 pwl(0 0 5.264n 0 5.502n {vddd} 11.744n {vddd} 11.969n 0 15.772n 0 15.977n {vddd} 
+ 22.825n {vddd} 23.051n 0 27.876n 0 28.111n {vddd} 43.165n {vddd} 43.388n 0 53.151n 0 53.444n {vddd} 
+ 66.107n {vddd} 66.315n 0 73.591n 0 73.811n {vddd} 86.551n {vddd} 86.944n 0 98.819n 0 99.097n {vddd} 
+ 109.550n {vddd} 109.946n 0 118.459n 0 118.787n {vddd} 123.803n {vddd} 124.098n 0 129.324n 0 129.698n {vddd} 
+ 137.883n {vddd} 138.250n 0 143.189n 0 143.425n {vddd})
rph_a1 src_a1 ph_a1 1k
xcph_a1 ph_a1 0 cparasitic C=5f
vph_a2 src_a2 0 pwl(0 0 44.076n 0 44.302n {vddd} 57.329n {vddd} 57.609n 0 68.706n 0 68.946n {vddd} 
+ 73.676n {vddd} 73.909n 0 87.357n 0 87.731n {vddd} 97.759n {vddd} 98.041n 0 106.400n 0 106.758n {vddd} 
+ 122.406n {vddd} 122.635n 0)
rph_a2 src_a2 ph_a2 1k
xcph_a2 ph_a2 0 cparasitic C=5f
vph_a3 src_a3 0 pwl(0 0 30.598n 0 30.973n {vddd} 50.582n {vddd} 50.891n 0 67.069n 0 67.311n {vddd} 
+ 75.973n {vddd} 76.292n 0 88.413n 0 88.631n {vddd} 91.443n {vddd} 91.654n 0 96.906n 0 97.299n {vddd} 
+ 104.053n {vddd} 104.382n 0 116.495n 0 116.786n {vddd} 124.739n {vddd} 125.125n 0 130.000n 0 130.328n {vddd})
rph_a3 src_a3 ph_a3 1k
xcph_a3 ph_a3 0 cparasitic C=5f
vph_a4 src_a4 0 pwl(0 0 15.877n 0 16.172n {vddd} 28.968n {vddd} 29.355n 0 40.486n 0 40.820n {vddd} 
+ 51.027n {vddd} 51.306n 0 59.656n 0 60.041n {vddd} 71.717n {vddd} 72.057n 0 112.788n 0 113.131n {vddd} 
+ 122.255n {vddd} 122.470n 0 140.813n 0 141.052n {vddd})
rph_a4 src_a4 ph_a4 1k
xcph_a4 ph_a4 0 cparasitic C=5f
vph_b0 src_b0 0 pwl(0 0 11.117n 0 11.357n {vddd} 28.147n {vddd} 28.433n 0 37.750n 0 38.020n {vddd} 
+ 49.727n {vddd} 50.105n 0 57.012n 0 57.386n {vddd} 63.396n {vddd} 63.687n 0 75.716n 0 76.033n {vddd} 
+ 81.540n {vddd} 81.763n 0 84.771n 0 84.972n {vddd} 90.298n {vddd} 90.593n 0 111.195n 0 111.417n {vddd} 
+ 116.189n {vddd} 116.445n 0 124.826n 0 125.092n {vddd} 134.752n {vddd} 135.119n 0 143.881n 0 144.254n {vddd})
rph_b0 src_b0 ph_b0 1k
xcph_b0 ph_b0 0 cparasitic C=5f
vph_b1 src_b1 0 pwl(0 0 2.971n 0 3.321n {vddd} 21.989n {vddd} 22.282n 0 36.797n 0 37.149n {vddd} 
+ 42.158n {vddd} 42.479n 0 49.786n 0 50.181n {vddd} 54.555n {vddd} 54.802n 0 75.174n 0 75.447n {vddd} 
+ 81.424n {vddd} 81.781n 0 86.913n 0 87.137n {vddd} 99.110n {vddd} 99.430n 0 102.671n 0 102.980n {vddd} 
+ 122.574n {vddd} 122.914n 0 131.444n 0 131.748n {vddd} 135.410n {vddd} 135.733n 0 141.468n 0 141.705n {vddd})
rph_b1 src_b1 ph_b1 1k
xcph_b1 ph_b1 0 cparasitic C=5f
vph_b2 src_b2 0 pwl(0 0 13.352n 0 13.737n {vddd} 16.250n {vddd} 16.633n 0 22.164n 0 22.368n {vddd} 
+ 31.713n {vddd} 32.024n 0 59.500n 0 59.889n {vddd} 67.824n {vddd} 68.192n 0 73.456n 0 73.722n {vddd} 
+ 100.266n {vddd} 100.545n 0 117.119n 0 117.354n {vddd} 123.171n {vddd} 123.495n 0)
rph_b2 src_b2 ph_b2 1k
xcph_b2 ph_b2 0 cparasitic C=5f
vph_b3 src_b3 0 pwl(0 0 10.277n 0 10.507n {vddd} 25.343n {vddd} 25.681n 0 49.654n 0 50.043n {vddd} 
+ 60.614n {vddd} 60.834n 0 65.926n 0 66.282n {vddd} 84.867n {vddd} 85.169n 0 90.411n 0 90.714n {vddd} 
+ 99.402n {vddd} 99.764n 0 111.833n 0 112.071n {vddd} 117.292n {vddd} 117.652n 0 124.722n 0 124.976n {vddd} 
+ 135.472n {vddd} 135.858n 0)
rph_b3 src_b3 ph_b3 1k
xcph_b3 ph_b3 0 cparasitic C=5f
vph_b4 src_b4 0 pwl(0 0 21.693n 0 21.994n {vddd} 29.160n {vddd} 29.471n 0 35.588n 0 35.984n {vddd} 
+ 40.493n {vddd} 40.713n 0 53.421n 0 53.751n {vddd} 61.366n {vddd} 61.573n 0 74.801n 0 75.044n {vddd} 
+ 88.479n {vddd} 88.815n 0 98.197n 0 98.417n {vddd} 103.119n {vddd} 103.515n 0 109.614n 0 109.996n {vddd} 
+ 119.442n {vddd} 119.772n 0 127.950n 0 128.234n {vddd} 135.025n {vddd} 135.292n 0 141.264n 0 141.597n {vddd})
rph_b4 src_b4 ph_b4 1k
xcph_b4 ph_b4 0 cparasitic C=5f

* dac switch inputs and their wires
xlout_a0 vdrive 0 out_a0 gate_load
xcout_a0 out_a0 0 cparasitic C=4f
xloutb_a0 vdrive 0 outb_a0 gate_load
xcoutb_a0 outb_a0 0 cparasitic C=4f
xlout_a1 vdrive 0 out_a1 gate_load
xcout_a1 out_a1 0 cparasitic C=4f
xloutb_a1 vdrive 0 outb_a1 gate_load
xcoutb_a1 outb_a1 0 cparasitic C=4f
xlout_a2 vdrive 0 out_a2 gate_load
xcout_a2 out_a2 0 cparasitic C=4f
xloutb_a2 vdrive 0 outb_a2 gate_load
xcoutb_a2 outb_a2 0 cparasitic C=4f
xlout_a3 vdrive 0 out_a3 gate_load
xcout_a3 out_a3 0 cparasitic C=4f
xloutb_a3 vdrive 0 outb_a3 gate_load
xcoutb_a3 outb_a3 0 cparasitic C=4f
xlout_a4 vdrive 0 out_a4 gate_load
xcout_a4 out_a4 0 cparasitic C=4f
xloutb_a4 vdrive 0 outb_a4 gate_load
xcoutb_a4 outb_a4 0 cparasitic C=4f
xlout_b0 vdrive 0 out_b0 gate_load
xcout_b0 out_b0 0 cparasitic C=4f
xloutb_b0 vdrive 0 outb_b0 gate_load
xcoutb_b0 outb_b0 0 cparasitic C=4f
xlout_b1 vdrive 0 out_b1 gate_load
xcout_b1 out_b1 0 cparasitic C=4f
xloutb_b1 vdrive 0 outb_b1 gate_load
xcoutb_b1 outb_b1 0 cparasitic C=4f
xlout_b2 vdrive 0 out_b2 gate_load
xcout_b2 out_b2 0 cparasitic C=4f
xloutb_b2 vdrive 0 outb_b2 gate_load
xcoutb_b2 outb_b2 0 cparasitic C=4f
xlout_b3 vdrive 0 out_b3 gate_load
xcout_b3 out_b3 0 cparasitic C=4f
xloutb_b3 vdrive 0 outb_b3 gate_load
xcoutb_b3 outb_b3 0 cparasitic C=4f
xlout_b4 vdrive 0 out_b4 gate_load
xcout_b4 out_b4 0 cparasitic C=4f
xloutb_b4 vdrive 0 outb_b4 gate_load
xcoutb_b4 outb_b4 0 cparasitic C=4f

* pfd at 200 MHz, ckp leading by a quarter period, for its share of the power
vckp ckpsrc 0 pulse(0 {vddd} 1.25n 50p 50p 2.45n 5n)
vckn cknsrc 0 pulse(0 {vddd} 2.5n 50p 50p 2.45n 5n)
xrp vdrive 0 ckpsrc ckp restorer
xrn vdrive 0 cknsrc ckn restorer
xpfd vpfd 0 ckp ckn up dn pfd
xlup vdrive 0 up gate_load
xldn vdrive 0 dn gate_load
xcup up 0 cparasitic C=3f
xcdn dn 0 cparasitic C=3f

.control
save v(clkin) v(clk) i(vbank) i(vclock) i(vpfd) v(up) v(dn)
save v(src_a0) v(out_a0) v(outb_a0) v(src_a1) v(out_a1) v(outb_a1) v(src_a2) v(out_a2) v(outb_a2) v(src_a3) v(out_a3) v(outb_a3) v(src_a4) v(out_a4) v(outb_a4) v(src_b0) v(out_b0) v(outb_b0) v(src_b1) v(out_b1) v(outb_b1) v(src_b2) v(out_b2) v(outb_b2) v(src_b3) v(out_b3) v(outb_b3) v(src_b4) v(out_b4) v(outb_b4)
tran 10p 153.000n
linearize
let dt = time[1] - time[0]
let period = 6.250n
let first = 2.025n
let clocks = 24
let half = vdd_half
let high = 1.8*half
let low = 0.2*half

* toggles against the phases sampled at each clkin edge, from the third clock on
let errors = 0
let worst = 0
let total = 0
let count = 0
let skew = 0
let cross_low = 2*half
let cross_high = 0
let glitch = 0
let window = floor(period/dt)
let middle_step = floor(window/2)
let steps = vector(window)
foreach n a0 a1 a2 a3 a4 b0 b1 b2 b3 b4
  let source = v(src_$n)
  let out = v(out_$n)
  let outb = v(outb_$n)
  let before = source[floor((first + period)/dt)] gt half
  let held = 0
  let k = 2
  while k < clocks
    let edge = first + k*period
    let start = floor(edge/dt)
    let now = source[start] gt half
    let expect = now ne before
    let probe = floor((edge + 0.5*period)/dt)
    if expect
      if (out[probe] lt high) or (outb[probe] gt low)
        let errors = errors + 1
      end
    else
      if (out[probe] gt low) or (outb[probe] lt high)
        let errors = errors + 1
      end
    end
    let last = start + window - 1
    let segment = out[start,last]
    let segmentb = outb[start,last]
    if (k gt 2) and (expect ne held)
      let changed = (segment gt half) ne (segment[0] gt half)
      let at = vecmin(steps + (1 - changed)*1e9)
      if at lt window
        let crossing = start + at - 1 + (half - segment[at-1])/(segment[at] - segment[at-1])
        let delay = crossing*dt - edge
        let total = total + delay
        let count = count + 1
        if delay gt worst
          let worst = delay
        end
        let changedb = (segmentb gt half) ne (segmentb[0] gt half)
        let atb = vecmin(steps + (1 - changedb)*1e9)
        let crossingb = start + atb - 1 + (half - segmentb[atb-1])/(segmentb[atb] - segmentb[atb-1])
        if abs(crossingb - crossing)*dt gt skew
          let skew = abs(crossingb - crossing)*dt
        end
        let sign = (segment gt segmentb) ne (segment[0] gt segmentb[0])
        let meet = vecmin(steps + (1 - sign)*1e9)
        let gap = segment - segmentb
        let share = gap[meet-1]/(gap[meet-1] - gap[meet])
        let level = segment[meet-1] + share*(segment[meet] - segment[meet-1])
        if level lt cross_low
          let cross_low = level
        end
        if level gt cross_high
          let cross_high = level
        end
      else
        let errors = errors + 1
      end
    end
    if (k gt 2) and (expect eq held)
      let half_window = segment[0,middle_step]
      if held
        let excursion = 2*half - vecmin(half_window)
      else
        let excursion = vecmax(half_window)
      end
      if excursion gt glitch
        let glitch = excursion
      end
    end
    let held = expect
    let before = now
    let k = k + 1
  end
end
echo "errors = $&errors"
let clk_to_out_ps = worst*1e12
let clk_to_out_mean_ps = total/count*1e12
let skew_ps = skew*1e12
echo "clk_to_out_ps = $&clk_to_out_ps"
echo "clk_to_out_mean_ps = $&clk_to_out_mean_ps"
echo "skew_ps = $&skew_ps"
echo "cross_low_v = $&cross_low"
echo "cross_high_v = $&cross_high"
echo "glitch_v = $&glitch"

* clock edge at the flip-flops
let a = floor((first + 2*period - 0.2n)/dt)
let b = a + 60
let range = vector(61)
let clock = v(clk)[a,b]
let clockin = v(clkin)[a,b]
let at = vecmin(range + (clock lt 0.2*half)*1e9)
let ten = at - 1 + (0.2*half - clock[at-1])/(clock[at] - clock[at-1])
let at = vecmin(range + (clock lt 1.8*half)*1e9)
let ninety = at - 1 + (1.8*half - clock[at-1])/(clock[at] - clock[at-1])
let at = vecmin(range + (clock lt half)*1e9)
let middle = at - 1 + (half - clock[at-1])/(clock[at] - clock[at-1])
let at = vecmin(range + (clockin lt half)*1e9)
let middlein = at - 1 + (half - clockin[at-1])/(clockin[at] - clockin[at-1])
let clk_rise_ps = (ninety - ten)*dt*1e12
let clk_buf_ps = (middle - middlein)*dt*1e12
echo "clk_rise_ps = $&clk_rise_ps"
echo "clk_buf_ps = $&clk_buf_ps"

* mean power over whole clocks from the third
let a = floor((first + 2*period)/dt)
let b = floor((first + (clocks - 1)*period)/dt)
let power_bank_uw = -mean(i(vbank)[a,b])*2*half*1e6
let power_clock_uw = -mean(i(vclock)[a,b])*2*half*1e6
let power_pfd_uw = -mean(i(vpfd)[a,b])*2*half*1e6
let power_uw = power_bank_uw + power_clock_uw + power_pfd_uw
echo "power_bank_uw = $&power_bank_uw"
echo "power_clock_uw = $&power_clock_uw"
echo "power_pfd_uw = $&power_pfd_uw"
echo "power_uw = $&power_uw"

* pfd duty at a quarter-period lead: 0.25, or -0.75 where it starts with dn set, and +-1 where it is stuck
let pfd_duty = mean(v(up)[a,b] - v(dn)[a,b])/(2*half)
echo "pfd_duty = $&pfd_duty"
.endc
.end
