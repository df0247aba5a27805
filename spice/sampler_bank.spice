.subckt sampler_bank vddd vss clk pha0 pha1 pha2 pha3 pha4 phb0 phb1 phb2 phb3 phb4
+ da0 da1 da2 da3 da4 dab0 dab1 dab2 dab3 dab4 db0 db1 db2 db3 db4 dbb0 dbb1 dbb2 dbb3 dbb4

* sro A: new sample, previous sample, toggle
xsample_a0 vddd vss clk pha0 new_a0 tspc_dff
xdelay_a0 vddd vss clk new_a0 old_a0 tspc_dff
xtoggle_a0 vddd vss new_a0 old_a0 da0 dab0 xor2
xsample_a1 vddd vss clk pha1 new_a1 tspc_dff
xdelay_a1 vddd vss clk new_a1 old_a1 tspc_dff
xtoggle_a1 vddd vss new_a1 old_a1 da1 dab1 xor2
xsample_a2 vddd vss clk pha2 new_a2 tspc_dff
xdelay_a2 vddd vss clk new_a2 old_a2 tspc_dff
xtoggle_a2 vddd vss new_a2 old_a2 da2 dab2 xor2
xsample_a3 vddd vss clk pha3 new_a3 tspc_dff
xdelay_a3 vddd vss clk new_a3 old_a3 tspc_dff
xtoggle_a3 vddd vss new_a3 old_a3 da3 dab3 xor2
xsample_a4 vddd vss clk pha4 new_a4 tspc_dff
xdelay_a4 vddd vss clk new_a4 old_a4 tspc_dff
xtoggle_a4 vddd vss new_a4 old_a4 da4 dab4 xor2

* sro B: new sample, previous sample, toggle
xsample_b0 vddd vss clk phb0 new_b0 tspc_dff
xdelay_b0 vddd vss clk new_b0 old_b0 tspc_dff
xtoggle_b0 vddd vss new_b0 old_b0 db0 dbb0 xor2
xsample_b1 vddd vss clk phb1 new_b1 tspc_dff
xdelay_b1 vddd vss clk new_b1 old_b1 tspc_dff
xtoggle_b1 vddd vss new_b1 old_b1 db1 dbb1 xor2
xsample_b2 vddd vss clk phb2 new_b2 tspc_dff
xdelay_b2 vddd vss clk new_b2 old_b2 tspc_dff
xtoggle_b2 vddd vss new_b2 old_b2 db2 dbb2 xor2
xsample_b3 vddd vss clk phb3 new_b3 tspc_dff
xdelay_b3 vddd vss clk new_b3 old_b3 tspc_dff
xtoggle_b3 vddd vss new_b3 old_b3 db3 dbb3 xor2
xsample_b4 vddd vss clk phb4 new_b4 tspc_dff
xdelay_b4 vddd vss clk new_b4 old_b4 tspc_dff
xtoggle_b4 vddd vss new_b4 old_b4 db4 dbb4 xor2

* wire loads
* the clock spine passes all twenty flip-flops
xcclk clk vss cparasitic C=30f
* a new sample goes to its delay flip-flop and xor, a previous one only to the xor
xcnew_a0 new_a0 vss cparasitic C=2f
xcold_a0 old_a0 vss cparasitic C=1f
xcnew_a1 new_a1 vss cparasitic C=2f
xcold_a1 old_a1 vss cparasitic C=1f
xcnew_a2 new_a2 vss cparasitic C=2f
xcold_a2 old_a2 vss cparasitic C=1f
xcnew_a3 new_a3 vss cparasitic C=2f
xcold_a3 old_a3 vss cparasitic C=1f
xcnew_a4 new_a4 vss cparasitic C=2f
xcold_a4 old_a4 vss cparasitic C=1f
xcnew_b0 new_b0 vss cparasitic C=2f
xcold_b0 old_b0 vss cparasitic C=1f
xcnew_b1 new_b1 vss cparasitic C=2f
xcold_b1 old_b1 vss cparasitic C=1f
xcnew_b2 new_b2 vss cparasitic C=2f
xcold_b2 old_b2 vss cparasitic C=1f
xcnew_b3 new_b3 vss cparasitic C=2f
xcold_b3 old_b3 vss cparasitic C=1f
xcnew_b4 new_b4 vss cparasitic C=2f
xcold_b4 old_b4 vss cparasitic C=1f
.ends
