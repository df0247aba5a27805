# Restorer that tripped in the slow part of the tap's rising edge

The ratioed `ring_restore` took its output edge from the rising edge of the ring tap. The tap rises quickly to about
0.33 V and then creeps towards the ring node, because the ring stage's pmos loses its drive near the top, and the 8u
nmos only overcame the 0.3u/1.2u pmos load near 0.4 V, in that slow part. From the tap's half-swing crossing to ckp
took 531 ps at typical and 776 ps at slow_cold (bench `delay`, schematic).

The falling edge of the tap is pulled by the ring's own nmos and stays fast through the whole swing, so the
restorer now triggers on it. The nmos cuts off as the tap falls, a stronger pmos load lifts x, and two inverters
give an output that rises with the falling tap. The PFD and every bench that reads ckp see the edges of both rings
moved by the same half period.

The load sets two trip points, and a strong one trips late on the rising tap. With a 2u/0.3u load the falling tap
reached ckp in 84 ps at typical and 237 ps at slow_cold, but at fast_hot x only fell once the tap had risen to
0.46 V, with the tap's top at 0.50 V (bench `delay` and a scratch restorer deck on the CCO pair, schematic). The load
is now 1.2u/0.5u. At fast_hot ckp falls 60 ps after the rising tap passes 0.42 V, with the tap's top at 0.51 V, and
at slow_cold 60 ps after it passes 0.58 V of 0.69 V. The falling tap reaches ckp in 105 ps at fast_hot and 384 ps
at slow_cold (scratch restorer deck).
