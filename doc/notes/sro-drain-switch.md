# Switch on the drain of the fH starving device

The first `sro` had the starving devices on the rails and the inverter core on the ring node, with each fH - fL
branch switched between the drain of its starving device and the core's source node. While the switch is open that
node is pulled to the rail, and at turn-on its charge is dumped into the core's source node, which follows the ring
node during a transition. The charge therefore depends on where the ring is in its cycle. A 1 ns sw pulse advanced
the ring by 0.049 to 0.066 cycle, depending on the ring's phase at the pulse, against 0.040 cycle from fH - fL
alone (scratch phase-response deck, typical, schematic). With ideal bias voltages the mean frequency at duty 0.5
still fell 3.2% of fH - fL below the line through the duty 0.1 and 0.9 points (scratch duty screen, typical).

The dumped charge also sits mostly on the pmos side, whose devices are twice as wide. At fH the rising edges stayed
21 to 32% faster than the falling ones for any ratio of the fH master currents from 0.55 to 0.87, so the ten states
could not be evenly spaced (scratch static bench, typical).

The cell now has the inverter core on the rails and the starving devices on the ring node. Each fH - fL starving
device keeps its drain on the ring node, and its switch sits between its source and the core's drain, a node that
moves by only about 0.2 V. With that topology, at earlier bias currents, a 1 ns pulse advanced the ring by 0.040
cycle on average against 0.036 from fH - fL, and one pmos to nmos current ratio evened the edges at both fL and fH
(same scratch benches). The remaining dependence on the ring's phase is in sro-duty-pulling.md.
