# PFD range lost to the output fall

With the arm node discharged whenever the clock and the output are both high, an edge of the leading input that
arrived before its output had fallen at the end of the reset was taken as part of the old pulse. The range then
ended at the lagging edge plus the delay and the whole reset, about 230 ps at typical, and the PFD slipped at an
offset of 0.95 at slow_cold, where duty read 0.050 in place of -0.95 (scratch PFD deck, slow_cold, schematic).

The disarm stack now shares the foot that the reset cuts, so an edge that arrives after rstb has fallen is kept and
sets its side when rstb rises.
