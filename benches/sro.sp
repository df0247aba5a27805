sro low and high frequency, sw held low then high
.param tswitch=0.65u

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vmid mid 0 {vdd/2}

* bias from the 10 uA reference
iiref iref 0 10u
xbias vdd 0 iref vbc vbn vbs vbln vblp vbhn vbhp bias

* sw drivers, low then high
vstep step 0 pwl(0 {vddd} {tswitch} {vddd} {tswitch+50p} 0)
rstep step stepr 50
xdpa swa stepr vddd vddd sg13_lv_pmos w=1u l=0.13u
xdna swa stepr 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdpb swb stepr vddd vddd sg13_lv_pmos w=1u l=0.13u
xdnb swb stepr 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcswa swa 0 cparasitic C=5f
xcswb swb 0 cparasitic C=5f

vsa vdd vdda 0
vsb vdd vddb 0
xa vdda 0 vbln vblp vbhn vbhp swa pha0 pha1 pha2 pha3 pha4 sro
xb vddb 0 vbln vblp vbhn vbhp swb phb0 phb1 phb2 phb3 phb4 sro
.ic v(xa.n0)=0 v(xb.n0)=0

* flip-flop data inputs and wires
.subckt phload ph vddd
xn 0 ph 0 0 sg13_lv_nmos w=0.6u l=0.13u
xp vddd ph vddd vddd sg13_lv_pmos w=1.3u l=0.13u
xc ph 0 cparasitic C=5f
.ends
xla0 pha0 vddd phload
xla1 pha1 vddd phload
xla2 pha2 vddd phload
xla3 pha3 vddd phload
xla4 pha4 vddd phload
xlb0 phb0 vddd phload
xlb1 phb1 vddd phload
xlb2 phb2 vddd phload
xlb3 phb3 vddd phload
xlb4 phb4 vddd phload

.option method=gear reltol=1e-4
.csparam tswitch={tswitch}
.control
save v(pha0) v(phb0) v(mid) i(vsa) i(vsb)
tran 50p 0.9u
let vm = v(mid)[0]
let after = tswitch + 20n

* two periods from the second rising edge with sw low, which a low fL still fits before tswitch, and four with
* sw high, which 250 ns after tswitch fit down to an fH of about 0.2 fs
foreach side a b
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 when v(ph{$side}0)=$&vm rise=2
meas tran t2 when v(ph{$side}0)=$&vm rise=4
meas tran t3 when v(ph{$side}0)=$&vm rise=2 td=$&after
meas tran t4 when v(ph{$side}0)=$&vm rise=6 td=$&after
* a failed meas keeps its old value, so each edge must fall in its own window
let misplaced = (t1 <= 0) | (t2 >= tswitch) | (t3 <= tswitch) | (t4 <= t3)
if misplaced
  echo "sro $side: an edge fell outside its window"
  quit 1
end
meas tran il avg i(vs{$side}) from=t1 to=t2
meas tran ih avg i(vs{$side}) from=t3 to=t4
let fl_fs = 2/(t2 - t1)/160e6
let fh_fs = 4/(t4 - t3)/160e6
let idd_fl_ua = il*1e6
let idd_fh_ua = ih*1e6
echo "sro $side"
echo "fl_fs = $&fl_fs"
echo "fh_fs = $&fh_fs"
echo "idd_fl_ua = $&idd_fl_ua"
echo "idd_fh_ua = $&idd_fh_ua"
end
.endc
.end
