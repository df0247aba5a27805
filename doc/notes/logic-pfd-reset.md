# PFD reset path and range

Each side of the PFD holds its output in a latch, the node upb (dnb) with the output inverter and a weak keeper. A
rising clock edge sets the latch through a stack gated by the clock and the arm node ap (an). Once the output is
high the arm node is discharged, so that the set fires once per edge, and it is precharged again while the clock is
low. The reset node rstb is a C-element of up and dn. It falls when both outputs are high and rises when both are
low, and a weak keeper holds it in between (pfd-floating-reset.md). While it is low it pulls both latches high and
cuts the foot shared by the set and disarm stacks.

The reset is taken from the outputs, so each output has risen fully before it is cleared, and both outputs are high
together for the reset time. A clock edge that arrives while rstb is low neither sets nor disarms its side, and it
sets the latch as soon as rstb rises. The range is therefore bounded by the time from the lagging edge to the fall of
rstb, three stages, rather than by the reset pulse and the re-arm as in the earlier designs.

| corner | duty at -0.97 | duty at -0.95 | duty at +0.95 | duty at +0.97 | linearity_pct | reset_ps | delay_ps | power_uw |
|---|---|---|---|---|---|---|---|---|
| typical | -0.929 | -0.933 | 0.931 | 0.912 | 0.20 | 166 | 89 | 41 |
| slow_cold | 0.031 (slip) | -0.888 | 0.880 | -0.031 (slip) | 0.86 | 259 | 143 | 33 |
| slow_hot | 0.031 (slip) | -0.888 | 0.875 | -0.031 (slip) | 0.76 | 258 | 143 | 32 |
| fast_cold | -0.954 | -0.949 | 0.948 | 0.953 | 0.14 | 111 | 60 | 51 |
| fast_hot | -0.952 | -0.948 | 0.948 | 0.950 | 0.14 | 118 | 64 | 51 |

The figures come from bench `pfd` on the schematic at the corners named. The smallest output peak over all pulses
and offsets is 1.21 V at typical, 1.10 V at slow_hot and 1.30 V at fast_hot (peak_min_v), above 0.9 of vddd everywhere.

## Edges met during the reset

An edge that arrives during the reset is set only after rstb rises, so the leading output is cleared and set again
and shows a notch. The notch costs duty. At the slow corners the reset and its release take long enough that the
notch begins near an offset of 0.9, which is where linearity_pct is set there, and at 0.95 the duty falls short by
0.06. The transfer stays monotonic and does not slip up to 0.95 at every corner, and up to 0.97 at typical and at
the fast corners.

## Disarm ahead of the reset

The lagging side must finish its disarm before rstb falls. If it does not, the cut foot leaves its arm node high,
the set fires again when rstb rises, and that output stays high until the next edge of the other input. The disarm
stack is one stage from the output, while rstb is driven through a series stack into both clear devices and the
foot, and the two race by a few tens of picoseconds. Any change of these sizes or of the output load needs a check of
the arm nodes at every corner.

## Earlier designs

The first PFD formed the reset from up and dn with a NAND and three inverters. Its reset pulse was 295 ps, and it
slipped at an offset of 0.9 (bench `pfd`, typical, schematic). The second was a precharge PFD whose reset was a NOR
of the inner nodes upb and dnb, with a 159 ps reset. It gave runt pulses (pfd-runt-pulses.md) and, because the
leading side was re-armed only after set, reset, clear and precharge, about 300 ps at typical and 470 ps at
slow_cold, it slipped between 0.90 and 0.95 cycle at typical and below 0.9 at slow_cold.
