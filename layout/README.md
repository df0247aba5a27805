# Drawn CCO core

The CCO pair is drawn by cco_pair.tcl, which places the kit's own Magic device generators and joins them with
straight wires. Every device size and finger count comes from the table at the top of the script, which must
agree with xschem/cco_pair.sch. The matched devices are split into single-finger units, and each row holds both
sides in common centroid, A B B A from the centre outwards and mirrored, with a dummy at each end. The dummies
have gate, drain and source on the row's supply, so the extraction keeps them as shorted devices.

| Row | Devices | Gate | Channel | Well |
|---|---|---|---|---|
| 1 | tails XMTP and XMTN | vbp, top | below: sp, tp, vdd, tn, sn | n-well on vdd |
| 2 | cascodes XMCP and XMCN | vbc, bottom | above: ringp, tp, vdd, tn, ringn | n-well on vdd |
| 3 | input cascodes XMIP and XMIN | vbs, top | below: ringp, inp, vss, inn, ringn | substrate |
| 4 | sinks XMSP and XMSN | vbn, bottom | above: inp, vss, inn | substrate |

Each row's drain and source bars run on metal2 into its own channel of metal3 buses, so the bars of two rows never
meet. The buses of one net in two channels are joined by metal2 at the ends of the rows, side P on the left and
side N on the right.

The two sides are kept apart so that the rings do not pull each other. In each channel the buses of side P and
side N lie on either side of the row's supply bus, and where two channels meet, side N faces side N. A bus of one
side stops at its last bar, so that it passes under neither the link nor the metal4 strap of the other side. In
the tail, cascode and input cascode rows a terminal of one side faces one of the other at each A-B boundary. There
the gap is 0.4 um wider and holds a shield of metal1 and metal2, which a bar takes to the supply bus of the channel.
The sinks need none, as their sources on vss face the other side. The two degeneration resistors (rppd) stand side by side above the n-well, their vdd ends on
the n+ guard ring and their other ends taken to sp and sn on metal4. An n+ ring ties the tails' and cascodes' well
to vdd, and a p+ ring around the NMOS rows and the rings ties the substrate to vss.

The two rings sit below the sinks, ring P at the left end and ring N at the right, mirrored about the centre line
with stage 1 outermost. Each stage is a PMOS over an NMOS with joined gates, and the next stage is reached on
metal3 between them. Each ring's PMOS devices share an n-well with an n+ tap on the ring node. vdd and vss run on
metal4 over the guard rings at both sides, and ringp and ringn on metal4 outside them.

| Port | Layer | Place |
|---|---|---|
| vdd, vss | metal4 | straps over the guard rings, both sides |
| ringp, ringn | metal4 | straps at the left and right edges |
| vbp, vbc, vbs, vbn | metal1 | gate straps of rows 1 to 4 |
| inp, inn | metal3 | buses under the input cascodes |
| outp, outn | metal3 | closing track of each ring (stage 5 output) |

## Build

`make layout` runs the script in Magic and writes build/layout/cco_pair.gds. Magic leaves the EXTBlock layer out of
an rppd, so extblock.py adds it afterwards. `make layout-png` draws doc/cco_pair_layout.png from that GDS with
render.py. `signoff run signoff/cco_pair.toml` judges DRC, LVS and the extraction of the cell, and the row
core_mismatch on the bench `core` (benches/core.sp): the extracted pair alone, biased from a 10 uA reference through
bench devices at the bias cell's levels with 5 pF of decoupling on each bias line, 40 uA into each ring node for
the DAC's mid code and both photodiodes at 12 uA. mismatch_pct comes from 20 periods of each ring. The bench then
forces 0.5 uA more into ring P alone, and after that into ring N as well, and measures 20 periods after each step.
The common step moves a pulled pair as much as a free one and gives the pair's gain, from which the change of
mismatch_pct under the first step is expected. The run fails when the measured change differs from the expected
one by more than 20%.

A planted fault (tests/faults/fault_layout.patch) draws one tail finger of side P as side N, which LVS must refuse.

## Results

From one `signoff run signoff/cco_pair.toml -j 3` on the layout and schematic as they stand in the table of the
script. It took 5.6 minutes, 5.4 of them in the 24 samples of the core bench.

| Check | Result | View |
|---|---|---|
| DRC, kit KLayout deck | 0 errors | layout |
| LVS, Magic and netgen | match | layout against build/netlist/cco_pair.spice |
| Area | 14,961 um² | layout |
| Wiring capacitance | 856 fF | extracted |
| Capacitance between the sides | 4.8 fF in all, at most 1.1 fF between two nets | extracted |
| core_mismatch, core bench, typical | sigma 0.238% of 24 fixed-seed samples (limit 1%) | extracted |
| fault_layout | caught by LVS (tail P 85u, tail N 95u against 90u) | layout |

The core bench read these figures at typical over the same 24 fixed-seed samples, on the extracted view and on the
schematic (`signoff sim signoff/cco_pair.toml core --corner typical`, with `--schematic` for the second).

| Figure | Extracted | Schematic |
|---|---|---|
| mismatch_pct, sigma | 0.238% | 0.350% |
| mismatch_pct, range | -0.63% to 0.35% | -0.83% to 0.69% |
| kcco_mhz_per_ua | 2.79 to 2.82 | 2.90 to 2.96 |
| step_expected_pct | 0.679 to 0.690 | 0.660 to 0.675 |
| step_measured_pct | 0.666 to 0.691 | 0.652 to 0.674 |
| pull_error, largest | 2.1% | 1.7% |

Every sample followed the forced step to within 2.1% of the change its own gain predicts, so the lower sigma of the
extracted view does not come from pulling.
