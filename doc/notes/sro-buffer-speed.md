# Slow SRO isolation buffer

The first stage of each isolation buffer was starved at about 4 uA, from 1.2u/1u and 0.7u/1u devices on the fL
lines, against a core of nearly the same strength. While the slow ring node passed the trip point, mid moved on the
difference of two small currents. From a ring node crossing vdd/2 to its ph took 1.10 to 1.18 ns at fL and 0.76 to
0.86 ns at fH (scratch SRO deck with flip-flop loads, typical, schematic).

The starving devices are now 5.76u/0.3u and 3.36u/0.3u, so the core sets the edge of mid and the starving devices
only cap the crowbar current. Their short length keeps the gate area on the fL lines near that of the first cut.
The core nmos also went from 0.3u to 0.45u, which lowers the trip point. Of the sizes tried (four to sixteen times
the first starving current, core pmos 0.4u to 0.6u, core nmos 0.3u to 0.6u), this one gave the least lag of the ph
phases after single sw steps. A ring node now reaches its ph in 0.62 ns at fL and 0.40 ns at fH, and the SRO draws
0.9 uA more at fL (same deck).

The buffer loads the ring node more than before. With the first cut's ring starving devices, fH - fL fell from 0.278
to 0.259 fs at fast_cold (bench `sro`, schematic), which would have moved the loop gain down by 7%. Every fL and fH
starving device of the ring is therefore drawn 8% wider than its master in the bias cell. With the present bias
cell, fH - fL is then 0.203 fs at slow_hot and 0.255 fs at fast_cold, against 0.205 and 0.264 fs for the first
cut's SRO (bench `sro`).
