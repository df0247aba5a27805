# Stage with a restored edge

To shorten the window in which both cores of a stage conduct, each ring node was followed by two small inverters
that drove the next stage's cores with a sharp edge. The ramp of a stage is then no longer part of the ring's phase
once the inverters have switched and before the next ramp has started. An sw pulse that falls into that gap does
nothing. The advance of the ring for a 0.2 ns pulse varied from 0.006 to 0.020 cycle with the ring's phase, against
0.009 to 0.016 cycle for the plain starved stage (scratch phase-response deck, ideal bias voltages, typical,
schematic), and the supply current was 5.3 uA at 22 MHz. The restored stage was dropped.
