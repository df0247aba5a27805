# Balance of rising and falling edges

With equal pmos and nmos master currents a rising stage output took 21% less time than a falling one at fL and 19%
less at fH (scratch static bench, typical, schematic, crossings of the ring nodes at vdd/2). Most likely the larger
pmos threshold makes the stages spend unequal parts of each edge with both cores conducting.

The master currents now have a pmos to nmos ratio of 0.90 for fL (1.8 and 2.0 uA) and 0.93 for fH (4.75 and 5.1
uA). The ring edges are then within 4.6% of each other at fL and 1.6% at fH. The starved first stage of the
isolation buffer has the same overlap and added up to 27% of a state at ph, depending on its nmos starving width.
At 0.7u against 1.2u for the pmos the ten ph edges are spaced within 5.4% at fL and 0.7% at fH (same bench).
