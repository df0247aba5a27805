# Changes to the SRO stage that left the state error

Before the channel charge of the fH − fL starving devices was found to set the state error (sro-short-fh-starve.md),
these changes were each made alone to the stage as then drawn. None moved the per-clock error under the model's
trains by more than the spread between the two SROs (scratch trains deck without the sampler bank, fL, fH, the
delay and a quadratic duty term fitted on the trains, typical, schematic).

| change | SRO A, SRO B (state rms) |
|---|---|
| none | 0.033, 0.041 |
| ideal switches (no channel or overlap charge) in place of the fH − fL switches | 0.042, 0.032 |
| fH − fL path replaced by a current source of 2.6 times the fL starving device's own current while sw is high | 0.040, 0.043 |
| fH − fL starving devices on vblp and vbln, 2.64 and 2.55 times as wide as the fL ones | 0.040, 0.039 |
| cores 4u (pmos) and 2u (nmos) | 0.041, 0.035 |
| isolation buffer without its starving devices | 0.041, 0.038 |

The ideal switches show that the switches' own charge is not the cause. The scaled current source gave fH/fL = 2.25
for a current ratio of 3.6, because the core's drain still charges and discharges through the fL device alone, so
it is no ideal reference for this stage. The wider fH − fL devices on the fL lines keep the long channels, which
hold the charge that mattered.
