# Tail sources out of saturation at the slow corners

The first tails were 45u/4u sources under 16u/0.5u cascodes, with the cascode gate from a diode of the same
density. At typical the source had 0.21 V across it against a saturation voltage of 0.27 V, and at slow_cold the
cascode had 0.17 V against 0.19 V, with the ring node at 0.63 V and only 0.45 V left below the 1.08 V supply
(scratch operating-point deck, all five corners, schematic). The input sinks (4u/4u) were out of saturation at
fast_hot as well, with the input node at 0.21 V.

The tails are now 90u/3u (saturation near 0.2 V), the cascodes 64u/0.5u, and the cascode gate comes from a
0.6u/0.5u diode at 4.5 uA, a wide-swing bias that leaves the sources about 0.02 V above saturation at every corner.
The sinks are 24u/4u. The DAC units use the same densities, so that one cascode gate serves both.
