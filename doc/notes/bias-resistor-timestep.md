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
