.subckt dac vdd vddd vss vbp vbc da0 da1 da2 da3 da4 dab0 dab1 dab2 dab3 dab4 db0 db1 db2 db3 db4 dbb0 dbb1 dbb2 dbb3 dbb4 ringp ringn
* side a
xa0 vdd vddd vss vbp vbc da0 dab0 ringn ringp dac_unit
xa1 vdd vddd vss vbp vbc da1 dab1 ringn ringp dac_unit
xa2 vdd vddd vss vbp vbc da2 dab2 ringn ringp dac_unit
xa3 vdd vddd vss vbp vbc da3 dab3 ringn ringp dac_unit
xa4 vdd vddd vss vbp vbc da4 dab4 ringn ringp dac_unit
* side b
xb0 vdd vddd vss vbp vbc db0 dbb0 ringp ringn dac_unit
xb1 vdd vddd vss vbp vbc db1 dbb1 ringp ringn dac_unit
xb2 vdd vddd vss vbp vbc db2 dbb2 ringp ringn dac_unit
xb3 vdd vddd vss vbp vbc db3 dbb3 ringp ringn dac_unit
xb4 vdd vddd vss vbp vbc db4 dbb4 ringp ringn dac_unit
* wires to the ring nodes
xcp ringp vss cparasitic C=20f
xcn ringn vss cparasitic C=20f
.ends dac
