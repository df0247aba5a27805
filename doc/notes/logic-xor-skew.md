# Skew between the XOR outputs

The first `xor2` made the inverted inputs with plain inverters and used one stack order in each complex gate. For
every input change one output waited for an inverter and the other did not, so y and yb were up to 62 ps apart and
crossed anywhere from 0.37 to 0.78 V (bench `logic`, typical, schematic).

The second version passed the true inputs through an always-on transmission gate sized to the inverter delay and
drew each stack twice at half width, once in each order. The skew fell to 5 ps at typical and 14 ps at slow_cold,
but the cell had 40 transistors, and its ten copies were 43% of the devices in the whole-loop deck, which ran for
14 to 17 minutes at typical.

The present cell has 16 transistors. The delayed true inputs and the inverted inputs feed two transmission-gate
multiplexers, one for y and one for yb, selected by b. A change on a then reaches both outputs through one
inverter or one always-on gate of equal delay. A change on b switches both multiplexers at once, and the residual
skew comes from the pass devices: the NMOS of the gate that turns on pulls down faster than the PMOS pulls up. The
always-on gates were set to 0.6/1.2 um and the inverters to 0.75/1.5 um so that both paths keep pace and drive
alike, which took the skew from 20 ps to 4 ps for a change on a, leaving 17 ps for a change on b (isolated cell
driving the DAC gate load and 4 fF, typical). In the bench `logic` the skew is 16.8 ps at typical and 12.7 ps at
fast_hot, with the crossing between 0.54 and 0.64 V at typical, and no sampling errors (schematic).
