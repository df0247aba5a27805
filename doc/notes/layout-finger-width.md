# Ring devices drawn at twice their width

The kit's generator takes w as the width of one finger when it is called directly, and divides by nf only when it
reads a SPICE line. The ring inverters were first drawn with the schematic's total width and two fingers, so every
ring device came out at twice its width (`signoff run signoff/cco_pair.toml --only lvs`, XMRPP1 32u against 16u).

The script now passes w / nf for every device, as it already did for the single-finger units of the matched rows.
