# SRO state error under the loop's pulse trains

Under the model's own UP and DN trains for the −3 dBFS tone, the state that each SRO advances in a clock departs
from that of the ideal two-rate SRO by 0.045 (A) and 0.040 (B) state rms at typical (bench `model`, schematic SROs
in the loop's chain, 90 clocks, doc/results/sro_error.md). A seeded error of 0.02 state rms costs about 1.25 dB of
SNDR and 0.05 breaks the 58 dB row. With the error in the model, sndr_db is 56.5 dB and sndr_g045_db 53.9 dB at
typical, against 60.2 dB without it, so both rows are missed. The other corners are in the results record.

The error belongs to the ring, not to the measurement or to the cells around it. Scratch runs of the trains deck
at typical, on the trains of a first parameter file, with one change at a time and each read at its own fitted
switching delay (schematic), gave these per-clock errors in state rms:

| deck | SRO A | SRO B | per-clock correlation with the first row |
|---|---|---|---|
| as in the bench | 0.046 | 0.037 | |
| reltol = 1e-4, 50 ps maximum step | 0.045 | 0.036 | 0.85, 0.96 |
| without the sampler bank | 0.049 | 0.038 | 0.97, 0.99 |
| without the bank, ideal bias voltages | 0.048 | 0.047 | |
| same, sw from an ideal source | 0.048 | 0.047 | |
| same, read at the ring nodes n0 to n4 | 0.051 | 0.048 | |

The error stays near 0.05 state rms when the sampler bank, the shared bias lines, the PFD output stage and the
isolation buffers are each taken away, so it lies in the ring's own switched stages. It is close to white from
clock to clock: in the bench run the correlations at a lag of one and two clocks lie between −0.24 and 0.12, with a
standard error of about 0.1 over 90 clocks. The clock's duty and the ring's phase at the clock's first pulse, the
inputs of the model's error table, predict 0.019 state rms of it and leave 0.036 and 0.037. A reset pulse alone
(0.17 ns, whose share of fH − fL is 0.07 state) gains from 0.00 to 0.10 state more than that share (5th to 95th
percentile, median 0.05), from one pulse to the next. This is most likely the mechanism of sro-duty-pulling.md.
The fH − fL current reaches the ring only through the stage that is switching, so what a pulse adds depends on
where in that stage's transition it begins and ends, more finely than the tap crossings resolve.

The SRO circuit is not changed here, because the switch of xschem/sro.sch is being reworked for the loop delay on
another branch. The fix belongs in the switched fH − fL path of the stages. A rework can be judged by the
sro_error_rms figure of the model bench, which must come down to about 0.02 state rms to leave the rows their
margin.
