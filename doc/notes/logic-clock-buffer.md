# Clock buffer too weak for the sampler bank

The first `clk_buf` had a 2u/1u input inverter and an 8u/4u driver. In a scratch bench with twenty TSPC clock inputs and the
30 fF spine the clock at the flip-flops rose in 119 ps (10 to 90%), twice the 60 ps allowed, and clock-to-q suffered
with it. The load is larger than a first estimate suggests, because a sg13_lv gate is about 2 fF per um of width and
each flip-flop puts 2.4 um of gate on the clock.

The driver is now a 20u PMOS (ten fingers) with a 4u NMOS, since only the rising edge samples and the falling edge
merely starts the precharge. The input inverter is 6u/3u. The clock rises in 59 ps at typical (bench `logic`,
schematic) and the buffer draws about 43 uW.
