# Loop delay of restorer, PFD and DAC to CCO

Made by `signoff sim benches/review.toml delay --corner typical,slow_cold,fast_hot -j 3 --out build/review/delay`, on the schematic.

typical:

| figure | value |
|---|---|
| restore_ps | 225.317 |
| pfd_ps | 89.2 |
| sro_switch_ps | 208 |
| sro_buffer_ps | 296 |
| clk_to_da_ps | 258.651 |
| dac_to_cco_ps | 770.098 |
| step_slope_mhz | -22.7634 |
| cco_to_sro_ps | 818.517 |
| loop_delay_ts | 0.295546 |

slow_cold:

| figure | value |
|---|---|
| restore_ps | 384.104 |
| pfd_ps | 141.398 |
| sro_switch_ps | -31 |
| sro_buffer_ps | 408 |
| clk_to_da_ps | 446.578 |
| dac_to_cco_ps | 773.421 |
| step_slope_mhz | -22.6282 |
| cco_to_sro_ps | 902.501 |
| loop_delay_ts | 0.339621 |

fast_hot:

| figure | value |
|---|---|
| restore_ps | 104.203 |
| pfd_ps | 65.6525 |
| sro_switch_ps | 232 |
| sro_buffer_ps | 227 |
| clk_to_da_ps | 175.201 |
| dac_to_cco_ps | 854.592 |
| step_slope_mhz | -23.1014 |
| cco_to_sro_ps | 628.855 |
| loop_delay_ts | 0.265326 |
