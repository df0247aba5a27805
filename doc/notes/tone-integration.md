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
| L2 | 25 ps | 1e-4 | 1e-14 | 58.9 | −57.9 | −59.4 | |

The model on the same input, the same block parameters (`make tone-integration` runs the tone_model bench at
typical) and no noise gives 65.9 to 70.7 dB over eight windows of 1024 clocks by the same measure.

The figure moved by 8 dB when only the maximum step was cut from 100 to 25 ps, and the whole move is in the CCO
path, the pair's phase advance against the input and the codes. The SRO path, which carries the loop's own
quantisation as well, did not move. So the transistor record depends on the integration of the ring phases, and
the sign-off loop deck (100 ps) is not converged for an in-band figure. A code error over 64 clocks, which the loop
rows read, is far less sensitive to it.

The run folders of L0 and L1 are not kept. L2 was run on the same circuit
(`signoff sim benches/loop_review.toml tone --corner typical --at clocks=1024 --at maxstep=25p --at reltol=1e-4`,
3 h 22 min of one core on a loaded host) and split with the same tools. It moved by another 4 dB, now up, with the
CCO path 1.4 dB lower and the SRO path 2.8 dB higher than at L1. Its HD2 and HD3 (−50.6 and −56.5 dBc by the
record's own fit) are not resolved in 3.5 periods of the tone. The in-band figure of a 1024-clock record has not
stopped moving between 54.6 and 62.6 dB, so the transistor loop's excess over the model is not yet shown to be the
circuit's. L3 (chgtol 1e-16) had not finished when this was written.

Two findings bear on the integration. The DAC, driven by the model's codes into the free ring nodes, gives −62.0
dBc at the 100 ps step and −65.2 dBc at 25 ps, and below −94 dBc into held ring nodes (tone-dac-split.md), so it
does not explain the CCO path at 25 ps. Copies of the cco bench show that at a 50 ps step each ring's phase takes an
integration error that depends on how near the other ring's edges fall, enough to read 14.9% of pulling where a
10 ps step reads 2.0%, and that the pair pulls through the cascode gate line vbc (11.4% at 10 ps, typical). Both
act on the pair's phase difference, which is the CCO path of the split. The 2048-clock record of `make tone` runs
with the sign-off deck's 100 ps step.
