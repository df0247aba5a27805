# Unequal rise and fall clock-to-q of the flip-flop

In the first TSPC sizing q rose 120 ps after the clock (two stages) and fell after 165 ps (three stages). When the
sampler and the delay flip-flop of one phase switch on the same edge in opposite directions, both XOR inputs are
briefly equal, so an XOR output that should hold dropped for about 45 ps. The glitch reached 0.16 V at the DAC
switch input (bench `logic`, typical, schematic).

The y pull-down of stage 2 and the qb pull-up of stage 3 were widened and the qb pull-down stack was narrowed to
0.5u, which also keeps qb from dipping while y discharges. Rise and fall clock-to-q are now 149 and 146 ps with the
next flip-flop and an XOR as load (scratch bench), and the worst excursion of a holding output is 55 mV at typical.
