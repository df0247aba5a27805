# Loop delay of restorer, PFD and DAC to CCO

Made by `signoff sim benches/review.toml delay --corner typical,slow_cold,fast_hot -j 3 --out build/review/delay`, on the schematic.

typical:

| figure | value |
|---|---|
| restore_ps | 536.745 |
| pfd_ps | 106.332 |
| dac_to_cco_ps | 945.701 |
| step_slope_mhz | -22.5442 |

slow_cold:

| figure | value |
|---|---|
| restore_ps | 776.261 |
| pfd_ps | 170.064 |
| dac_to_cco_ps | 1018.27 |
| step_slope_mhz | -22.225 |

fast_hot:

| figure | value |
|---|---|
| restore_ps | 416.878 |
| pfd_ps | 73.7167 |
| dac_to_cco_ps | 1020.18 |
| step_slope_mhz | -23.1373 |
