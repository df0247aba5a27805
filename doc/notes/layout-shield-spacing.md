# Shields where the sides do not face

The supply shields were first placed at every A-B boundary of every matched row. In the sink row the sources are on
vss, so a shield stood 0.55 um from a vss bar, and the two via pads on the vss bus came 0.15 um apart, under the
0.21 um of M2.b (`signoff run signoff/cco_pair.toml --only drc,lvs`, eight errors in the sink row, layout view).

A shield now goes only where the source of one unit and the drain of the next belong to opposite sides, which
leaves the sink row as it was.
