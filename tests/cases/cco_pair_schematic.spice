.subckt cco_pair vdd vss vbp vbc vbn vbs inp inn ringp ringn outp outn
XMTP tp vbp sp vdd sg13_lv_pmos w=90u l=3u ng=18 m=1
XMTN tn vbp sn vdd sg13_lv_pmos w=90u l=3u ng=18 m=1
XMSP inp vbn vss vss sg13_lv_nmos w=48u l=8u ng=8 m=1
XMSN inn vbn vss vss sg13_lv_nmos w=48u l=8u ng=8 m=1
XRTP vdd sp vss rppd w=4u l=16u m=1 b=0
.ends
.subckt dac_unit vdd vddd vss vbp vbc sel selb outp outn
XM1 s vbp s0 vdd sg13_lv_pmos w=16u l=3u ng=4 m=1
.ends
