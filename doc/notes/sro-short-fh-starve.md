# Short fH − fL starving devices

Each SRO stage adds its fH − fL current through a switch at the core's drain and a starving device whose drain
sits on the ring node. That starving device was 0.65u/1u (pmos) and 0.325u/1u (nmos), a copy of its master, and its
channel lies between the open switch and the ring node. While sw is low the channel fills from the ring node when
the node is high and empties into it when the node is low, and when sw changes it gives or takes charge according
to where the ring is in its cycle. The devices are now 0.17u/0.3u (pmos) and 0.15u/0.5u (nmos), with a thirteenth
and a quarter of the former channel areas. The smaller branches load the ring nodes less, which raised fL from
18.8 to 22.9 MHz and unbalanced the edges at fL, so the fL pmos starving device went from 0.65u to 0.8u. The sizes
keep fH − fL at its former 41 MHz and the rising and falling edges even at both rates.

## Figures

The single-pulse deck runs one SRO on the bias cell at fL and gives it sw pulses every 21 to 26 ns at spread ring
phases. Each pulse's gain in states is fitted by least squares over the tap crossings, with an offset for each of
the ten crossings of a cycle, so that uneven taps do not enter the gains. The static deck holds sw low and then
high for 200 ns each. Alternation is the difference of the even and odd crossing intervals over their sum. All
are scratch decks at typical, on the schematic, with 3 fF on each tap.

| cell | fL, fH (MHz) | alternation at fL, fH | 0.17 ns pulse, gain ± std (states) | 1 ns pulse |
|---|---|---|---|---|
| as drawn before | 18.8, 60.0 | −5.5%, +2.0% | 0.152 ± 0.033 | 0.452 ± 0.070 |
| fH − fL devices 0.2u/0.3u and 0.15u/0.3u | 22.8, 71.6 | −11.6%, −4.6% | 0.119 ± 0.013 | 0.509 ± 0.029 |
| same, pmos 0.15u/0.2u, nmos 0.15u/0.2u | 23.1, 75.9 | −11.8%, +3.0% | | 0.552 ± 0.058 |
| pmos 0.17u/0.3u, nmos 0.15u/0.3u | 22.9, 69.3 | −11.7%, −9.3% | 0.116 ± 0.012 | 0.489 ± 0.021 |
| same, fL pmos 0.55u | 21.4, 68.9 | −20.8%, −12.5% | 0.118 ± 0.016 | 0.501 ± 0.038 |
| same, fL pmos 0.8u, nmos l = 0.5u (the cell) | 24.4, 65.5 | −1.2%, +0.6% | 0.106 ± 0.010 | 0.443 ± 0.014 |

The spread of a pulse's gain follows the channel area, and then the difference between the alternations at fL and
fH. When the fH − fL currents speed the rising and falling edges by different factors, a pulse gains more while
one kind of edge is under way, and the gain varies with the ring's phase over a period of two states.

On the model's own trains (a scratch copy of the trains deck without the sampler bank, fL, fH, the delay and a
quadratic duty term fitted on the trains), the per-clock error fell from 0.033 (A) and 0.041 (B) to 0.020 and
0.019 state rms. An ideal two-rate SRO made of behavioural sources in the same deck reads 0.009 and 0.006.

The model bench at typical (schematic) gives:

| figure | before | cell |
|---|---|---|
| sro_a_error_rms, sro_b_error_rms (states) | 0.041, 0.043 | 0.018, 0.020 |
| sro_switch_trains_s | 397 ps | 322 ps |
| sro_switch_step_s | 240 ps | 234 ps |
| loop_gain | 0.688 | 0.683 |
| sndr_db | 56.6 dB | 59.7 dB |
| sndr_g045_db | 54.2 dB | 58.8 dB |
| sndr_without_sro_error_db | 59.9 dB | 60.9 dB |

At slow_hot the same bench gives:

| figure | before | cell |
|---|---|---|
| sro_a_error_rms, sro_b_error_rms (states) | 0.050, 0.049 | 0.026, 0.028 |
| sro_switch_trains_s | 494 ps | 373 ps |
| loop_gain | 0.546 | 0.533 |
| sndr_db | 55.8 dB | 57.9 dB |
| sndr_g045_db | 53.9 dB | 57.4 dB |
| sndr_without_sro_error_db | 61.1 dB | 60.9 dB |

The sndr row is still missed there by 0.07 dB. At slow_hot the spread of a 1 ns pulse's gain is 0.030 state
against 0.014 at typical (single-pulse deck at slow_hot), and it varies with the ring's phase over a single state.
Cores of 3u and 1.5u cut it to 0.025 but took 10% off fH − fL, so they were not kept.

## Switching delay and duty linearity

Bench `sro_linearity` (schematic) now gives switching delays of 188 ps (sw rising) and 91 ps (sw falling) at
typical, against 73 and 464 ps before, and of 0 and −75 ps at slow_cold, against 245 and 589 ps. The inner duty
points lie −0.23, −0.33 and −0.09% of fH − fL from the line through the duty 0.1 and 0.9 points at typical. At
slow_cold the duty 0.5 point lies 3.7% high, because fL and fH (24.4 and 53.9 MHz) put it at 1.96 states for each
200 MHz sw period, and the ring locks to 2 (sro-duty-pulling.md).

## Tracking of the masters

The fH − fL starving devices are no longer copies of their masters in the bias cell, so the rule of
sro-bias-masters.md holds for the fL devices only. The fH − fL current is now the masters' gate voltage on a short
device, and follows the master current less closely across corners. Bench `sro` (schematic) gives:

| corner | fL (fs) | fH (fs) | fH − fL (fs) |
|---|---|---|---|
| typical | 0.152 | 0.409 | 0.257 |
| slow_hot | 0.159 | 0.371 | 0.213 |
| slow_cold | 0.152 | 0.336 | 0.184 |
| fast_cold | 0.142 | 0.419 | 0.277 |
| fast_hot | 0.132 | 0.411 | 0.279 |

Bench `loopgain` (schematic) gives G·H·Ts² of 0.683 at typical, 0.533 at slow_hot and 0.779 at fast_cold. A master
of the same size as the ring device would restore the tracking, but the bias cell is drawn for the former devices
and was not changed.

One SRO with its bias cell draws 0.7 uA more at fL and 0.1 uA more at fH than before (scratch static deck,
typical, schematic). The loop's power bench was not run.
