# Slip margin at the slow corners

With the rings and SROs started apart, the +90% step at slow_cold gave one slip on the schematic (widest DN pulse
0.932 cycle) and none on the extracted core (0.885 cycle), in bench `loop` at tdelay = 0. The wide pulses come back
all through the window, not only after the step, so they are the steady ripple on top of the mean phase. At
slow_cold the SRO span was 0.196 fs and g = 0.51 (bench `loopgain`, extracted core), which puts the mean PFD phase at
+90% of full scale near 0.58 cycle, against 0.47 at typical.

Three changes were tried at slow_cold on scratch copies of the netlists (bench `loop`, +0.9, tdelay = 0):

| Change | Slips | Widest pulse, cycles |
|---|---|---|
| none, schematic | 1 | 0.932 |
| none, extracted core | 0 | 0.885 |
| SRO and restorer of the first cut, schematic | 1 | 0.934 |
| SRO, restorer and DAC switches of the first cut, schematic | 3 | 0.938 |
| SRO switched current +20% (g = 0.60, 0.86 at fast_cold), extracted core | 0 | 0.894 |

The faster restorer and SRO buffer did not cost margin, and a wider SRO span lowered the mean phase but raised the
ripple by as much, since their product is fixed by Kcco, the input and Ts. The margin is held by the loop delay,
which is still 0.34 Ts at slow_cold. The SRO p-side master feeds were given the sink master's length of 8 um, which
raised the span at the slow corners by about 10% and at the fast ones by about 5%.
