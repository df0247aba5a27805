# Loop gain 1.1 with a larger DAC unit

A larger DAC unit lowers the PFD duty that full scale needs, from 0.49 cycle at the typical 7.957 uA to 0.39 at
10 uA and 0.33 at 12 uA (Iin / (2 Iu · 10 (fH − fL) Ts) with the typical SRO span). When g is held at 1.1 by Kcco,
Kcco falls as Iu rises, so the phase moved by one code step stays at g / 2.56 = 0.43 cycle a clock. Only the mean
phase of the signal moves away from the PFD limit, and the quantisation ripple around it is unchanged.

| DAC unit | SNDR at g = 1.1 | Lost edges | Widest PFD pulse |
|---|---|---|---|
| 7.957 uA (typical.params) | 18.8 dB | 409 | 1.90 cycle |
| 10 uA | 19.0 dB | 282 | 1.69 cycle |
| 12 uA | 19.4 dB | 271 | 1.70 cycle |

All three are model runs at typical with -3 dBFS at bin 61. The larger unit removes about a third of the lost edges
and gains well under 1 dB, so the ripple alone breaks the row.

Parameter files tests/cases/model/typical-dac-10ua.params and typical-dac-12ua.params, run with

    python3 -m matcid.model tests/cases/model/typical-dac-10ua.params --out build/model/sndr-gain-high/dac-10ua
    python3 -m matcid.model tests/cases/model/typical-dac-12ua.params --out build/model/sndr-gain-high/dac-12ua

(sndr_g110_db and lost_edges_g110). The widest pulse comes from the same command with `--loop-gain 1.1`.
