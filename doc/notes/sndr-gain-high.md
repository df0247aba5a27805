# SNDR at loop gain 1.1

The specification's sndr_gain_high row asks for at least 58 dB SNDR in 2 MHz at -3 dBFS on the model with the loop
gain raised to 1.1 by Kcco alone. At typical the model gives 18.8 dB with 409 lost PFD edges, against 61.2 dB and
none at the typical g of 0.677 (model, tests/cases/model/typical.params).

## Ripple against the PFD range

One code of d moves the CCO phase difference by Kcco · 2 Iu · Ts cycle in one clock, which is g / (10 (fH − fL) Ts).
With 10-state SROs and the typical span of 0.256 fs that is g / 2.56, so 0.26 cycle at g = 0.677 and 0.43 cycle at
g = 1.1. Each SRO truncates its state to a whole state at every clock, so each can put the code one step off, and the
two together two steps. The phase can therefore move by about ±0.86 cycle at g = 1.1 from quantisation alone. At
-3 dBFS the tone's own phase peaks at 0.35 cycle (0.707 of the 0.49 cycle of PFD duty at full scale), so the sum
reaches 1.2 cycle against the tri-state PFD's range of 0.97 cycle. At g = 0.677 the same sum is 0.88 cycle and fits.

The loop delay makes this worse, because at g = 1.1 the loop is close to its stability edge and the phase rings for
several clocks after each error. The sum of the magnitudes of the phase response to one state of SRO error, from the
linear loop of matcid/ntf.py, is 1.22 cycle with no delay and 3.13 cycle at the typical 0.296 Ts, against 0.72 cycle
at g = 0.677 and 0.296 Ts. At zero input the model already reaches a widest PFD pulse of 0.78 cycle at g = 1.1 (clocks 32 to 99),
and each 100-clock DC run at ±0.45 of full scale loses 2 edges (model, `--mode dc --loop-gain 1.1`).

## Attempts

Each attempt is a copy of typical.params with one change, run at g = 1.1 by Kcco with the noise of the SNDR rows.

| Change from typical | SNDR at g = 1.1 | Lost edges | Note |
|---|---|---|---|
| none | 18.8 dB | 409 | |
| SRO span 0.06 to 0.47 fs | 26.7 dB | 25 | sndr-gain-high-sro-span.md |
| DAC unit 10 uA | 19.0 dB | 282 | sndr-gain-high-dac-unit.md |
| DAC unit 12 uA | 19.4 dB | 271 | sndr-gain-high-dac-unit.md |
| loop delay halved (0.148 Ts) | 23.7 dB | 118 | sndr-gain-high-delay.md |
| loop delay removed | 38.6 dB | 6 | sndr-gain-high-delay.md |
| SRO span 0.06 to 0.47 fs and loop delay halved | 61.2 dB | 0 | below |

The best single change is the loop with no delay, at 38.6 dB, which cannot be built. None of the three changes on its
own meets the row.

The two changes that help do combine. With the widest span and both delays halved
(tests/cases/model/typical-sro-span-wide-delay-half.params) the model gives 61.2 dB with no lost edge at g = 1.1, and
the 400 steps to ±0.9 of full scale lose one edge, with a widest PFD pulse of 0.998 cycle
(`--mode steps --loop-gain 1.1`). At the widest span, with both delays scaled from typical, the row holds at 0.037 to
0.148 Ts (61.0 to 61.4 dB, no lost edge) and fails at 0.222 Ts (38.5 dB, 2 lost edges). These come from copies of
typical-sro-span-wide.params with both delays scaled by 0.125, 0.25, 0.375, 0.5 and 0.75, each run with
`--loop-gain 1.1`.

The row is therefore out of reach at the present loop delay of 0.296 Ts, whatever the DAC unit or the SRO span. In the
model it comes within reach only with the SRO at the limits of its rows and a whole-loop delay of about 0.15 Ts
(0.92 ns), half of the 1.85 ns measured at typical. Note that the wider span also raises the typical g to 1.08 at the
present Kcco and Iu, so Kcco or Iu would have to fall by about a third to keep g near 0.7 at typical.

## Runs

    python3 -m matcid.model tests/cases/model/typical.params --out build/model/sndr-gain-high/typical
    python3 -m matcid.model tests/cases/model/typical.params --mode dc --loop-gain 1.1 --out build/model/sndr-gain-high/dc-typical
    python3 -m matcid.model tests/cases/model/typical-sro-span-wide-delay-half.params --out build/model/sndr-gain-high/sro-span-wide-delay-half
    python3 -m matcid.model tests/cases/model/typical-sro-span-wide-delay-half.params --mode steps --loop-gain 1.1 --out build/model/sndr-gain-high/steps

The row's figures are sndr_g110_db and lost_edges_g110. Each SNDR run takes about 6 s on one core.
