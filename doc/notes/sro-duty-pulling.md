# Duty linearity: the ring locks to sw

With sw a 200 MHz pulse train the mean frequency is 40.000 MHz at duty 0.5 and 48.001 MHz at duty 0.7 (bench
`sro_linearity`, typical, schematic). The ring then advances exactly 2 and 2.4 states per sw period, so it is locked
to sw. Against the line through the duty 0.1 and 0.9 points the inner points lie 0.92, 1.20 and 1.21% of fH - fL
low, where 0.5% is allowed. With fL = 20 MHz and fH = 60 MHz, duty 0.5 falls on the strongest of these ratios.

The ring locks because the phase it gains from an sw pulse depends on where the ring is in its cycle. For a 0.2 ns
pulse the gain varies from 0.009 to 0.016 cycle with the ring's phase, against 0.007 from fH - fL alone (scratch
phase-response deck, ideal bias voltages, earlier bias currents, typical, schematic). The largest gain comes when a
ring node starts to rise while its input is still in the window in which both cores of the stage conduct. Most
likely the nmos path is then limited by its core and the pmos path by its starving devices, so the added fH current
acts on one side only. The window is set by the device thresholds and the slope of the ring node, so it takes about
the same share of a state at any current.

This is not fixed in the first cut. The restored stage of sro-restored-stage.md made it worse, and bias decoupling
(sro-bias-decoupling.md) adds a slow node of its own.
