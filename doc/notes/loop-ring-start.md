# Rings that did not start after power-up

The first loop bench ramped the supplies from zero. Every ring then sat at its symmetric operating point, where all
stages rest at their trip points, and only numerical noise started it: the CCOs ran from about 320 ns, after the
input step at 200 ns, so the loop saw the step during its own start-up (bench `loop`, typical, schematic). The
loop-gain deck, which starts from a DC operating point, had SROs that never oscillated.

Each bench now starts from the DC operating point with one stage of every ring given an initial condition (.ic on
one node of each CCO and each SRO), so every ring runs from the first nanosecond. A chip has noise and mismatch
that start the rings; a bench has neither.
