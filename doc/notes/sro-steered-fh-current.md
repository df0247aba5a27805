# Steered fH − fL current

To keep the drain of the fH − fL starving device from floating, each stage was redrawn with that device always
conducting from the core's drain into a node that two cascoded switches (0.3u/0.13u pmos, 0.15u/0.13u nmos) steer
either onto the ring node or to the opposite rail. The cascode gates swung between the supply and 0.45 V (pmos) or
0.75 V (nmos), from ideal sources. The spread of a 0.17 ns pulse's gain fell from 0.033 to 0.013 state (scratch
single-pulse deck, typical, schematic), but under the model's trains the per-clock error rose from 0.033 (A) and
0.041 (B) to 0.063 and 0.044 state rms, and the two SROs, the same cell on the same bias, fitted fH at 47 and 61 MHz
(scratch trains deck without the sampler bank, typical, schematic). fH − fL also fell from 41 to 27 MHz, and the
supply current of one SRO at fL rose by 20 uA.

The cascode stops conducting once the ring node comes within a threshold of its gate. Most likely, while sw is high
the steered node follows a ring node that rests at the rail and returns that charge on the next edge, so what a
pulse adds depends on how long the nodes rested before, and the SRO behaves differently on different trains. The
steering was dropped, and the channel charge that it was meant to remove was made small instead
(sro-short-fh-starve.md).
