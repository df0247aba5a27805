# PFD clear against a live set stack

A PFD whose reset pulled the latch node high directly, while the arm node was discharged only by the reset, gave a
206 ps reset at typical and 325 ps at slow_cold, and duty 0.4926 at an offset of 0.5 (scratch PFD deck, typical,
schematic). The lagging side still had its clock high and its arm node charged when the reset came, so its clear
fought its own set stack, while the leading side, with its clock low, cleared freely. The two outputs therefore
ended at different times, by an amount that changed with the offset.

The arm node is now discharged as soon as the output is high, and the set stack has a foot that the reset cuts, so
that neither side fights its clear and both outputs end together.
