# Noise referred to half of Iin

The noise bench drove its AC source from inp to inn. One ampere of such a source moves Iin = Ip − In by two, so
the tails-and-DAC figure read half of the input-referred noise (3.20 pA/rtHz at slow_hot). The photodiode's own
100 MOhm showed it, at 0.0070 pA/rtHz against its 4kT/R current of 0.0141 pA/rtHz at 85 C.

The source now drives inp alone, and noise_post prints the referred noise of rpdp and rpdn beside sqrt(4kT/R) at
the run's temperature and fails where they differ by more than 5%. Bench `noise` at slow_hot on the schematic of the
first cut then gives in_1mhz = 6.41 pA/rtHz, over the limit of 6, with pd_resistor_pa = 0.01406 against
pd_expected_pa = 0.01406. The input sinks add 2.45 pA/rtHz (sinks_1mhz).
