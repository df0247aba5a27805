# DAC switches slowing the ring node

The lag from a DAC unit's select edge to the change of CCO frequency was 0.95 ns at typical in the first cut
(bench `delay`, schematic). Halving the tail cascodes' width changed it by 10 ps, while halving the DAC switches
(2u to 1u) took 87 ps off, and 0.6 um switches another 38 ps. The switch gates swing the full digital supply, and
their charge is kicked into the ring node at every edge, which the phase fit reads as delay.

The switches are now 1u/0.13u, and the DAC cascode is twice as wide so that the unit source keeps its headroom.
With the degenerated sources the lag is 0.71 ns at typical (scratch copy of the delay deck, schematic). At slow_hot
the switch's drop leaves the DAC cascode 73 mV below saturation while the source stays saturated (bench
`headroom`), so the unit's current holds and only its output resistance falls.
