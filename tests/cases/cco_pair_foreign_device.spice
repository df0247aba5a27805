.subckt cco_pair vdd vss vbp vbc vbn vbs inp inn ringp ringn outp outn
X0 sn vbp tn vdd sg13_lv_pmos w=5u l=3u
X1 ringp vss cap_cmim w=10u l=10u
.ends
