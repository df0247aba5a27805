# Slow level restorer on the ring tap

The first `ring_restore` was a cross-coupled level shifter driven by the tap and by its complement from an
inverter on the ring's own supply. The complement was late, the shifter fought a fully-on PMOS with an NMOS at
0.5 V of gate drive, and the output took 1 to 1.7 ns to follow the tap, and at slow_cold it did not complete a
cycle at all (scratch CCO deck, schematic). Sharpening the tap with two inverters on the ring supply made it worse:
at a 0.55 V supply those inverters are as slow as ring stages.

The restorer is now a ratioed stage on vddd: a strong 8u/0.13u NMOS driven by the tap against a 0.3u/1.2u PMOS
whose gate is the tap too, so that the PMOS is almost off while the tap is high. It trips near the middle of the
tap's swing and draws no static current. From the tap's half-swing crossing to ckp it takes 526 ps at typical
(bench `delay`, schematic), most of it the slow rising edge of the starved ring, not the restorer.
