# SRO bias master of one wide finger

The fH - fL masters in the bias cell were drawn at four times their current as single wide devices (the n master
1.2u/1u, the p master 2.4u/1u). vbhn fell from 0.572 to 0.450 V and vbhp from 0.426 to 0.301 V, and fH fell from
60.1 to 49.3 MHz (scratch pulse-train deck, typical, schematic). The ring's starving devices are 0.325u and 0.65u
wide, and at these widths the threshold depends on the width, so a wide master no longer sets the ring's current.

A master carrying a multiple of the ring's current is drawn as fingers of the master's own width (ng), so that each
finger stays 1:1 with a ring device. With four fingers fH returned to 60.3 MHz.
