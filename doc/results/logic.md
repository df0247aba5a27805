# Sampler bank, XORs and clock buffer

Made by `signoff sim benches/review.toml logic --corner typical,slow_cold,fast_hot -j 3 --out build/review/logic`, on the schematic.

typical:

| figure | value |
|---|---|
| errors | 0 |
| clk_to_out_ps | 331.865 |
| clk_to_out_mean_ps | 326.423 |
| skew_ps | 16.8123 |
| cross_low_v | 0.540126 |
| cross_high_v | 0.637656 |
| glitch_v | 0.146886 |
| clk_rise_ps | 59.402 |
| clk_buf_ps | 69.6896 |
| power_bank_uw | 82.8766 |
| power_clock_uw | 42.6397 |
| power_pfd_uw | 88.2953 |
| power_uw | 213.812 |

slow_cold:

| figure | value |
|---|---|
| errors | 0 |
| clk_to_out_ps | 562.594 |
| clk_to_out_mean_ps | 545.942 |
| skew_ps | 27.127 |
| cross_low_v | 0.478447 |
| cross_high_v | 0.582666 |
| glitch_v | 0.107222 |
| clk_rise_ps | 78.6222 |
| clk_buf_ps | 101.509 |
| power_bank_uw | 66.343 |
| power_clock_uw | 33.9293 |
| power_pfd_uw | 15.3929 |
| power_uw | 115.665 |

fast_hot:

| figure | value |
|---|---|
| errors | 0 |
| clk_to_out_ps | 231.662 |
| clk_to_out_mean_ps | 228.925 |
| skew_ps | 12.6484 |
| cross_low_v | 0.609485 |
| cross_high_v | 0.715509 |
| glitch_v | 0.200455 |
| clk_rise_ps | 46.5572 |
| clk_buf_ps | 53.6722 |
| power_bank_uw | 104.566 |
| power_clock_uw | 52.9684 |
| power_pfd_uw | 45.8126 |
| power_uw | 203.347 |
