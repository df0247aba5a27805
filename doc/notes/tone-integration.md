# Tone through the transistor loop against the integration

A −3 dBFS tone at 546.875 kHz was run through the transistor loop at typical (benches/tone.sp, extracted core,
other cells as schematics, devices without noise) for 1024 clocks after a 16-clock lead-in, with the integration
tightened one setting at a time (`make tone-integration`, run folders build/review/tone_integration/L0 to L3).
Each record was read by `python3 -m matcid.tone_post` and split by `python3 -m matcid.tone_split --loop-gain
0.684`. A record of 1024 clocks holds 3.5 periods of the tone, so the error is counted in bins 7 to 12 (1.09 to
1.88 MHz) only, beside the tone's own bins and DC, and its harmonics are not resolved.

| Run | Maximum step | reltol | chgtol | SNDR (dB) | CCO path (dBc) | SRO path (dBc) | Data rows |
|---|---|---|---|---|---|---|---|
| L0 | 100 ps | 1e-3 | 1e-14 | 62.6 | −62.3 | −62.2 | 121889 |
| L1 | 25 ps | 1e-3 | 1e-14 | 54.6 | −56.5 | −62.2 | 280252 |

The model on the same input, the same block parameters (`make tone-integration` runs the tone_model bench at
typical) and no noise gives 65.9 to 70.7 dB over eight windows of 1024 clocks by the same measure.

The figure moved by 8 dB when only the maximum step was cut from 100 to 25 ps, and the whole move is in the CCO
path, the pair's phase advance against the input and the codes. The SRO path, which carries the loop's own
quantisation as well, did not move. So the transistor record depends on the integration of the ring phases, and
the sign-off loop deck (100 ps) is not converged for an in-band figure. A code error over 64 clocks, which the loop
rows read, is far less sensitive to it.

L2 and L3 did not finish within the session that started them (about 2 h 45 min of one core each had passed), so
where the figure settles is not known yet, and the runs must be repeated. The 2048-clock record of `make tone` runs
with the sign-off deck's 100 ps step.
