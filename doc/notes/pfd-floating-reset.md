# PFD stuck from power-up

In the bench `logic`, which starts the PFD from its operating point with no initial condition, UP stayed high for
the whole run and DN never rose (duty of UP 1.00 where 0.28 was due, typical, schematic). The operating point put up
and dn at 0.58 V. Once the first ckp edge set UP, the C-element that forms rstb had one input high and one low, so
it drove rstb from neither side, and rstb stayed at 0.54 V. Half on, the clear devices held the DN latch and the
foot let no set through, so the detector never left that state. The PFD power read 88 uW in place of 42 uW. The
bench `pfd` did not show it, because it starts every latch from an initial condition.

rstb now has a weak keeper, an inverter of 0.3/0.15 um and a feedback pair of 0.15/0.5 um, so it always rests at a
rail. From the same start the bench `logic` gives an UP duty of 0.28 and a DN duty of 0.03 at a quarter-period
lead, and the bench prints that difference as pfd_duty. At slow_cold and fast_hot it reads -0.75, because the
detector comes out of the operating point with DN set, which is the same phase seen from the other input. A stuck
detector reads 1 or -1. The keeper's load costs little: linearity_pct at slow_cold
rises from 0.51 to 0.86%, the duty at +0.95 there from 0.888 to 0.880, and the reset pulse from 253 to 259 ps
(bench `pfd`, schematic), with no slip to 0.95 cycle at any corner.
