# MATCID

MATCID is a current-input, second-order, continuous-time VCO delta-sigma ADC for the photodiode channel of an
optical-encoder chip, in IHP SG13G2 with 1.2 V sg13_lv devices. It converts 40 uA peak-to-peak of differential
photocurrent straight to bits, with no TIA, at fs = 160 MHz for a 2 MHz band. A pair of current-controlled ring
oscillators (CCOs) integrates the input as phase, a tri-state PFD turns their phase difference into UP and DN
pulses, and two switched ring oscillators (SROs) integrate those pulses again. The SRO phases are sampled every
clock, and an XOR of each new sample with the previous one steers one unit of a current-steering DAC back into the
CCO pair, which shapes DAC mismatch to first order. A sinc3 decimator by 10 turns the codes into 14-bit words at
16 MS/s. doc/datasheet.md is the reference manual.

```
 inp ─► input cascode ─► ring node P ◄─ tail P     CCO P ─┐
 inn ─► input cascode ─► ring node N ◄─ tail N     CCO N ─┴► restorers ► PFD ─UP─► SRO A ─5─┐
                              ▲                                                  ─DN─► SRO B ─5─┤
                              └──── DAC, 10 units of 8 uA, to P or N ◄ XOR ◄ TSPC samplers ◄────┘
                                                        da[4:0], db[4:0] (code d = cB − cA)
```

## Results

The CCO pair is drawn (layout/cco_pair.tcl) and every transistor row of `signoff run signoff/matcid.toml` simulates
its extracted netlist, with the other cells as xschem schematics with estimated wire loads, on the IHP SG13G2
models in ngspice. The model rows run the real-number model with block parameters that the model bench simulates
at the same corner. The figures below come from the clean-clone run of `.ci/run` at commit a1e3d3e, at the five corners of the
specification unless a corner is named. Its verdict for matcid is SIGNOFF OPEN: the two SNDR rows are missed at
the slow corners once the model carries the SRO state error measured on transistors, the loop-gain 1.1 row is out
of reach, and the model-against-transistor row runs outside the sign-off run (signoff/pending, which also lists
the open findings of the design review). Every other row is met. `signoff run signoff/cco_pair.toml` judges the
drawn core alone and gives SIGNOFF PASS. doc/datasheet.md gives every row with its view and run.

| Row | Limit | Result | View and corner |
|---|---|---|---|
| Mean code error after a step, typical | at most 2% FS | 0.62 / 0.86 / 0.86% FS at steps 0 / +0.9 / −0.9 | extracted core, typical |
| Mean code error after +0.9, every corner | at most 2% FS | 0.30 to 1.21% FS | extracted core, worst at fast_hot |
| PFD cycle slips after a step | 0 | 0 in every run | extracted core, all corners |
| Supply power | at most 0.9 mW | 0.45 to 0.47 mW | extracted core, typical |
| CCO centre frequency | 1 to 1.6 fs | 1.186 to 1.351 fs | extracted core, slow_hot to fast_hot |
| CCO pair mismatch | sigma at most 1% | 0.208% over 24 samples | extracted core, typical |
| SRO low frequency | at least 0.06 fs | 0.132 to 0.159 fs | schematic, worst at fast_hot |
| SRO high frequency | at most 0.47 fs | 0.336 to 0.419 fs | schematic, worst at fast_cold |
| Loop gain G·H·Ts² | 0.45 to 1.1 | 0.479 (slow_cold) to 0.779 (fast_cold), 0.683 at typical | block tables, extracted core |
| Input noise of tails and DAC at 1 MHz | at most 6 pA/rtHz | 5.07 pA/rtHz | extracted core, slow_hot |
| SNDR at −3 dBFS in 2 MHz | at least 58 dB | 53.6 (slow_cold) to 60.3 dB; missed at slow_cold and slow_hot (57.9) | model with the measured SRO state error |
| SNDR with g = 0.45 | at least 58 dB | 53.6 (slow_cold) to 58.8 dB; missed at slow_cold, slow_hot and fast_cold | model with the measured SRO state error |
| SNDR with g = 1.1 | at least 58 dB | 15.0 to 30.7 dB, out of reach (PFD edges lost) | model |
| Model against transistors, DC | at most 1% FS | 0.41% FS, by `make agreement`, on an earlier circuit | model and extracted core, typical |
| Drawn core mismatch (cco_pair configuration) | sigma at most 1% | 0.238%, 24 samples | extracted core, typical |
| Decimator bench and reset test | 0 failures, 0 unknown outputs | 0 and 0 | RTL in Icarus, driven by the model's bits |
| Decimator setup, hold, routing | slack at least 0, no violation | 0.423 ns, 0.158 ns, 0 | stock OpenROAD flow, slow and fast corners |

