# Measuring the SRO's share of the loop delay

The lag of the SRO phase after a single sw step depends on where the ring is in its cycle when sw changes. Small
changes of the isolation buffer moved the ring nodes' lag after a falling sw edge between -2 and 390 ps, and the
same cells gave 200 ps in one deck and 335 ps in another (scratch SRO step deck and bench `delay`, typical,
schematic). A 200 MHz sw train of duty 0.5 does not average this out, because the ring locks to it
(sro-duty-pulling.md), and the delays fitted to such a train differed by 700 ps between SRO A and SRO B (bench
`delay`, typical).

The bench now drives sw with seventeen pulses of unequal widths, one every 5 ns, and fits the delays of the pulse
starts and ends that best explain the phase difference against a run without pulses. Each stage output and edge
sense is compared with its own sequence in the other run, so unequal spacing of the ring's edges cancels. The
figures are the mean of the two delays, for the ring nodes (sro_switch_ps) and the extra delay of the ph outputs
(sro_buffer_ps), averaged over SRO A, which pulses up from fL, and SRO B, which pulses down from fH.

With these pulses SRO A and SRO B agree better but not closely: the ring nodes' delay is 312 and 104 ps at typical,
-125 and 63 ps at slow_cold, and 225 and 239 ps at fast_hot, and the extra delay of the ph outputs is 276 and 316,
443 and 373, and 230 and 224 ps (bench `delay`, schematic). The spread of about 200 ps is the uncertainty of
sro_switch_ps. Longer trains would narrow it at the cost of run time, which is already 12 minutes a corner.
