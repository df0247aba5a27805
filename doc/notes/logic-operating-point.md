# Operating point of the dynamic logic at slow_cold

The `logic` bench stopped at slow_cold with "Transient op failed, timestep too small", after gmin and source
stepping had failed. The precharged and held nodes of the TSPC flip-flops and the PFD have no DC path while the
clock is low, and at the cold corner the leakage was too small to fix them.

Both logic benches set rshunt=1e12, which gives every node a DC path of 1 TOhm and loads a dynamic node with about
1 pA. The PFD bench also sets upb and dnb high with .ic so that every instance starts idle. A transient step of
2 ps stopped ngspice at a clock breakpoint with "timestep too small" as well, so the benches step at 10 ps.