The model bench measures each SRO's state error on the transistor SROs under the model's own pulse trains for the
tone, and the model carries it. It is 0.018 and 0.020 state rms at typical and 0.035 and 0.045 at slow_cold (SRO A
and B). Without it the model gives 59.1 (slow_cold) to 60.9 dB of SNDR, so the rows are missed by the SRO.

The mean of 64 codes moves in steps of 1/64 of a code, about 0.63% FS, so the code error of a run changes by that
much when one more or one fewer unit falls in the window (design review R8).

The project's own benches, recorded in doc/results/ by the make targets named there, on the schematic unless the
extracted core is named:

| Bench | Figure | Plan or target | Where |
|---|---|---|---|
| Whole-loop delay by stage (make delay) | 0.296, 0.340 and 0.265 Ts; CCO tap to da 1.08, 1.35 and 0.80 ns; DAC to CCO 0.77 to 0.86 ns | at most 0.3 Ts, missed at slow_cold | typical, slow_cold, fast_hot |
| Input path headroom (make headroom) | sink 72, input cascode 60 and tail cascode 64 mV above saturation at the least; DAC cascode 73 mV below it at slow_hot | at least 50 mV on the input path | five corners |
| Block benches at the crossed corners (make crossed) | every row met at every crossing: cco centre 1.20 to 1.43 fs, SRO fL at least 0.111 fs and fH at most 0.402 fs, g 0.62 to 0.81; input path at least 60 mV above saturation, DAC cascode 3 mV below it at ss_fast_passives; PFD without a slip to ±0.95 cycle but not ±0.97 at three crossings; samplers and XORs without error, clock to da 226 to 549 ps; HD3 not run there | rows of the specification | crossings, doc/results/crossed.md |
| Loop steps at several instants (make steps) | no slip at any of 16 instants; widest pulse 0.78 to 0.86 cycle at slow_cold and 0.68 to 0.80 at typical; code error at most 1.27% FS (slow_cold) and 1.49% FS (typical) | no slip, widest pulse at most 0.8 cycle: missed at six slow_cold instants and one typical instant | extracted core, slow_cold and typical |
| Loop on mismatch samples (make mismatch) | samples 2 and 4: no slip, code error 0.16 to 1.03% FS at ±0.9; samples 1 and 3 found no operating point (doc/notes/loop-mismatch-operating-point.md) | within 2% FS | extracted core, typical |
| SRO duty linearity, 200 MHz sw trains (make sro-linearity) | 1.05, 2.11 and 0.97%, from the deck's printout; the run is recorded as failed because the deck printed its measures once per duty, which the recorder refuses (deck mended since, not rerun) | 0.5%, missed | typical, slow_cold, fast_hot |
| Open-loop polarity (make polarity) | inp current moves CCO P by −5.68 MHz, a unit by +21.5 MHz; first cut, not rerun | d = cB − cA | typical |
| Input-stage HD3, 596 kHz at −3 dBFS (make hd3) | −72.4 dBc typical, −71.6 dBc slow_hot; first cut, not rerun | at most −68 dBc | typical, slow_hot |
| PFD transfer at 200 MHz (make pfd) | no slip to ±0.95 cycle, reset 166 / 259 / 118 ps; cell unchanged since | range 0.97 cycle, met at typical and fast_hot only | typical, slow_cold, fast_hot |
| Samplers, XORs and clock buffer (make logic) | no sampling error, clock to da 332 / 563 / 232 ps; cells unchanged since | | typical, slow_cold, fast_hot |

