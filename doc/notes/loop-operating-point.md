# Operating point of the whole loop at slow_cold

The bench `loop` stopped at slow_cold before its first time step. The operating point failed through gmin and
source stepping, and the transient fallback gave up with a time step too small at iref (step +0.9, schematic). The
dynamic nodes of the TSPC samplers and of the PFD latches have no dc path while their clock is low, so the matrix
is near singular once the slow devices leak little.

The deck now sets rshunt = 1e12, which adds 1 pA at 1 V to every node. With it the operating point converges by
dynamic gmin stepping at slow_cold. The loop then starts from the .ic values of the rings and samplers as before.

The loop-gain bench met the same failure in its SRO part, whose sampler flip-flops sit with the clock held low. At
reltol = 1e-4 the transient operating point that follows the failed one did not finish in 12 minutes at slow_cold.
That deck now sets rshunt as well.
