* both sros as the loop connects them: pfd output stages on sw, one bias cell, the sampler bank on the taps
* the deck includes spice/sampler_bank.spice ahead of this file

* output inverter of the pfd with the gates that it drives inside the pfd (keeper, reset nand, arming stack)
.subckt pfd_output vddd vss upb up
xmp up upb vddd vddd sg13_lv_pmos w=3.0u l=0.13u
xmn up upb vss vss sg13_lv_nmos w=1.5u l=0.13u
xmpk keep up vddd vddd sg13_lv_pmos w=0.3u l=0.3u
xmnk keep up vss vss sg13_lv_nmos w=0.3u l=0.3u
xmr1 vddd up vddd vddd sg13_lv_pmos w=3.0u l=0.13u
xmr3 vss up vss vss sg13_lv_nmos w=2.5u l=0.13u
xmnb vss up vss vss sg13_lv_nmos w=1.0u l=0.13u
xc up vss cparasitic C=0.6f
.ends

.subckt sro_chain vdd vddd vss iref clkin upb dnb up dn clk pha0 pha1 pha2 pha3 pha4 phb0 phb1 phb2 phb3 phb4
xbias vdd vss iref vbc vbn vbs vbln vblp vbhn vbhp bias
xoa vddd vss upb up pfd_output
xob vddd vss dnb dn pfd_output
xwup up vss cparasitic C=10f
xwdn dn vss cparasitic C=10f
xsa vdd vss vbln vblp vbhn vbhp up pha0 pha1 pha2 pha3 pha4 sro
xsb vdd vss vbln vblp vbhn vbhp dn phb0 phb1 phb2 phb3 phb4 sro

xclk vddd vss clkin clk clk_buf
xsmp vddd vss clk pha0 pha1 pha2 pha3 pha4 phb0 phb1 phb2 phb3 phb4
+ da0 da1 da2 da3 da4 dab0 dab1 dab2 dab3 dab4 db0 db1 db2 db3 db4 dbb0 dbb1 dbb2 dbb3 dbb4 sampler_bank

* dac driver gates and their wires on the xor outputs
xla0 da0 vss cparasitic C=6f
xla1 da1 vss cparasitic C=6f
xla2 da2 vss cparasitic C=6f
xla3 da3 vss cparasitic C=6f
xla4 da4 vss cparasitic C=6f
xlab0 dab0 vss cparasitic C=6f
xlab1 dab1 vss cparasitic C=6f
xlab2 dab2 vss cparasitic C=6f
xlab3 dab3 vss cparasitic C=6f
xlab4 dab4 vss cparasitic C=6f
xlb0 db0 vss cparasitic C=6f
xlb1 db1 vss cparasitic C=6f
xlb2 db2 vss cparasitic C=6f
xlb3 db3 vss cparasitic C=6f
xlb4 db4 vss cparasitic C=6f
xlbb0 dbb0 vss cparasitic C=6f
xlbb1 dbb1 vss cparasitic C=6f
xlbb2 dbb2 vss cparasitic C=6f
xlbb3 dbb3 vss cparasitic C=6f
xlbb4 dbb4 vss cparasitic C=6f
.ends
