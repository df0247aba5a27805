# Slow resolution of the TSPC sampler for a falling phase

When a phase falls about 100 ps before the sampling edge, the first stage of the flip-flop is cut off with x part
way up. Stage 2 then discharges y only through a weakly driven NMOS, against the keeper, and q can take up to
0.9 ns to settle (sweep in 2 ps steps of the data edge, typical, schematic). A rising phase does not show this,
because the data NMOS keeps pulling x down after the edge.

A stronger keeper (0.2u/0.13u) and a PMOS that pulls x up as y falls were both tried. Each moved the decision
point and made the slowest case longer, because near the decision point y drifts on a small difference current
rather than regenerating. The weak keeper (0.15u/0.5u) was kept. The window in which settling exceeds 0.5 ns is
about 3 ps wide, so with asynchronous phases it is met about once in 2000 phase edges, and the error is a late
DAC edge in one unit for one clock.
