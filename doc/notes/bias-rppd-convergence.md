# Operating point lost at the reference resistor

In the first full sign-off run with degenerated mirrors, one of the 24 mismatch samples of bench `cco` (typical,
sample 1) found no operating point, and the +0.9 loop run at fast_cold stopped with a time step too small at iref
after 227 ns (`signoff run signoff/matcid.toml`, extracted core). Both logs show the rppd model warning that the
voltage from the resistor to its body terminal is beyond its vmax, for the reference resistor R1 first. The bias
cell's resistors had their body on vss, so they sat 1.2 to 1.3 V above it.

The resistors of the bias cell and the DAC units now have their body on vdd, which keeps that voltage near 50 mV,
and the cco deck sets rshunt = 1e12 as the loop deck already does. Sample 1 then runs (bench `cco`, typical, two
samples, schematic). With the new body alone it still failed, and reltol = 1e-4 did not help.

In the next full run sample 21 of the same bench lost its operating point in the same way. A nodeset on iref
together with more gmin and source steps made all 24 samples fail, and ramptime = 5n still left one of 49 runs
without an operating point (bench `cco`, typical, slow_cold and fast_hot, schematic).

Sample 21 alone showed two causes. Its plain operating point converged, but the transient one failed, because the
.ic that held one node of each ring at zero pulled Newton far from the bias cell's solution. With the .ic replaced
by a 0.3 ns current kick into each ring, sample 21 ran and sample 22 failed instead, with iref as the first node to
go to NaN (ngspice debug output). A nodeset of 0.62 V on iref rescued sample 22, but in the next run of 24 samples (with a trial
bias cell whose decoupling capacitors were MOS gates) sample 18 failed in the same way, and nodesets on every node of the bias cell did not rescue it.

In sample 18, ideal resistors in place of the rppd devices of the bias cell and the DAC units gave an operating
point at once, so the NaN comes from the resistor model. Its log shows the model's vmax warnings during
the first plain Newton steps from zero, before the NaN. With `noopiter` ngspice
skips that step and starts with gmin stepping, which keeps the nodes bounded, and samples 18 and 22 then converge.
The cco deck now starts the rings with the kick and runs with noopiter, and the loop and hd3 decks take the same
option. With that deck all 24 samples of bench `cco` find their operating point (`signoff sim
signoff/matcid.toml cco --corner typical --samples 24`, extracted core).
