# Input node set by a poly resistor

The input cascode gate vbs was a replica diode on top of a 60 kOhm rhigh resistor, so the input node sat at the
resistor's drop. With its ±25% corners and −2300 ppm/K, the input node moved from 0.21 to 0.42 V over the corners,
and at ff with wcs passives, −40 C and 1.32 V the input cascode kept only about 0.08 V across it. The same resistor
forced the tight reltol of the decks (bias-resistor-timestep.md).

The resistor is replaced by a diode-connected NMOS (3u/1u at 5 uA), so the input node sits one Vgs above ground.
That Vgs falls with temperature and with a fast process just as the ring node does, so the input cascode keeps its
drain-source voltage over the corners. The cascode gate diode was lengthened to 0.85 um, which moves about 0.1 V
from the tail cascodes to the tails. Bench `headroom` (make headroom) prints the margin of every device between
the input pin and the ring node at the five corners and at the crossings of the supply, temperature and passive
ranges. Sink, input cascode and tail cascode keep at least 59 mV above saturation everywhere, and the input node
moves from 0.26 to 0.40 V against a ring node from 0.47 to 0.61 V.
