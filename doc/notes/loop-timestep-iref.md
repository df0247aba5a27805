# Time step too small at iref

In the clean-clone run after the loop's lead-in before the step was cut from 32 to 16 Ts, the +0.9 loop run at
fast_cold stopped at 101.8 ns with a time step too small at iref. The hd3 deck at the default reltol stopped the same
way at four of the five crossed corners, at iref, vbc or the ring node.

Copies of the two failing runs were rerun with one change at a time. The fast_cold loop to 103 ns ran with
reltol = 5e-4, with trap, with a 20 ps maximum step and without the iref nodeset, and stopped at once with gmin =
1e-11. Over the whole loop run it stopped at 454 ns with noopiter, with noopiter and itl4 = 40 on MOS decoupling
gates, and at 392 ns with ideal resistors in place of the bias and DAC rppd devices (the extracted tail resistors
stayed). With the cmim decoupling, noopiter and itl4 = 40 it completed. The hd3 run at ff_slow_passives completed
250 ns with chgtol of 1e-15 or 1e-16, with maxord = 1, with reltol = 5e-4 and with ideal bias and DAC resistors, and
stopped with trap, abstol = 1e-11, vntol = 1e-5, itl4 = 40 and MOS decoupling gates.

The nodes that stall carry the most gate capacitance for their conductance. iref has about 13 pF of tail and DAC
gates on the 76 uS of the degenerated reference diode. chgtol = 1e-15 made a typical loop run 1.7 times longer
(150 ns of a copy of the sign-off deck, extracted core, in 175 s against 101 s), which CI cannot afford.

The loop deck runs with noopiter and itl4 = 40. With it all seven sign-off loop runs completed, with no slip
(`signoff sim signoff/matcid.toml loop`, extracted core). hd3 keeps reltol = 1e-4. The cause is not found, and the
failures move with small changes of the deck, so a loop run can stop this way again after a circuit change.
