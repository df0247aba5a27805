# Slip margin of the model against delay, g, fL and the SRO span

The widest PFD pulse after a step to +0.9 of full scale is the mean PFD duty at that input plus the loop's ripple
and overshoot. The mean duty is Iin / (2 Iu · 10 (fH − fL) · Ts), set by the DAC unit and the SRO span, while the
ripple grows with g = Kcco · 2 Iu · 10 (fH − fL) · Ts². The product of the mean duty and g is Iin · Kcco · Ts, so
the SRO span alone trades one against the other.

## Figures at the five corners

The model bench was run at each corner on the circuit of this revision (`signoff sim signoff/matcid.toml model
--corner CORNER --out build/scratch/base_CORNER`, block parameters from the extracted core and the schematics). The
model carries the SROs' measured duty tables and state error.

| corner | g | loop delay, Ts | fL, MHz | fH, MHz | mean duty at +0.9 | lost edges | widest pulse | SNDR, dB |
|---|---|---|---|---|---|---|---|---|
| typical | 0.688 | 0.286 | 18.95 | 60.08 | 0.440 | 0 | 0.905 | 56.6 |
| slow_hot | 0.546 | 0.433 | 19.05 | 53.44 | 0.526 | 9 | 0.998 | 55.8 |
| slow_cold | 0.568 | 0.367 | 18.80 | 53.65 | 0.524 | 3 | 0.943 | 53.3 |
| fast_cold | 0.772 | 0.246 | 18.37 | 62.50 | 0.411 | 0 | 0.910 | 57.6 |
| fast_hot | 0.692 | 0.276 | 16.63 | 57.44 | 0.441 | 0 | 0.953 | 57.4 |

The PFD's reset is 267 and 273 ps at slow_hot and slow_cold and its range 0.92, against 116 to 172 ps and 0.96 at the
other corners. The SRO span is 34.4 and 34.8 MHz at the slow corners and 40.8 to 44.0 MHz at the others, while fL is
the same at the slow corners as at typical. The slow corners therefore carry the highest mean duty, the longest
loop delay and the shortest PFD range.

## Study on copies of the parameter files

Each lever was applied to a copy of a corner's parameter file and run with `python3 -m matcid.model FILE --mode
steps`. The widest pulse over 400 steps is a rare event, and moving delay_cco_sro by a few picoseconds changes it
by up to 0.05 cycle and the lost edges by several. Every setting was therefore run eight times with delay_cco_sro
offset by −20, −12, −6, 0, 5, 11, 17 and 23 ps. The table gives the number of the eight runs without a lost edge,
the median widest pulse and the median of the 99th percentile of the steps' widest pulses.

| corner | setting | runs without a lost edge | median widest pulse | median 99th percentile |
|---|---|---|---|---|
| slow_hot | as measured | 0 | 0.994 | 0.933 |
| slow_hot | no SRO state error | 1 | 0.932 | 0.914 |
| slow_hot | linear duty table, no state error | 1 | 0.927 | 0.908 |
| slow_hot | g = 0.45 through Kcco | 8 | 0.895 | 0.836 |
| slow_hot | g = 0.50 through Kcco | 0 | 0.951 | 0.891 |
| slow_hot | fL 1.12 times | 0 | 0.951 | 0.920 |
| slow_hot | span 1.2 times, g 0.655 | 4 | 0.931 | 0.893 |
| slow_hot | span 1.2 times, g held | 8 | 0.844 | 0.794 |
| slow_hot | delay 490 ps shorter | 0 | 0.951 | 0.907 |
| slow_hot | delay 490 ps shorter, PFD range 0.96 | 4 | 0.954 | 0.909 |
| slow_hot | PFD range 0.96, reset 180 ps | 4 | 0.961 | 0.921 |
| slow_cold | as measured | 2 | 0.941 | 0.901 |
| slow_cold | no SRO state error | 6 | 0.909 | 0.886 |
| slow_cold | span 1.2 times, g 0.68 | 4 | 0.923 | 0.855 |
| slow_cold | span 1.1 times, g held | 8 | 0.871 | 0.835 |
| slow_cold | delay 490 ps shorter | 4 | 0.919 | 0.882 |
| slow_cold | delay 490 ps shorter, PFD range 0.96 | 8 | 0.919 | 0.885 |
| fast_hot | as measured | 4 | 0.959 | 0.916 |
| fast_hot | fL 1.05 times | 8 | 0.909 | 0.871 |
| fast_hot | span 1.1 times, g 0.76 | 7 | 0.928 | 0.888 |
| fast_cold | as measured | 7 | 0.910 | 0.877 |
| fast_cold | fL 1.04 times | 8 | 0.919 | 0.873 |
| fast_cold | fL 1.12 times | 5 | 0.951 | 0.891 |
| fast_cold | span 1.1 times, g 0.85 | 4 | 0.954 | 0.875 |
| typical | as measured | 8 | 0.918 | 0.883 |
| typical | fL 1.04 times | 8 | 0.900 | 0.876 |

An SRO without state error and with a linear table still loses edges at slow_hot, so the shortfall there is the
loop's own and not the SRO's. Two levers clear slow_hot: g lowered to 0.45 through Kcco, or the mean duty lowered
with g held, which needs Iu · (fH − fL) raised by 20% at slow_hot and 10% at slow_cold with Kcco lowered to match.
The span is set in the bias cell, but Kcco belongs to the CCO pair. The SRO span alone helps the slow corners and
fast_hot but raises g at fast_cold, where the margin falls. fL helps at fast_hot, whose fL sits where each SRO
advances about one state a clock, and is neutral or worse elsewhere. A faster SRO switch alone does not reach
slow_hot. At slow_cold the lost edges go when the whole switching delay (about 490 ps on the
trains) is removed and the PFD range is 0.96, but the widest pulse still reaches 0.938 in one of the eight runs.

## Earlier model

On the model before the SRO duty tables and state error, with the parameter files of this revision's first state,
the same study found the widest pulse at 0.891 (typical), 0.925 (slow_hot), 0.974 (fast_cold) and 0.955 (fast_hot),
with one lost edge at each of the last three. Kcco was the strongest lever there too, and every corner was at its
worst with fL from 16 to 17.5 MHz.