The misses against the plan are discussed in doc/design_note.md, doc/design_review.rst (F2, F3) and doc/notes/.

## Use

The main job builds the netlists from the xschem sources and runs the whole modulator on transistors at the
typical corner, stepping the input to +90% of full scale, and prints its figures:

    make loop

The test command builds everything from source, runs the unit tests of the measurements, runs `signoff run` on
every configuration in signoff/, and prints the open items:

    make test

The review benches are make targets whose results are written to doc/results/: `make polarity`, `make hd3`,
`make sro-linearity`, `make delay`, `make pfd`, `make logic`, `make headroom`, `make power`, or all of them with
`make review`. Longer ones are kept apart: `make steps` (the loop at eight step instants at slow_cold and four at
typical), `make mismatch` (the loop on four fixed-seed mismatch samples), `make crossed` (the block benches at the
crossings of the supply, temperature and passive ranges), `make agreement` (the model against the transistor loop
at five dc inputs), `make slips` (model slips over 400 step instants at every corner), `make tone` (a −3 dBFS tone
through the transistor loop for 2048 clocks beside the model, some four hours of one core), `make tone-integration`
(the same tone over 1024 clocks at four integration settings) and `make dac-codes` (the DAC on the real bias and
CCO pair under the model's codes of that tone). `make layout` builds the
drawn core under build/layout/ and `make layout-png` redraws doc/cco_pair_layout.png from it. `make datasheet`
draws the datasheet's plots in doc/plots/ from the model and loop runs of the last `make test`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation, with the IHP SG13G2 models under `$PDK_ROOT/ihp-sg13g2` |
| xschem 3.4 | netlists of the leaf cells, with the kit's xschemrc |
| Magic 8.3 | builds the drawn core from layout/cco_pair.tcl with the kit's device generators; signoff also uses it, with netgen, for extraction and LVS |
| KLayout | adds the resistor marker layer to the core's GDS, draws doc/cco_pair_layout.png, and runs the kit's DRC deck for signoff |
| Verilator | builds the real-number model (model/matcid_model.sv) that the model, agreement and decimator benches run |
| Icarus Verilog | the decimator's self-checking and reset testbenches |
| Yosys and the OpenROAD flow scripts (`$FLOW_HOME`) | the decimator through the stock flow on ihp-sg13g2 (flow/run.sh) |
| Python 3 with NumPy, pytest and matplotlib | the measurements in `matcid/` and their tests in `tests/`; matplotlib draws the datasheet plots |

.ci/run installs pytest, NumPy and matplotlib, checks that the tools above are present, and runs `make test` from a
clean build.

## Contents

| Path | Contents |
|---|---|
| xschem/ | leaf cells: bias, cco_pair, ring_restore, pfd, sro, tspc_dff, xor2, clk_buf, dac_unit |
| spice/ | levels above the leaf cells: dac, sampler_bank, matcid |
| layout/ | the Magic script of the drawn core, and the KLayout scripts that finish and draw its GDS |
| benches/ | ngspice decks of the sign-off rows, of the review benches (benches/review.toml, and benches/loop_review.toml for the whole-loop records on the extracted core) and of the crossed corners (benches/crossed.toml) |
| matcid/ | measurements on the decks' waveforms (edges, slips, codes, pulses, frequency, power, noise, loop gain), the block benches of the model (blocks.py), the model's runner, SNDR and NTF, the agreement bench and the datasheet plots |
| model/ | the real-number model and its block decks (model/blocks/) |
| rtl/ | the sinc3 decimator and its Icarus testbenches |
| flow/ | the decimator's stock-flow script, configuration and constraints |
| tests/ | unit tests of the measurements, their input cases, and the planted faults (tests/faults/) |
| signoff/ | the configurations of the modulator and of the drawn core, the locked limits and the list of open items (signoff/pending) |
| doc/ | datasheet and its plots, design review, design note, notes on design failures, recorded bench results |
