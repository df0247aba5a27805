MATCID input path headroom: saturation margin of every MOS from the input pin to the ring node
.include ../spice/dac.spice

.param icm=12u

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
iiref iref 0 10u
xbias vdd 0 iref vbc vbn vbs vbln vblp vbhn vbhp bias
xcco vdd 0 iref vbc vbn vbs inp inn ringp ringn outp outn cco_pair
xdac vdd vddd 0 iref vbc 0 0 0 0 0 vddd vddd vddd vddd vddd 0 0 0 0 0 vddd vddd vddd vddd vddd ringp ringn dac
xrp vddd 0 outp ckp ring_restore
xrn vddd 0 outn ckn ring_restore

* photodiodes
ipdp inp 0 {icm}
cpdp inp 0 5p
rpdp inp 0 100meg
ipdn inn 0 {icm}
cpdn inn 0 5p
rpdn inn 0 100meg

* the margins are taken from the running rings, whose mean node voltages differ from a dc operating point
.ic v(xcco.p2)=0 v(xcco.n2)=0
.option method=gear
.control
save v(vdd) v(ringp) v(inp) v(xcco.sp) v(xcco.tp) v(xdac.xa0.s0) v(xdac.xa0.s) v(xdac.xa0.c)
+ @n.xcco.xmsp.nsg13_lv_nmos[vdss] @n.xcco.xmip.nsg13_lv_nmos[vdss] @n.xcco.xmcp.nsg13_lv_pmos[vdss]
+ @n.xcco.xmtp.nsg13_lv_pmos[vdss] @n.xdac.xa0.xm1.nsg13_lv_pmos[vdss] @n.xdac.xa0.xm2.nsg13_lv_pmos[vdss]
+ @n.xcco.xmtp.nsg13_lv_pmos[ids]
tran 50p 120n

* mean node voltages and saturation voltages over the last 40 ns
foreach name vdd ringp inp xcco.sp xcco.tp xdac.xa0.s0 xdac.xa0.s xdac.xa0.c
meas tran v_{$name} avg v({$name}) from=80n to=120n
end
meas tran vdss_sink avg @n.xcco.xmsp.nsg13_lv_nmos[vdss] from=80n to=120n
meas tran vdss_input avg @n.xcco.xmip.nsg13_lv_nmos[vdss] from=80n to=120n
meas tran vdss_cascode avg @n.xcco.xmcp.nsg13_lv_pmos[vdss] from=80n to=120n
meas tran vdss_tail avg @n.xcco.xmtp.nsg13_lv_pmos[vdss] from=80n to=120n
meas tran vdss_dac avg @n.xdac.xa0.xm1.nsg13_lv_pmos[vdss] from=80n to=120n
meas tran vdss_dac_cascode avg @n.xdac.xa0.xm2.nsg13_lv_pmos[vdss] from=80n to=120n
meas tran tail_current avg @n.xcco.xmtp.nsg13_lv_pmos[ids] from=80n to=120n

* margins: drain-source voltage less the saturation voltage
let sink_mv = 1000*(v_inp - vdss_sink)
let input_cascode_mv = 1000*(v_ringp - v_inp - vdss_input)
let tail_cascode_mv = 1000*(v_xcco.tp - v_ringp - vdss_cascode)
let tail_mv = 1000*(v_xcco.sp - v_xcco.tp - vdss_tail)
let dac_source_mv = 1000*(v_xdac.xa0.s0 - v_xdac.xa0.s - vdss_dac)
let dac_cascode_mv = 1000*(v_xdac.xa0.s - v_xdac.xa0.c - vdss_dac_cascode)
let tail_ua = abs(tail_current)*1e6
echo "ring_node_v = $&v_ringp"
echo "input_node_v = $&v_inp"
echo "tail_ua = $&tail_ua"
echo "sink_mv = $&sink_mv"
echo "input_cascode_mv = $&input_cascode_mv"
echo "tail_cascode_mv = $&tail_cascode_mv"
echo "tail_mv = $&tail_mv"
echo "dac_source_mv = $&dac_source_mv"
echo "dac_cascode_mv = $&dac_cascode_mv"
.endc
.end
