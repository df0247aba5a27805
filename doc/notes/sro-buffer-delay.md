# Delay of the SRO isolation buffer

The isolation buffer adds 296 ps of loop delay at typical and 408 ps at slow_cold (bench `delay`, sro_buffer_ps,
schematic), more than the ring's own switching delay. Driven alone by a ramp, the buffer takes 138 ps for a step and
612, 489, 385 and 302 ps for ramps of 0.1, 0.2, 0.4 and 0.8 V/ns from vdd/2 at its input to vdd/2 at ph (scratch
buffer deck, typical, schematic). The ring nodes slew at 0.11 to 0.16 V/ns at fL and 0.40 to 0.44 V/ns at fH. A delay
that fell as the inverse of the slope would be a fixed phase and add nothing when the rate switches, but this one
falls more slowly, so with its step delay it behaves as about 300 ps of loop delay.

As drawn it gives 291 ps for rising and 312 ps for falling edges, from ramps of 0.13 and 0.43 V/ns weighted by fL and
fH (same deck). Of the changes tried at the same ramps, cores twice as wide (1.2u and 0.9u) cut the effective delay to
271 to 285 ps, plain inverters without the crowbar limit to 260 to 280 ps, and a second stage twice as wide made it
longer. A weak keeper from ph back to mid (0.15u/1u and 0.15u/0.5u) left it at 293 to 352 ps and made the falling edge
at fL up to 3.7 ns late. None of these is worth the extra load on the ring node, so the buffer is unchanged.
