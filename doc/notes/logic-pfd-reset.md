# PFD reset path and range

The first PFD formed the reset from up and dn with a NAND and three inverters. The reset pulse was 295 ps, and the
leading input was not re-armed in time at an offset of 0.9 cycle, so the detector fell into the opposite state and
reported -0.1 in place of +0.9 (bench `pfd`, typical, schematic).

The reset is now a NOR of the internal nodes upb and dnb, which leaves the output inverters out of the loop. The
reset pulse is 159 ps, and the transfer is linear within 0.2% of a period from -0.9 to +0.9 at typical and at
fast_hot.

The range is set by the time from the lagging edge until the leading side is armed again (set, reset, clear and
precharge), about 300 ps at typical and 470 ps at slow_cold. At 200 MHz the detector therefore slips between 0.90
and 0.95 cycle at typical and below 0.9 cycle at slow_cold. Wider reset devices shortened the pulse and raised the
delay to 108 ps without curing slow_cold, so they were not kept.
