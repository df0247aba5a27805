# Time step failures at the bias resistor

Some whole-loop and HD3 runs stopped with a time step too small, at iref, vbc or a node of the bias mirror, after
hundreds of nanoseconds or a few microseconds: the loop at typical and at fast_cold once the new PFD was in
(step +0.9, schematic), and the HD3 run at typical. In every log the failure follows warnings from the rhigh resistor
of the vbs generator that a voltage to its substrate terminal is beyond the model's vmax. The circuit itself stays in
its normal state, with sr at 0.30 V.

The resistor's model (r3_cmc, through OSDI) misbehaves on large Newton steps at the default reltol of 1e-3. The
loop-gain bench then stopped in the same way at fast_cold, once in two full runs. The loop deck now runs at
reltol = 3e-4, at which 14 runs over the corners have completed, and every other deck that holds the bias cell runs
at 1e-4. The loop run at typical takes 11 minutes in place of 7. A bias generator without a poly resistor would
remove the cause, and it would have to keep the input node at 0.30 V over the corners.

The bias cell now sets vbs from a MOS replica, and the decks run at the default reltol. On the schematic with
that bias and rppd-degenerated tail and DAC sources, bench `cco` completed at typical, slow_cold and fast_hot, `noise`
at slow_hot, and `loopgain` and `loop` (+0.9) at typical. A loop run at reltol = 2e-3 with a maximum step of 500 ps
stopped with a time step too small at iref after 0.8 ns, and the 500 ps step alone made the loop run longer
(17.1 minutes), so neither is used. The loop run at typical took 13.6 minutes on one thread of a fully loaded machine.
