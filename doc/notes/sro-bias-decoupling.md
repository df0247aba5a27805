# Decoupling capacitors on the bias lines

Each sw edge kicks the four bias lines through the starving devices, by 40 to 60 mV peak to peak on vbhn and vbhp
in the first `sro` (scratch duty screen, typical, schematic). A 8u/4u MOS capacitor on each line inside the cell
(about 350 fF) cut the ripple to 4 to 8 mV, but the mean frequency at duty 0.5 moved from 0.3% above to 2.1% below
the line through the duty 0.1 and 0.9 points (same screen, 0.5 us window).

With the capacitor the time constant of the line is about 6 ns (estimated from the master's gm), close to the 5 ns
period of sw, so its mean shift follows the duty and bends the transfer. Without it the line recovers within about a
nanosecond, and most of each kick adds a fixed error per edge, which only shifts the line. The capacitors were removed. The bias cell should not add decoupling on these four lines
either, unless it is large enough (several pF) to hold the line over many periods.
