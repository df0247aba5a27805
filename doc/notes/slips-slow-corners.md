# Lost PFD edges at the slow corners

Over 400 step instants at ±0.9 of full scale the model loses 9 PFD edges at slow_hot (widest pulse 0.998 cycle) and
3 at slow_cold (0.943), and none at the other corners (model bench at each corner, block parameters from the
extracted core and the schematics, runs build/scratch/base_CORNER). fast_hot loses no edge but its widest pulse is
0.953. At the slow corners the SRO span is 15 to 16% below typical, so the mean PFD duty at +0.9 is 0.52 against 0.44,
the loop delay is 0.37 to 0.43 Ts and the PFD range is 0.92 (slip-margin-model-study.md). Three changes were tried.

## fL raised by 15%, switched masters in two fingers

The low n master's mirror was widened from 4u to 4.6u with R8 shortened to match, which raises its current from
2.0 to 2.3 uA, and the low p feed was scaled by the same factor. fL rose by 14 to 15% at every corner. The
fH − fL masters were drawn at twice their current as two fingers, each 1:1 with the ring's starving device, so that
twice the gm holds vbhn and vbhp against the sw kick. The model bench ran at all five corners (`make slips`, runs in
build/review/model).

| corner | fL, MHz | fH, MHz | g | lost edges | widest pulse | SNDR, dB | before: lost, widest, SNDR |
|---|---|---|---|---|---|---|---|
| typical | 21.75 | 62.26 | 0.670 | 0 | 0.937 | 56.2 | 0, 0.905, 56.6 |
| slow_hot | 21.67 | 55.29 | 0.526 | 8 | 1.014 | 52.1 | 9, 0.998, 55.8 |
| slow_cold | 21.50 | 55.58 | 0.550 | 6 | 0.962 | 52.5 | 3, 0.943, 53.3 |
| fast_cold | 21.13 | 64.65 | 0.761 | 0 | 0.938 | 57.0 | 0, 0.910, 57.6 |
| fast_hot | 19.18 | 59.61 | 0.690 | 0 | 0.920 | 57.4 | 0, 0.953, 57.4 |

Only fast_hot gained, where fL had sat where each SRO advances about one state a clock. The SRO state error rose
from 0.050 to 0.060 state rms at slow_hot and SNDR fell by 3.7 dB there. The change was not kept.

## Faster PFD reset

At the slow corners the PFD's duty at a lag of 0.94 cycle falls short by more than its reset's share of the
period, and at 0.96 it loses the edge, so its range is 0.92 against 0.96 elsewhere. The reset path was widened on a
scratch copy (output pull-downs from 1.5u to 2.4u, clear devices from 2u to 3u, release stack from 3u to 4.5u and
C-element pull-downs from 2.5u to 3.5u) and run in the model bench's PFD deck at slow_hot, schematic.

| reset path | reset, ps | duty at 0.94 | duty at 0.96 | range |
|---|---|---|---|---|
| as drawn | 267 | 0.882 | −0.041 | 0.92 |
| pull-downs, clear and release wider | 246 | 0.887 | −0.041 | 0.92 |
| and the C-element pull-downs | 225 | 0.893 | −0.042 | 0.92 |
| pull-downs 3u, clear 4u, release 6u | 218 | 0.892 | −0.042 | 0.92 |

The reset shortens, but an edge of the leading input 0.04 cycle after the lagging edge is still lost, and sizing
alone does not move the range. In the model, the range at 0.96 with a 180 ps reset would leave 4 of 8 slow_hot
runs without a lost edge (slip-margin-model-study.md). The PFD was left as drawn.

## SRO switched current raised by 20%

The fH − fL n master's feed was widened from 10.2u to 12.24u with R10 shortened from 36u to 30u, and the p feed from
11u to 13.2u, so that each master carries 20% more current.

| corner | fL, MHz | fH, MHz | g | loop delay, Ts | lost edges | widest pulse | SNDR, dB | run |
|---|---|---|---|---|---|---|---|---|
| slow_hot | 18.54 | 58.03 | 0.624 | 0.435 | 0 | 0.911 | 55.7 | build/scratch/span_slow_hot |
| slow_cold | 18.41 | 58.83 | 0.660 | 0.360 | 1 | 0.938 | 54.5 | build/scratch/span_slow_cold |

The span rose by 15 to 16% and the mean duty at +0.9 fell with it. The slow_hot run meets the row, but the margin
is thin: with delay_cco_sro offset by −20 to +23 ps on a copy of its parameter file, 4 of 8 model runs lose no edge
and the median widest pulse is 0.922. At slow_cold one edge is still lost, and 2 of 8 such runs lose none. At fast_cold the model bench stopped in its duty deck, because SRO A at fL
ran at 18.02 MHz while SRO B ran at fH and SRO B at fL ran at 17.87 MHz while SRO A ran at fH, 0.8% apart against
the deck's 0.5% (build/scratch/span_fast_cold). Most likely the larger switched current couples the two SROs
through their shared bias lines, and it also lowered fL by 2 to 3%. The same span on the fast_cold parameter file
of the drawn circuit raises g from 0.77 to 0.89 and leaves 2 of 8 model runs without a lost edge. The change was not
kept.

## What the row needs

The slow corners need a lower mean duty with g held, that is Iu · (fH − fL) raised by 10 to 20% at the slow
corners alone, or Kcco lowered where the span is raised. The SRO span falls at the slow corners while fL does not,
most likely because the ring's switched path loses current there against its 1:1 master, which has no switch. A
master that saw a copy of the ring's switch in series, or a span set from a replica of the ring, would raise the
span at the slow corners without raising g at fast_cold. A faster SRO switch alone is not enough at slow_hot. With
the whole 490 ps of its switching delay removed, 0 of 8 model runs are free of lost edges there. At slow_cold it
takes that and a PFD range of 0.96, and one of the eight runs still reaches 0.938 cycle.
