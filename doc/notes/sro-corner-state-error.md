# SRO state error at the five corners

The SRO of sro-short-fh-starve.md (fH − fL starving devices 0.17u/0.3u pmos and 0.15u/0.5u nmos, fL pmos 0.8u,
cores 2u and 1u) meets both SNDR rows at typical and fast_hot only. Bench `model` (schematic, one run per corner)
gives:

| corner | sndr_db | sndr_g045_db | sro_a, sro_b error (state rms) | loop_gain | lost_edges_steps | widest_pfd_cycles_steps |
|---|---|---|---|---|---|---|
| typical | 59.73 | 58.82 | 0.018, 0.020 | 0.683 | 1 | 0.960 |
| slow_hot | 57.93 | 57.42 | 0.026, 0.028 | 0.533 | 9 | 0.962 |
| slow_cold | 53.65 | 53.64 | 0.035, 0.045 | 0.479 | 19 | 0.964 |
| fast_cold | 60.29 | 57.88 | 0.020, 0.016 | 0.779 | 0 | 0.881 |
| fast_hot | 59.45 | 58.04 | 0.021, 0.022 | 0.759 | 0 | 0.885 |

| corner | sndr_without_sro_error_db | sro_switch_trains_s | sro_switch_step_s |
|---|---|---|---|
| typical | 60.91 | 322 ps | 234 ps |
| slow_hot | 60.95 | 373 ps | 224 ps |
| slow_cold | 59.06 | 378 ps | 287 ps |
| fast_cold | 59.68 | 252 ps | 161 ps |
| fast_hot | 60.76 | 255 ps | 143 ps |

The sndr row is missed at slow_hot and slow_cold, and the sndr_gain_low row at slow_hot, slow_cold and fast_cold.
Slow_cold is furthest off. Its error costs 5.4 dB, and without the error it is still 1.9 dB below slow_hot, with 19
edges lost after the steps.

## Single-pulse spread by corner

The single-pulse deck of sro-short-fh-starve.md was run with 1 ns pulses at 60 spread ring phases, with the bias
cell and supply of each corner, 1.08 V at both slow corners (scratch deck, schematic). The spread is the standard
deviation of a pulse's gain over its mean. Alternation is taken from the static deck at fL and at fH.

| corner | alternation at fL, fH | 1 ns pulse, gain ± std (states) | spread |
|---|---|---|---|
| typical | −1.2%, +0.6% | 0.443 ± 0.014 | 3.1% |
| slow_hot | −1.7%, −1.8% | 0.366 ± 0.030 | 8.2% |
| slow_cold | −6.7%, +3.0% | 0.310 ± 0.045 | 14.3% |

Two effects add at the slow corners. The first is the difference between the alternations at fL and at fH, which
moves with temperature: −0.1 points at slow_hot, +1.8 at typical and +9.7 at slow_cold. At slow_cold the fL edges
lean one way and the fH edges the other, so the gain of a pulse varies with the ring's phase over two states. The
second is a floor of about 8% that remains at slow_hot with even edges. It belongs to the switched path. With ideal
switches (2 kΩ, no charge and no junctions) in place of the fH − fL switches the spread at slow_hot is 5.6%, and
7.7% with 10 kΩ ideal switches. Wider real switches raise it (0.3u and 0.3u give 9.8% at slow_hot and 17.3% at
slow_cold). Most likely the charge held by the switch and by the node between switch and starving device, which
depends on the ring's phase when sw changes, outweighs the switch's resistance.

The sizes of the fH − fL devices set how the fH alternation tracks temperature. With the fL pmos fixed, the
difference of the alternations (fH minus fL, in points) is:

| fH − fL pmos | fH − fL nmos | slow_cold | slow_hot |
|---|---|---|---|
| 0.15u/0.2u | 0.15u/0.3u | +14.3 | +0.4 |
| 0.15u/0.2u | 0.24u/0.8u | +8.2 | +4.7 |
| 0.17u/0.3u | 0.15u/0.3u | +8.5 | −7.2 |
| 0.17u/0.3u (the cell) | 0.15u/0.5u (the cell) | +9.7 | −0.1 |
| 0.17u/0.3u | 0.24u/0.8u | +2.3 | −2.9 |
| 0.283u/0.5u | 0.15u/0.3u | +12.7 | −4.6 |
| 0.283u/0.5u | 0.24u/0.8u | +6.6 | −0.2 |

