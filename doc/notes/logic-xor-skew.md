# Skew between the XOR outputs

The first `xor2` made the inverted inputs with plain inverters and used one stack order in each complex gate. For
every input change one output waited for an inverter and the other did not, so y and yb were up to 62 ps apart and
crossed anywhere from 0.37 to 0.78 V (bench `logic`, typical, schematic).

The true inputs now pass an always-on transmission gate sized to the inverter delay, so both polarities arrive
together. A change on b then still gave about 23 ps of skew, because b sat at the bottom of every NMOS stack and in
the outer group of every PMOS stack. Each stack is now drawn twice at half width, once in each order, so a and b see
the same position. A weak cross-coupled pair on the outputs was tried as well and was dropped, because it slowed
both edges by 25 ps and left the skew unchanged. The skew is now 5 ps at typical and 14 ps at slow_cold, and the
crossing lies between 0.58 and 0.62 V at typical.
