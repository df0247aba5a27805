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

RESULTS_TABLE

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
