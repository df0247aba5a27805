# Supply power by block

Made by `signoff sim benches/review.toml power --corner typical --out build/review/power`, on the schematic.

typical:

| figure | value |
|---|---|
| cco_uw | 106.199 |
| bias_uw | 51.0966 |
| dac_uw | 95.498 |
| dac_driver_uw | 5.12556 |
| sro_a_uw | 7.84315 |
| sro_b_uw | 8.04068 |
| restorers_uw | 31.8204 |
| pfd_uw | 48.4881 |
| bank_uw | 54.2186 |
| clock_uw | 40.9062 |
| total_uw | 449.236 |
| supply_uw | 449.236 |
| difference_pct | -6.41091e-07 |
| window_clocks | 32 |
