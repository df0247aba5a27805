# MATCID datasheet

MATCID converts the differential current of a pair of photodiodes into a stream of 11-level codes at 160 MS/s, and
its sinc3 decimator turns that stream into 14-bit words at 16 MS/s. The modulator is a second-order,
continuous-time VCO delta-sigma loop in IHP SG13G2 on 1.2 V sg13_lv devices. Each photodiode drives the source of a
common-gate cascode whose drain is the node of a current-starved ring oscillator (CCO), so the two CCO phases
integrate the input current with no amplifier in front. A tri-state PFD turns the CCO phase difference into UP and
DN pulses, each of which switches a five-stage ring (SRO) between a low and a high frequency. The SRO phases are
sampled at every rising clock edge, and the XOR of each stage's new and previous sample steers one of ten DAC units
of about 8 uA to the CCO pair. The code is d = cB − cA, the number of stages of SRO B that toggled less those of
SRO A, from −5 to +5.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.2 V analog: CCO pair, SROs, DAC, bias |
| vddd | supply | 1.2 V digital: restorers, PFD, samplers, XORs, clock buffer |
| vss | ground | common ground |
| inp, inn | input | photodiode cathodes; each pin sinks its photocurrent |
| iref | input | 10 uA bias reference, sunk from a diode-connected PMOS |
| clk | input | 160 MHz sample clock |
| da[4:0], db[4:0] | output | XOR outputs of sides A and B, one bit per DAC unit, settled within 0.57 ns of the rising clock edge |

The decimator `sinc3_dec` (rtl/sinc3_dec.sv) takes da and db.

| Port | Direction | Function |
|---|---|---|
| clk | input | the modulator's 160 MHz clock |
| rst | input | synchronous reset, active high; every register clears |
| da[4:0], db[4:0] | input | captured on the falling clock edge |
| dout[13:0] | output | signed output, 1000 · mean(d) over the sinc3 window |
| valid | output | asserted for one clock with each new dout, 16 MS/s |

## Operating conditions

| Parameter | Range |
|---|---|
| vdd, vddd | 1.08 to 1.32 V |
| Temperature | −40 to 85 °C |
| iref | 10 uA |
| Clock | 160 MHz (Ts = 6.25 ns) |
| Photodiode (bench model) | current source, 5 pF and 100 MOhm from each input to vss |
| Photocurrent | Icm ± 10 uA on each input (12 uA common mode in the benches), so Iin = Ip − In within ±20 uA (40 uA peak-to-peak full scale) |
| Signal band | 2 MHz (oversampling ratio 40) |

## Transfer

The mean code is Iin / (2 Iu), with Iu the corner's own DAC unit current, so full scale (Iin = ±20 uA) is about
±1.26 codes at 7.96 uA. The decimator's DC gain is 1000, so dout reads 1000 · Iin / (2 Iu). The offset is
not trimmed.

## Performance

Each row of the specification is listed with the view it was judged on. "Extracted" means that the drawn CCO pair
was simulated from its extracted netlist, with every other cell as an xschem schematic with estimated wire loads.
The model rows run the real-number model (model/matcid_model.sv) with block parameters that the model bench
simulates at the same corner, on the same netlists. Unless another run is named, the figures come from the
clean-clone run of `.ci/run` at commit a1e3d3e (`signoff run signoff/matcid.toml` and
`signoff run signoff/cco_pair.toml`), at the five corners of the specification.

