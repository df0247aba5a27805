# MATCID

MATCID is a current-input, second-order, continuous-time VCO delta-sigma ADC for the photodiode channel of an
optical-encoder chip, in IHP SG13G2 with 1.2 V sg13_lv devices. It converts 40 uA peak-to-peak of differential
photocurrent straight to bits, with no TIA, at fs = 160 MHz for a 2 MHz band. A pair of current-controlled ring
oscillators (CCOs) integrates the input as phase, a tri-state PFD turns their phase difference into UP and DN
pulses, and two switched ring oscillators (SROs) integrate those pulses again. The SRO phases are sampled every
clock, and an XOR of each new sample with the previous one steers one unit of a current-steering DAC back into the
CCO pair, which shapes DAC mismatch to first order. A sinc3 decimator by 10 will follow the modulator.

```
 inp ─► input cascode ─► ring node P ◄─ tail P     CCO P ─┐
 inn ─► input cascode ─► ring node N ◄─ tail N     CCO N ─┴► restorers ► PFD ─UP─► SRO A ─5─┐
                              ▲                                                  ─DN─► SRO B ─5─┤
                              └──── DAC, 10 units of 8 uA, to P or N ◄ XOR ◄ TSPC samplers ◄────┘
                                                        da[4:0], db[4:0] (code d = cB − cA)
```

## Results

Every figure below is from the schematic view (xschem netlists with estimated wire loads, no layout), simulated
with ngspice on the IHP SG13G2 models. The rows of the specification come from one `signoff run
signoff/matcid.toml`, at the five corners of the specification unless a corner is named. The verdict of that run
is SIGNOFF OPEN, because the model, the decimator, the layout and the planted faults are not built yet
(signoff/pending).

| Row | Limit | Result | Where |
|---|---|---|---|
| Mean code error after a step (loop) | at most 2% FS | 0.61 / 1.15 / 1.15% FS at steps 0 / +0.9 / −0.9, typical; 0.03 to 1.15% FS at +0.9 over the corners | worst at typical |
| PFD cycle slips after a step (loop) | 0 | 0 in all seven runs | all corners |
| Supply power (loop) | at most 0.9 mW | 0.43 to 0.45 mW | typical |
| CCO centre frequency (cco) | 1 to 1.6 fs | 1.139 to 1.387 fs (182 to 222 MHz) | slow_cold to fast_hot |
| CCO pair mismatch (cco) | sigma at most 1% | 0.353%, 24 fixed-seed samples | typical |
| SRO low frequency (sro) | at least 0.06 fs | 0.108 to 0.120 fs | worst at fast_hot |
| SRO high frequency (sro) | at most 0.47 fs | 0.323 to 0.395 fs | worst at fast_cold |
| Loop gain G·H·Ts² (loopgain) | 0.45 to 1.1 | 0.552 to 0.797, 0.703 at typical | slow_hot to fast_cold |
| Input noise of tails and DAC at 1 MHz (noise) | at most 6 pA/rtHz | 3.20 pA/rtHz; ideal-ring estimate of the pair 5.16 pA/rtHz | slow_hot |
| SNDR rows and model agreement | | not built (model pending) | |
| Decimator rows | | not built (decimator pending) | |

The mean of 64 codes moves in steps of 1/64 of a code, about 0.63% FS, so the code error of a run changes by that
much when one more or one fewer unit falls in the window (design review R8).

The project's own review benches, recorded in doc/results/ by the make targets named there:

| Bench | Figure | Plan or target | Where |
|---|---|---|---|
| Open-loop polarity (make polarity) | inp current moves CCO P by −5.68 MHz, a unit moves it by +21.5 MHz, sign chain holds | d = cB − cA | typical |
| Input-stage HD3, 596 kHz at −3 dBFS (make hd3) | −72.4 dBc typical, −71.6 dBc slow_hot | at most −68 dBc | typical, slow_hot |
| SRO duty linearity, 200 MHz sw trains (make sro-linearity) | 1.02 to 1.19% | 0.5%, missed | typical, slow_cold, fast_hot |
| Whole-loop delay (make delay and the logic and SRO benches) | about 3 ns, 0.5 Ts | 0.3 Ts, missed | typical |
| PFD transfer at 200 MHz (make pfd) | no slip to ±0.95 cycle, linearity 0.20 / 0.86 / 0.14%, reset 166 / 259 / 118 ps, full-swing pulses | range 0.97 cycle, met at typical and fast_hot only | typical, slow_cold, fast_hot |
| Samplers, XORs and clock buffer (make logic) | no sampling error, clock to da 332 / 563 / 232 ps, da to dab skew 17 / 27 / 13 ps | | typical, slow_cold, fast_hot |
| Loop gain spread | 0.552 to 0.797 | design target 0.55 to 0.75, missed at fast_cold | loopgain bench |
| Loop run time | 11 minutes a corner on one thread | 5 minutes, missed | typical |

The misses against the plan are discussed in doc/design_review.rst (R4, R5) and doc/notes/.

## Use

The main job builds the netlists from the xschem sources and runs the whole modulator on transistors at the
typical corner, stepping the input to +90% of full scale, and prints its figures:

    make loop

The test command builds everything from source, runs the unit tests of the measurements, runs `signoff run` on
every configuration in signoff/, and prints the open items:

    make test

The review benches are make targets whose results are written to doc/results/: `make polarity`, `make hd3`,
`make sro-linearity`, `make delay`, `make pfd`, `make logic`, or all of them with `make review`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation, with the IHP SG13G2 models under `$PDK_ROOT/ihp-sg13g2` |
| xschem 3.4 | netlists of the leaf cells, with the kit's xschemrc |
| Python 3 with NumPy and pytest | the measurements in `matcid/` and their tests in `tests/` |

.ci/run installs pytest and runs `make test` from a clean build.

## Contents

| Path | Contents |
|---|---|
| xschem/ | leaf cells: bias, cco_pair, ring_restore, pfd, sro, tspc_dff, xor2, clk_buf, dac_unit |
| spice/ | levels above the leaf cells: dac, sampler_bank, matcid |
| benches/ | ngspice decks of the sign-off rows and of the review benches (benches/review.toml) |
| matcid/ | measurements on the decks' waveforms: edges, slips, codes, frequency, power, noise, loop gain |
| signoff/ | the configuration, the locked limits and the list of open items (signoff/pending) |
| doc/ | design review, design note, notes on design failures, recorded bench results |
