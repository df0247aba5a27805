# Loop gain 1.1 with less loop delay

The typical parameters carry 0.296 Ts of loop delay (818.5 ps from CCO edge to SRO, 1028.8 ps from clock to DAC
current in the ring node). At g = 1.1 the delay brings the loop close to its stability edge, so the CCO phase rings
for several clocks after each quantisation error. The linear loop of matcid/ntf.py puts the RMS of the clock-average
phase at 0.185 cycle with no delay, 0.228 at 0.148 Ts and 0.296 at 0.296 Ts, for a uniform error of one state in each
SRO.

Both delays were halved and then set to zero, with everything else as typical. The loader refuses a zero DAC delay,
so 1 ps stands for it.

| Loop delay | SNDR at g = 1.1 | Lost edges | Widest PFD pulse |
|---|---|---|---|
| 0.296 Ts (typical.params) | 18.8 dB | 409 | 1.90 cycle |
| 0.148 Ts | 23.7 dB | 118 | 1.32 cycle |
| 0.0002 Ts | 38.6 dB | 6 | 1.02 cycle |

All three are model runs at typical with -3 dBFS at bin 61. Even the loop with no delay loses edges at the tone
peaks, so delay alone cannot meet the row at the typical SRO span.

Parameter files tests/cases/model/typical-delay-half.params and typical-delay-zero.params, run with

    python3 -m matcid.model tests/cases/model/typical-delay-half.params --out build/model/sndr-gain-high/delay-half
    python3 -m matcid.model tests/cases/model/typical-delay-zero.params --out build/model/sndr-gain-high/delay-zero

(sndr_g110_db and lost_edges_g110). The widest pulse comes from the same command with `--loop-gain 1.1`.
