# SRO switching delay under the loop's trains

The switching delay from a single static step of the duty deck (72 ns at one rate, then the other) is 248 ps
rising and 233 ps falling at the taps at typical (bench `model`, schematic). The single-SRO deck that it replaces
gave 548 ps on average, from a rise after 150 ns low and a fall after 70 ns high. Neither is the delay that the loop's own trains see. Read against
the ideal two-rate SRO on the model's trains, the per-clock state error is least at a delay of 424 ps. At the step's
240 ps it was 0.055 and 0.052 state rms, and at 424 ps it is 0.045 and 0.040. Counted as noise, the difference
would have cost the model's SNDR about 1.3 dB that the transistors do not lose. Counted as delay, it lengthens the
model's loop delay from 0.261 to 0.291 Ts.

A static step does not leave the switched nodes and the bias lines in the state that pulses every 5 ns keep them
in. In the duty deck both SROs also switch at the step, in opposite directions, on the same bias lines. The model
bench therefore fits the delay on the trains (sro_switch_trains_s) and gives it to the model's SROs in place of the
step's (sro_switch_step_s). The step's delay still places the deck's sw ahead of the model's switching instants and
enters the loop-gain and agreement benches' block parameters.