| Row | Limit | Result | View | Run |
|---|---|---|---|---|
| Mean code error after steps to 0, +0.9 and −0.9 FS, typical | at most 2% FS | 0.62, 0.86 and 0.86% FS | extracted core | bench loop |
| Mean code error after a step to +0.9 FS, every corner | at most 2% FS | 0.30 (slow_hot) to 1.21% FS (fast_hot) | extracted core | bench loop |
| PFD cycle slips after those steps | 0 | 0 in all seven runs | extracted core | bench loop |
| Supply power, decimator excluded, typical | at most 0.9 mW | 0.454 to 0.466 mW | extracted core | bench loop |
| CCO centre frequency | 1 to 1.6 fs | 1.186 (slow_hot) to 1.351 fs (fast_hot) | extracted core | bench cco |
| CCO pair mismatch, sigma of 24 samples | at most 1% | 0.208% | extracted core | bench cco |
| SRO low frequency | at least 0.06 fs | 0.132 (fast_hot) to 0.159 fs | schematic | bench sro |
| SRO high frequency | at most 0.47 fs | 0.336 to 0.419 fs (fast_cold) | schematic | bench sro |
| Loop gain G·H·Ts² | 0.45 to 1.1 | 0.479 (slow_cold) to 0.779 (fast_cold), 0.683 typical | extracted core, block tables | bench loopgain |
| Input noise of tails and DAC at 1 MHz, slow_hot | at most 6 pA/rtHz | 5.07 pA/rtHz | extracted core | bench noise |
| SNDR in 2 MHz at −3 dBFS | at least 58 dB | 53.6 (slow_cold), 57.9 (slow_hot), 59.4 to 60.3 dB at the other corners: missed | model, block parameters and SRO state error of each corner | bench model |
| SNDR with g = 0.45 by Kcco | at least 58 dB | 53.6 (slow_cold), 57.4 (slow_hot), 57.9 (fast_cold), 58.0 and 58.8 dB: missed | model | bench model |
| SNDR with g = 1.1 by Kcco | at least 58 dB | 15.0 (slow_hot) to 30.7 dB: out of reach | model | bench model |
| SNDR stretch goal | at least 62 dB | 53.6 to 60.3 dB: missed | model | bench model |
| Model against transistors, DC transfer, typical | at most 1% FS | 0.41% FS, on the SRO before its fH − fL devices were shortened | model and extracted core | make agreement (outside the sign-off run) |
| Drawn core mismatch (configuration cco_pair) | at most 1% | 0.238%, 24 samples | extracted core | bench core |
| Decimator bench failures | 0 | 0 (299 outputs from the model's own bits, 298 synthetic) | RTL, Icarus | bench decimator |
| Decimator outputs unknown after reset | 0 | 0 | RTL, Icarus | bench decimator |
| Decimator setup slack, slow and fast, 5% derate | at least 0 | 0.423 ns | routed netlist | bench flow |
| Decimator hold slack | at least 0 | 0.158 ns | routed netlist | bench flow |
| Decimator routing violations | 0 | 0 | routed layout | bench flow |

## SRO state error

The model bench drives the transistor SRO pair, in the loop's chain with its switch drivers, isolation buffers,
samplers and XORs and on the shared bias lines, from the UP and DN trains that the model produces for the −3 dBFS
tone at that corner. Each clock's state advance is compared with that of the ideal two-rate SRO on the same trains,
and the model carries the difference as a table in the clock's duty and the ring's phase with a seeded residual
(model/README.md). Every SNDR row includes it.

| Corner | SRO A (state rms) | SRO B (state rms) | SNDR with it (dB) | SNDR without it (dB) |
|---|---|---|---|---|
| typical | 0.018 | 0.020 | 59.7 | 60.9 |
| slow_hot | 0.026 | 0.028 | 57.9 | 60.9 |
| slow_cold | 0.035 | 0.045 | 53.6 | 59.1 |
| fast_cold | 0.020 | 0.016 | 60.3 | 59.7 |
| fast_hot | 0.021 | 0.022 | 59.4 | 60.8 |

An error of 0.02 state rms costs about 1.2 dB. At the slow corners the switched fH − fL path of the stages still
trades charge with the ring node, so what one sw pulse adds depends on where the ring is in its cycle
(doc/notes/sro-corner-state-error.md).

The model bench also prints a second SNDR figure with an estimate of the ring pair's phase noise and the input
sinks added to the input noise. It gives 54.4 (slow_cold) to 57.9 dB. It is an estimate and gates nothing.

At typical the model's tone comes out at −3.08 dBFS with HD3 at −74.7 dBc (−67.5 dBc at slow_cold), and its
widest PFD pulse is 0.83 cycle. The loop delay that the block benches measure is 0.223 (fast_cold) to 0.414 Ts
(slow_hot).

The mean of 64 codes moves in steps of 1/64 of a code, about 0.63% FS, so the code error of one run changes by
that much when one more or one fewer unit falls inside the window.

## Offset

The offset is not trimmed. Over 24 fixed-seed mismatch samples of the extracted pair the P−N frequency mismatch
is 0.208% sigma (bench cco). At the typical centre of 194.3 MHz and a pair gain of 2.66 MHz per uA of Iin
(Kcco of 2.685 MHz/uA from the block tables, times the input gain of 0.99), that is 0.15 uA or 0.38% FS sigma of
input offset. Three sigma of offset plus the typical code error at +0.9 comes to 2.00% FS, against a target of 2%.

## Power

The supply power of the running modulator is 0.444 to 0.458 mW at typical (bench loop, extracted core). The split by
block comes from `make power` (doc/results/power.md, schematic, zero input), whose parts add up to the 449 uW of
its two supplies.

| Block | Supply | Power (uW) |
|---|---|---|
| CCO pair: tails, rings, input cascodes and sinks | vdd | 106.2 |
| DAC units | vdd | 95.5 |
| DAC switch drivers | vddd | 5.1 |
| SRO A and B with their buffers | vdd | 15.9 |
| Bias, with the 10 uA reference drawn from vdd | vdd | 51.1 |
| Ring restorers | vddd | 31.8 |
| PFD | vddd | 48.5 |
| Samplers and XORs | vddd | 54.2 |
| Clock buffer | vddd | 40.9 |
| Total | | 449.2 |

## Decimator

The decimator captures da and db on the falling clock edge, forms d = popcount(db) − popcount(da), and runs a
sinc3 filter (three integrators and three combs, modulo 2^14) decimating by 10. The outputs are known from the
first clock after a synchronous reset.

| Check | Result | Run |
|---|---|---|
| Self-checking bench, model code stream and synthetic edge cases | 0 failures | bench decimator (Icarus) |
| Unknown outputs after reset | 0 | bench decimator (Icarus) |
| Setup slack, slow and fast corners, 5% derate | 0.423 ns | bench flow (stock OpenROAD flow, ihp-sg13g2, 160 MHz) |
| Hold slack | 0.158 ns | bench flow |
| Routing violations | 0 | bench flow |

The inputs da and db are constrained with the clock-to-output delays of the transistor samplers: at most 0.563 ns
(slow_cold) and at least 0.2 ns, below the 0.224 ns mean of the fastest crossed corner.

## Curves

The plots are drawn by `make datasheet` (matcid/plots.py) from the model bench and the typical loop run of the
last `make test`, here the clean-clone run at commit 88387c0, whose circuit is that of a1e3d3e.

![Output spectrum](plots/spectrum.png)

Output spectrum of the model at typical with a −3 dBFS tone at 596 kHz, Hann window, 16384 codes, with the
quantisation noise that the linear NTF predicts. The 2 MHz band is shaded.

![NTF](plots/ntf.png)

Magnitude of the loop's NTF from the linear model with each corner's loop gain and delay.

![Step response](plots/step.png)

Output code of the transistor loop (extracted core, typical) for a step of the input to +0.9 of full scale, with
its running mean over 8 clocks and the ideal code.

![CCO](plots/cco.png)

Frequency of CCO P and N against the current into the ring node, relative to mid code, at typical.

![SRO](plots/sro.png)

Mean frequency of SRO A and B against the duty of their switch at the PFD's own rate, as the model bench
measures it in the loop's chain at typical, with the limits of the SRO rows.

![Drawn core](cco_pair_layout.png)

The drawn CCO pair (layout/cco_pair.tcl).

## Known limitations

- SNDR at −3 dBFS (row sndr) is missed at slow_cold (53.6 dB) and slow_hot (57.9 dB), and SNDR with g = 0.45 (row
  sndr_gain_low) at slow_cold, slow_hot and fast_cold, because the model carries the SRO state error measured on
  transistors (section SRO state error). Without that error the model gives 59.1 to 60.9 dB.
- SNDR with the loop gain at 1.1 (row sndr_gain_high) is out of reach at every corner. At g = 1.1 one code step
  moves the CCO phase by 0.43 cycle a clock, and with the SRO truncation and the tone the ripple passes the PFD range
  of 0.97 cycle, so edges are lost. Three attempts with the model (doc/notes/sndr-gain-high*.md) gave 26.7 dB with
  the SRO span at its row limits, 19.4 dB with 12 uA units and 38.6 dB with no loop delay.
- The model-against-transistor row runs as `make agreement`, outside the sign-off run (doc/notes/loop-run-time.md).
- The stretch SNDR of 62 dB is missed at every corner.
- Over 400 model step instants at ±0.9 FS (bench model), the model loses 1 PFD edge at typical, 9 at slow_hot and
  19 at slow_cold, with a widest pulse of 0.96 cycle. Three changes tried at the slow corners did not clear it
  (doc/notes/slips-slow-corners.md, doc/results/slips.md). The transistor loop lost no edge in any run of the
  sign-off, and its widest pulse after the +0.9 step is 0.91 cycle at slow_cold (bench loop).
- A −3 dBFS tone through the transistor loop over 1024 clocks gives 54.6 to 62.6 dB of in-band SNDR depending on
  the integration's step and tolerance (doc/notes/tone-integration.md), so the transistor loop's in-band figure is
  not yet settled against the model's.
- Targets of the plan that are not limits: the whole-loop delay is 0.22 to 0.41 Ts against 0.3 Ts, g spans 0.48
  to 0.78 against 0.55 to 0.75, and the SRO duty linearity is 1 to 2% against 0.5% in the last record of `make
  sro-linearity`, which precedes the shortened fH − fL devices (doc/design_note.md).
