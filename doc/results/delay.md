# Loop delay of restorer, PFD and DAC to CCO

Made by `signoff sim benches/review.toml delay --corner typical,slow_cold,fast_hot -j 3 --out build/review/delay`, on the schematic.

typical:

| figure | value |
|---|---|
| restore_ps | 537.16 |
| pfd_ps | 105.452 |
| dac_to_cco_ps | 945.831 |
| step_slope_mhz | -22.544 |

slow_cold:

| figure | value |
|---|---|
| restore_ps | 776.272 |
| pfd_ps | 169.725 |
| dac_to_cco_ps | 1016.92 |
| step_slope_mhz | -22.2284 |

fast_hot:

| figure | value |
|---|---|
| restore_ps | 417.788 |
| pfd_ps | 72.8649 |
| dac_to_cco_ps | 1014.94 |
| step_slope_mhz | -23.1369 |
