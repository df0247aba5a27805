# Degeneration resistors without EXTBlock

The tail degeneration resistors are the kit's rppd, drawn by its generator. Magic writes an rppd without the
EXTBlock layer (111/0), and without it the extraction sees no resistor, so the match failed with no rppd in the
layout and the tail sources left on two nets of their own (`signoff run signoff/cco_pair.toml --only drc,lvs`,
layout view).

After Magic has written the GDS, layout/extblock.py adds EXTBlock over each rppd cell, its poly grown by 0.18 um as
the kit's deck requires (Rppd.d). The `layout` target runs both steps.
