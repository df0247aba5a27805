# Scatter of the SRO duty table

With every pulse period equal to the PFD period, the inner points of the SRO duty tables departed from the lines
through their ends by −2.0 to +2.3% of fH − fL, in a zig-zag from one duty to the next (bench `model`, schematic).
SRO A and SRO B disagreed by up to 2.5% at the same duty, on pulses that ended at the same instants. At duty 0.5,
A read −1.98% and B −0.27% at slow_hot, and A +1.84% and B −0.66% at typical.

Two things spread a point. A train of one period locks the ring at a phase of its own (sro-duty-pulling.md), so a
point records that phase rather than what the loop's varying trains see. And each pulse adds 0.05 state rms more or
less than its share (sro-state-error.md), so the mean over the six pulses of a window scatters by about 0.02 state
a pulse, which is 0.9% of fH − fL at the PFD rate. The inner duties now draw each period from a seeded spread of
±30% about the PFD period, with whole periods in each window, which removes the lock. The second spread remains:
at typical A and B read +2.33% and −2.07% at duty 0.5. Narrowing it to 0.2% would take about 25 times as many
pulses a duty, some 25 minutes of one core more a corner (sro-chain-run-time.md).

Taken point by point, the scatter acts in the model as a static nonlinearity, although each pulse's share of it
is already drawn as the SRO's state error. On the measured tables of one run the model's SNDR without the SRO error
was 58.1 dB at typical and 53.0 dB at slow_hot, against 61.5 and 61.0 dB on the lines through the table ends alone.
On the trains deck's own clocks at typical, the measured tables and a least-squares quadratic through their inner
points left the same error, 0.041 to 0.048 state rms, against 0.060 for the line, so the transistors do not tell the
first two apart. The model therefore applies the quadratic through each SRO's inner points (model/README.md). With
it, the same parameter files give 59.5 dB at typical and 61.6 dB at slow_hot without the error (`python3 -m
matcid.model` runs on those files).