A long fH − fL nmos keeps the two slow corners closest. Widening the fL pmos by 0.1u moves the difference by about
−3.8 points at both.

## Changes that were tried and not kept

Each was judged at slow_hot with bench `model` (schematic) against the cell's 0.026 and 0.028 state rms, 57.93 and
57.42 dB, and switching delays of 373 ps (trains) and 224 ps (step).

| change | 1 ns spread (scratch, schematic) |
|---|---|
| A: fL pmos 0.97u, fH − fL pmos 0.15u/0.2u, nmos 0.24u/0.8u | 7.5% slow_cold, 8.4% slow_hot, 2.9% typical |
| B: cores 3u and 1.5u, fH − fL pmos 0.19u/0.3u, nmos 0.17u/0.5u | 7.2% slow_hot (0.0255 state) |
| C: fL pmos 0.92u, fH − fL pmos 0.15u/0.2u, nmos 0.2u/0.65u | 8.8% slow_cold, 7.8% slow_hot |

| change, corner | sro_a, sro_b error | sndr_db, sndr_g045_db | loop_gain | lost_edges_steps | trains, step delay |
|---|---|---|---|---|---|
| A, slow_hot | 0.029, 0.030 | 57.74, 56.34 | 0.570 | 6 | 408 ps, 340 ps |
| A, slow_cold | 0.033, 0.029 | 57.02, 56.84 | 0.544 | 3 | 395 ps, 253 ps |
| B, slow_hot | 0.027, 0.025 | 56.91, 56.61 | 0.519 | 6 | 441 ps, 267 ps |
| C, slow_hot | 0.030, 0.026 | 57.79, 56.99 | 0.576 | 2 | 316 ps, 240 ps |
| C, slow_cold | 0.033, 0.030 | 56.34, 55.92 | 0.538 | 0 | 429 ps, 153 ps |
| C, typical | 0.031, 0.031 | 58.27, 55.83 | 0.752 | 0 | 263 ps, 216 ps |

A evens the edges at slow_cold and halves the single-pulse spread there. At slow_cold it raises the rows by 3.4
and 3.2 dB and loses 3 edges after the steps instead of 19, and its step delay is shorter than the cell's (253
against 287 ps), though the trains delay is 17 ps longer. At slow_hot, however, its error under the loop's trains
rose, both rows fell, and its long nmos switches 35 ps (trains) and 116 ps (step) later than the cell's. B cut
the single-pulse spread at slow_hot by 15%, but the error under the trains stayed where it was and the wider cores
slowed the switching. C lies between the cell and A. At slow_hot it switches faster under the trains than the cell
(316 against 373 ps) and loses fewer edges, but its step delay is 16 ps longer and the rows fall by 0.14 and
0.43 dB. At slow_cold it raises the rows by 2.7 and 2.3 dB and loses no edges, but its trains delay is 51 ps longer
than the cell's. At typical its error under the trains is 0.031 state rms against the cell's 0.018 and 0.020, and
sndr_g045_db falls to 55.83 dB, although its single-pulse spread there was not measured. None of the three holds
slow_hot or the cell's switching delay, so none was kept, and none was run at the fast corners. The single-pulse
spread alone does not predict the error under the trains.

These were tried in the single-pulse deck only, at slow_hot:

| change | spread | fH − fL |
|---|---|---|
| switch next to the ring node, starving device next to the core's drain | 8.4% | 34.2 MHz (34.0 in the cell) |
| fH − fL switches 0.3u and 0.3u | 9.8% | 34.7 MHz |
| fH − fL pmos switch 0.25u | 10.8% | |
| cores 2.5u and 1.25u | 8.0% | 32.5 MHz |
| cores 8u and 4u | 8.4% | fL 11.7 MHz |

## Open

Both rows are still missed at slow_hot and slow_cold, and sndr_gain_low at fast_cold (by 0.12 dB). A stage that
meets them must remove the floor of the switched path at the low supply, not only even the edges. The ideal
switches suggest the direction: a switched path with no node whose charge depends on the ring's phase when sw
changes, and a lower series resistance. A long fH − fL nmos (A, C) is the one change found that recovers most of
slow_cold, but it needs a faster switched path to stay within the switching delay, and C raises the error at
typical by half. A and C also raise fH − fL by 7 to 12% (static deck), so fH at fast_cold (0.419 fs in the cell)
must be checked against 0.47 fs with bench `sro`. Bench `sro` and bench `loopgain` were not run for the changes
above, because none was kept.
