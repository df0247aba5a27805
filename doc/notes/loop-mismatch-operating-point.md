# Loop mismatch samples without an operating point

`make mismatch` runs the whole loop at typical on four fixed-seed samples at +0.9 and −0.9 (extracted core). Samples
2 and 4 ran at both steps with no slip, a widest pulse of 0.71 to 0.75 cycle and a code error of 0.16 to 1.03% FS.
Samples 1 and 3 found no operating point at either step: gmin stepping, source stepping and the transient operating
point all failed, with iref the first node at NaN (doc/results/mismatch.md).

This is the failure of the cco deck's samples (bias-rppd-convergence.md), which the kick and noopiter cured there.
The loop deck has noopiter, but it keeps its .ic on four ring nodes, which the cco deck gave up for the kick,
because the rings and SROs must start from unequal stages. The loop deck was left as it is, since every change to
it so far has moved the transient failures at iref between corners (loop-timestep-iref.md), and the sign-off runs
the loop at the corners only. On a copy of the +0.9 run of sample 1 without the .ic, the operating point converges. A start of the rings and
SROs by current kicks at unequal times is therefore the next step, and it must be run at every corner and on these
samples.
