# Tail and DAC noise over the limit once referred to Iin

Referred to Iin, the tails and DAC of the first cut gave 6.41 pA/rtHz at 1 MHz and slow_hot, over the limit of 6.
The two tails gave 4.65 pA/rtHz together and the ten DAC sources 4.39, nearly all of it thermal noise of sources at
a gm/I of about 8 /V (scratch .noise deck at 0.1, 1 and 10 MHz, schematic).

Narrower and longer sources did not fit. A 45u/4u tail gives 2.7 pA/rtHz in place of 3.35, but its saturation
voltage rises to 0.32 V at slow_hot, where only 0.50 V is left between the 1.08 V supply and the ring node, and the
tails fell out of saturation at every corner (scratch operating-point deck, ten corners and crossings). A triode
PMOS as degeneration was no better than a longer source, because its own flicker noise is large at 1 MHz.

Each tail, each DAC source and every mirror on iref now has an rppd resistor in its source with the same 50 mV
across it. Per volt of headroom a resistor makes half the noise current of a MOS source, and it also suppresses the
source's own noise and threshold mismatch. The tail resistors are 4u/16u, because at 1u/4u their width mismatch
alone gave 0.3% of pair mismatch. The row then reads 5.07 pA/rtHz at slow_hot (scratch deck, schematic), and the
resistors' own noise is counted in it.
