# Tone record stopped at iref

The 2048-clock tone of `make tone` (benches/tone.sp at the sign-off loop deck's settings: gear, 100 ps maximum
step, reltol 1e-3, noopiter and itl4 = 40; typical, extracted core, the SRO stages before their fH − fL devices were
shortened) stopped at 12.62 us, some 60 clocks before its end, with a time step too small at iref, after about 2.5
hours of one core (`signoff sim benches/loop_review.toml tone --corner typical --out build/review/tone/transistor`).
It is a failed run, and doc/results/tone.md is not written from it. The same deck over 1024 clocks completed at a
25 ps step with reltol 1e-3 and 1e-4 (tone-integration.md).

This is the stall of loop-timestep-iref.md, at the node with the most gate capacitance for its conductance, met
here after 2000 clocks rather than at the start. A tone record long enough for the row can only be trusted at an
integration that has settled, and the 1024-clock records have not settled between 54.6 and 62.6 dB, so the next
2048-clock run is made at the settled setting, with chgtol tightened if the stall returns there. At reltol 1e-4 it
takes some 6 to 7 hours of one core.
