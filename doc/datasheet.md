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
clean-clone run of `.ci/run` at commit d2ffc24 (`signoff run signoff/matcid.toml` and
`signoff run signoff/cco_pair.toml`), at the five corners of the specification.

| Row | Limit | Result | View | Run |
|---|---|---|---|---|
| Mean code error after steps to 0, +0.9 and −0.9 FS, typical | at most 2% FS | 0.62, 0.86 and 0.24% FS | extracted core | bench loop |
| Mean code error after a step to +0.9 FS, every corner | at most 2% FS | 0.04 (slow_cold) to 1.21% FS (fast_hot) | extracted core | bench loop |
| PFD cycle slips after those steps | 0 | 0 in all seven runs | extracted core | bench loop |
| Supply power, decimator excluded, typical | at most 0.9 mW | 0.444 to 0.458 mW | extracted core | bench loop |
| CCO centre frequency | 1 to 1.6 fs | 1.186 (slow_hot) to 1.351 fs (fast_hot) | extracted core | bench cco |
| CCO pair mismatch, sigma of 24 samples | at most 1% | 0.208% | extracted core | bench cco |
| SRO low frequency | at least 0.06 fs | 0.103 (fast_hot) to 0.118 fs | schematic | bench sro |
| SRO high frequency | at most 0.47 fs | 0.332 to 0.385 fs (fast_cold) | schematic | bench sro |
| Loop gain G·H·Ts² | 0.45 to 1.1 | 0.542 (slow_hot) to 0.770 (fast_cold), 0.684 typical | extracted core, block tables | bench loopgain |
| Input noise of tails and DAC at 1 MHz, slow_hot | at most 6 pA/rtHz | 5.07 pA/rtHz | extracted core | bench noise |
| SNDR in 2 MHz at −3 dBFS | at least 58 dB | 60.3 (slow_cold) to 61.7 dB (typical), no lost PFD edge | model, block parameters of each corner | bench model |
| SNDR with g = 0.45 by Kcco | at least 58 dB | 60.0 (slow_cold) to 61.3 dB | model | bench model |
| SNDR with g = 1.1 by Kcco | at least 58 dB | 15.7 (slow_cold) to 21.3 dB, 261 to 1274 lost edges: missed | model | bench model |
| SNDR stretch goal | at least 62 dB | 60.3 to 61.7 dB: missed | model | bench model |
| Model against transistors, DC transfer, typical | at most 1% FS | 0.41% FS | model and extracted core | make agreement (outside the sign-off run) |
| Drawn core mismatch (configuration cco_pair) | at most 1% | 0.238%, 24 samples | extracted core | bench core |
| Decimator bench failures | 0 | 0 (299 outputs from the model's own bits, 298 synthetic) | RTL, Icarus | bench decimator |
| Decimator outputs unknown after reset | 0 | 0 | RTL, Icarus | bench decimator |
| Decimator setup slack, slow and fast, 5% derate | at least 0 | 0.423 ns | routed netlist | bench flow |
| Decimator hold slack | at least 0 | 0.158 ns | routed netlist | bench flow |
| Decimator routing violations | 0 | 0 | routed layout | bench flow |

The model bench also prints a second SNDR figure with an estimate of the ring pair's phase noise and the input
sinks added to the input noise. It gives 58.0 (fast_hot) to 59.1 dB. It is an estimate and gates nothing.

At typical the model's tone comes out at −3.08 dBFS with HD3 at −75.2 dBc (−70.5 dBc at fast_hot), and its widest
PFD pulse is 0.84 cycle. The loop delay that the block benches measure is 0.255 (fast_cold) to 0.426 Ts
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
last `make test`.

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

Mean frequency of SRO A and B against the duty of a 200 MHz switch pulse train, at typical, with the
limits of the SRO rows.

![Drawn core](cco_pair_layout.png)

The drawn CCO pair (layout/cco_pair.tcl).

## Known limitations

- SNDR with the loop gain at 1.1 (row sndr_gain_high) is missed at every corner. At g = 1.1 one code step moves
  the CCO phase by 0.43 cycle a clock, and with the SRO truncation and the tone the ripple passes the PFD range of
  0.97 cycle, so edges are lost. Three attempts with the model (doc/notes/sndr-gain-high*.md) gave 26.7 dB with
  the SRO span at its row limits, 19.4 dB with 12 uA units and 38.6 dB with no loop delay. The model meets the row
  only with the widest span and about 0.15 Ts of loop delay, half of the circuit's.
- The model-against-transistor row runs as `make agreement`, outside the sign-off run. With its five transistor
  loop runs inside, the clean-clone CI run took 30 min 26 s on 8 cores, against 22 min 9 s without them
  (doc/notes/loop-run-time.md).
- The stretch SNDR of 62 dB is missed by 0.3 to 1.7 dB. Tails and DAC set the in-band floor (about 5 pA/rtHz).
- Over 400 model step instants at ±0.9 FS, one PFD edge is lost after a step at slow_hot and one at fast_cold,
  and one on a return to zero at fast_hot; the widest pulse reaches 0.97 cycle (doc/results/slips.md). The
  transistor loop lost no edge in any run (bench loop, and doc/results/steps.md at 16 instants).
- Targets of the plan that are not limits: the whole-loop delay is 0.26 to 0.43 Ts against 0.3 Ts, the widest PFD
  pulse after a step reaches 0.86 cycle against 0.8 on transistors, g spans 0.54 to 0.77 against 0.55 to 0.75,
  and the SRO duty linearity is 1 to 2% against 0.5% (doc/design_note.md).
