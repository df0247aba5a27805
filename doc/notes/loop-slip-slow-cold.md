# Cycle slip at slow_cold after a +90% step

With the precharge PFD, the loop slipped once at slow_cold after the step to +90% of full scale, 500 ns after the
step, and the mean code was off by 3.57% of full scale (bench `loop`, slow_cold, step +0.9, schematic). At that
corner the SRO span fH − fL is 0.21 fs in place of 0.26, so the mean PFD duty at +90% rises to 0.55, and the DN
pulses reached 4.78 ns of the 5.5 ns CCO period, 0.87 cycle. The PFD then slipped below 0.9 cycle at slow_cold
(logic-pfd-reset.md).

The PFD now takes its reset from the outputs and keeps an edge that arrives during the reset. It holds to 0.95 cycle
at every corner, and the same run gives 1.17% of full scale with no slip.
