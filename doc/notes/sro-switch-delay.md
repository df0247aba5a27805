# Switching delay after a long sw state

The switching delay is taken as the ring phase lost against an instant change of rate, divided by fH - fL, from
least-squares lines through the ring phase before and after the edge. After sw has been low for 600 ns and rises, the
ring behaves as if it had switched 316 ps late, and after 300 ns high it leaves fH 43 ps early (bench
`sro_linearity`, typical, schematic). The budget is about 200 ps.

With ideal bias voltages the same edges give 71 ps and 251 ps (scratch copy of the step part of the bench, typical).
The 251 ps is the tail of the switched node (hp, hn): after the switch opens, the fH starving device keeps feeding the
ring from that node until it cuts itself off. The kick of the fH bias lines at each edge then moves about 250 to
300 ps of delay from the falling edge to the rising one.

In the 200 MHz pulse train the switched nodes and the lines do not settle between edges, and the net effect is a
small gain of time: duty 0.1 reads as 0.114 of fH - fL. A smaller switched node or a lower-impedance fH bias would
shorten both delays.
