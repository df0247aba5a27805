# Rings pulled through the channel buses

The first drawn core ran the metal3 buses of side P and side N side by side along the whole of each row channel,
about 130 um, and the unit of one side faced the unit of the other at every A-B boundary of the tail, cascode and
input cascode rows. `signoff extract signoff/cco_pair.toml cco_pair` gave 226 fF between the two sides, 37 fF of it
between ringp and ringn and 26 fF between ringp and tn. The ring nodes carry the rings' current pulses, so the two
rings pulled each other towards one frequency, and the core bench (`signoff run signoff/cco_pair.toml`, typical,
extracted) read a pair mismatch sigma of only 0.0088% over 24 samples where the schematic gives 0.35%.

In each channel the buses of the two sides now lie on either side of the row's supply bus, and where two channels
meet, side N faces side N. A bus of one side stops at its last bar, clear of the other side's link and metal4 strap.
At every boundary where a terminal of one side faces one of the other, the gap is 0.4 um wider and holds a metal1
and metal2 shield on the row's supply. The extraction now gives 4.8 fF between the sides, at most 1.1 fF for any
pair of nets.

The core bench now forces 0.5 uA into ring P alone and checks the change of mismatch against the pair's own gain.
On the first layout it failed that check (typical, extracted, sample 2: 0.34% measured against 0.68% expected). On
the shielded layout every one of the 24 samples follows the step to within 2.1%, and the sigma is 0.238%.
