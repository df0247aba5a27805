* extracted core, devices numbered anew
.subckt cco_pair vdd vss vbp vbc vbn vbs inp inn ringp ringn outp outn
X0 sn vbp tn vdd sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=3u pre_layout=0
X1 inp vbs ringp vss sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X2 tp vbc ringp vdd sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=8u l=0.5u pre_layout=0
X3 ringn n3 n4 ringn sg13_lv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.3u pre_layout=0
X8 vss vbn inp vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=8u pre_layout=0
X9 vdd vdd vdd vdd sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=3u pre_layout=0
X23 sp vdd vss rppd l=16u w=4u
Cw0 inn inp 3.49655e-14
.ends
