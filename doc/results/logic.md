# Sampler bank, XORs and clock buffer

Made by `signoff sim benches/review.toml logic --corner typical,slow_cold,fast_hot -j 3 --out build/review/logic`, on the schematic.

typical:

| figure | value |
|---|---|
| errors | 0 |
| clk_to_out_ps | 332.042 |
| clk_to_out_mean_ps | 326.473 |
| skew_ps | 16.8113 |
| cross_low_v | 0.540133 |
| cross_high_v | 0.63764 |
| glitch_v | 0.147023 |
| clk_rise_ps | 59.3775 |
| clk_buf_ps | 69.7116 |
| power_bank_uw | 82.8956 |
| power_clock_uw | 42.6318 |
| power_pfd_uw | 41.8339 |
| power_uw | 167.361 |
| pfd_duty | 0.247866 |

slow_cold:

| figure | value |
|---|---|
| errors | 0 |
| clk_to_out_ps | 562.595 |
| clk_to_out_mean_ps | 545.933 |
| skew_ps | 27.125 |
| cross_low_v | 0.478457 |
| cross_high_v | 0.582666 |
| glitch_v | 0.107372 |
| clk_rise_ps | 78.6184 |
| clk_buf_ps | 101.518 |
| power_bank_uw | 66.3458 |
| power_clock_uw | 33.9223 |
| power_pfd_uw | 31.0695 |
| power_uw | 131.338 |
| pfd_duty | -0.750484 |

fast_hot:

| figure | value |
|---|---|
| errors | 0 |
| clk_to_out_ps | 231.639 |
| clk_to_out_mean_ps | 228.872 |
| skew_ps | 12.6484 |
| cross_low_v | 0.60947 |
| cross_high_v | 0.715527 |
| glitch_v | 0.200882 |
| clk_rise_ps | 46.547 |
| clk_buf_ps | 53.6687 |
| power_bank_uw | 104.551 |
| power_clock_uw | 52.9528 |
| power_pfd_uw | 47.5022 |
| power_uw | 205.006 |
| pfd_duty | -0.751236 |
