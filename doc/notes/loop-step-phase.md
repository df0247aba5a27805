# Loop steps met at one phase

The loop bench started both CCO rings from the same stage (.ic on p2 and n2) and both SROs from n0, so each pair
ran in phase and the step at 32 Ts always met the same small PFD phase error. The slip rows then passed on one
favourable step instant.

The deck now starts ring N from n4 and SRO B from n3, so each pair runs apart from the first nanosecond, and the
parameter tdelay moves the step later by up to a CCO period (loop.par gives the real t_step). loop_post prints the
widest UP or DN pulse after the step in CCO periods (peak_phase_cycles), and `make steps` runs the step at eight
instants at slow_cold and at four at typical. On the schematic of the first cut, bench `loop` at typical and +0.9
gives no slip, a DN pulse of 0.721 cycle and 0.54% FS of code error at tdelay = 0, and 0.723 cycle at
tdelay = 2.5 ns (bench `steps`).
