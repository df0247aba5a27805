# PFD runt pulses and the slip count

In the first whole-loop run at +90%, the bench counted 93 slips while the code error was 0.54% of full scale
(bench `loop`, typical, schematic). Every counted slip was a ckp edge that met dn high: the PFD took it, up rose,
and the reset cleared both, but up peaked at 0.71 V of 1.2 V because the reset is taken from the inner nodes ahead
of the output inverters. The slip measurement looked for up to cross 0.72 V within 0.5 ns and so called each such
edge lost.

The measurement now also takes an edge as answered when the other output is reset within the PFD delay, which is
what the PFD does with an edge that meets the other output high; an edge that lands in the reset pulse still
moves neither output and still counts. With that rule the same run has no slips. The runt pulse itself was a
dead-zone hazard for the SRO switches.

The PFD now takes its reset from the outputs through a C-element (logic-pfd-reset.md), so an output is cleared only
after it has risen past the C-element's threshold and the clear adds two more stages of rise. The bench `pfd`
reports the smallest peak of up and dn over one period around every lagging edge, peak_min_v, which a runt or a lost
pulse would pull down. It is 1.21 V at typical and 1.12 V at slow_cold (bench `pfd`, schematic).
