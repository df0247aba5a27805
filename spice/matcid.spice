.include dac.spice
.include sampler_bank.spice

.subckt matcid vdd vddd vss inp inn iref clk da0 da1 da2 da3 da4 db0 db1 db2 db3 db4
xbias vdd vss iref vbc vbn vbs vbln vblp vbhn vbhp bias

* first integrator
xcco vdd vss iref vbc vbn vbs inp inn ringp ringn outp outn cco_pair
xrp vddd vss outp ckp ring_restore
xrn vddd vss outn ckn ring_restore
xpfd vddd vss ckp ckn up dn pfd

* second integrator
xsa vdd vss vbln vblp vbhn vbhp up pha0 pha1 pha2 pha3 pha4 sro
xsb vdd vss vbln vblp vbhn vbhp dn phb0 phb1 phb2 phb3 phb4 sro

* quantiser and dac
xclk vddd vss clk clki clk_buf
xsmp vddd vss clki pha0 pha1 pha2 pha3 pha4 phb0 phb1 phb2 phb3 phb4
+ da0 da1 da2 da3 da4 dab0 dab1 dab2 dab3 dab4 db0 db1 db2 db3 db4 dbb0 dbb1 dbb2 dbb3 dbb4 sampler_bank
xdac vdd vddd vss iref vbc da0 da1 da2 da3 da4 dab0 dab1 dab2 dab3 dab4
+ db0 db1 db2 db3 db4 dbb0 dbb1 dbb2 dbb3 dbb4 ringp ringn dac

* wires between blocks
xwckp ckp vss cparasitic C=5f
xwckn ckn vss cparasitic C=5f
xwup up vss cparasitic C=10f
xwdn dn vss cparasitic C=10f
xwvbc vbc vss cparasitic C=20f
xwiref iref vss cparasitic C=20f
.ends matcid
