# Metal2 notch between neighbouring fingers

The first drawn core placed the single-finger units of each matched row 0.6 um apart, bar centre to bar centre,
across the gap between two units. Where the source of one unit and the drain of the next went to buses that lie
side by side, their 0.4 um via pads came 0.2 um apart, under the 0.21 um of M2.b (`signoff run
signoff/cco_pair.toml --only drc,lvs`, two errors in the tail and sink rows, layout view).

The units now sit 0.7 um apart across the gap, so that any two pads keep 0.3 um.
