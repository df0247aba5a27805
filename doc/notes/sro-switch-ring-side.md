# Switch on the ring side of the fH starving device

To take the floating node off the gate of the fH - fL starving device, each stage was redrawn with the switch
between the ring node and the starving device's drain, and the starving device's source on the core's drain. The
switched node is then only junctions and overlap, and the starving device pulls it to the core's drain while the
switch is open. Under a train of 30 sw pulses of 6 to 20 ns, fitted over the ten crossing sequences of the ring
nodes, the delays became -262 ps (sw rising) and -382 ps (sw falling) against 241 and 172 ps for the cell as drawn
(scratch pulse-train deck, typical, schematic). The duty linearity of bench `sro_linearity` fell to 4.96%, with the
duty 0.3 point 5% of fH - fL high, against 0.83% for the cell as drawn (typical, schematic).

The cause is the charge held on the switched node. When the switch closes, the n node at the core's drain (about
0 V) and the p node (about 1.1 V) share charge with the ring node, which pushes every node in transition towards
mid supply. The advance that this gives depends on where the ring is in its cycle, so the ring locks to sw far more
strongly. The switch stays between the starving device's source and the core's drain.
