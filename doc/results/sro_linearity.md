# SRO frequency against sw duty

Made by `signoff sim benches/review.toml sro_linearity --corner typical,slow_cold,fast_hot -j 3 --out build/review/sro_linearity`, on the schematic.

typical:

| figure | value |
|---|---|
| p1 | 1.094388e+01 |
| p2 | 6.792053e+01 |
| isupply | 1.262429e-05 |
| f_mhz_d10 | 24.0028 |
| idd_ua_d10 | 6.54899 |
| f_mhz_d30 | 31.9998 |
| idd_ua_d30 | 8.05798 |
| f_mhz_d50 | 39.9998 |
| idd_ua_d50 | 9.22763 |
| f_mhz_d70 | 48.416 |
| idd_ua_d70 | 11.0531 |
| f_mhz_d90 | 56.9766 |
| idd_ua_d90 | 12.6243 |
| trise | 6.000782e-07 |
| tfall | 9.001334e-07 |
| pl1 | 6.271238e+00 |
| sl1 | 4.158859e-07 |
| ql1 | 2.167381e-14 |
| ph | 2.021951e+01 |
| sh | 3.942900e-07 |
| qh | 6.530686e-15 |
| pl2 | 3.409822e+01 |
| sl2 | 3.685987e-07 |
| ql2 | 1.919600e-14 |
| fl_mhz | 19.1884 |
| fh_mhz | 60.375 |
| switch_delay_rise_ps | -53.481 |
| switch_delay_fall_ps | 400.966 |
| switch_delay_ps | 400.966 |
| dev_pct_d10 | 0 |
| dev_pct_d30 | -0.598375 |
| dev_pct_d50 | -1.18947 |
| dev_pct_d70 | -0.770033 |
| dev_pct_d90 | 0 |
| duty_linearity_pct | 1.18947 |

slow_cold:

| figure | value |
|---|---|
| p1 | 9.332824e+00 |
| p2 | 5.814105e+01 |
| isupply | 9.354876e-06 |
| f_mhz_d10 | 21.4726 |
| idd_ua_d10 | 4.7612 |
| f_mhz_d30 | 28.2247 |
| idd_ua_d30 | 5.89329 |
| f_mhz_d50 | 35.2199 |
| idd_ua_d50 | 7.07348 |
| f_mhz_d70 | 41.5988 |
| idd_ua_d70 | 8.15122 |
| f_mhz_d90 | 48.8082 |
| idd_ua_d90 | 9.35488 |
| trise | 6.001025e-07 |
| tfall | 9.001651e-07 |
| pl1 | 5.906969e+00 |
| sl1 | 3.932164e-07 |
| ql1 | 2.167381e-14 |
| ph | 1.831731e+01 |
| sh | 3.399535e-07 |
| qh | 6.531001e-15 |
| pl2 | 3.066270e+01 |
| sl2 | 3.486535e-07 |
| ql2 | 1.919600e-14 |
| fl_mhz | 18.1425 |
| fh_mhz | 52.0523 |
| switch_delay_rise_ps | 600.26 |
| switch_delay_fall_ps | -258.264 |
| switch_delay_ps | 600.26 |
| dev_pct_d10 | 0 |
| dev_pct_d30 | -0.241228 |
| dev_pct_d50 | 0.234445 |
| dev_pct_d70 | -1.10735 |
| dev_pct_d90 | 0 |
| duty_linearity_pct | 1.10735 |

fast_hot:

| figure | value |
|---|---|
| p1 | 1.088774e+01 |
| p2 | 6.751823e+01 |
| isupply | 1.916445e-05 |
| f_mhz_d10 | 22.6085 |
| idd_ua_d10 | 10.3614 |
| f_mhz_d30 | 30.6802 |
| idd_ua_d30 | 12.4538 |
| f_mhz_d50 | 39.9952 |
| idd_ua_d50 | 14.9711 |
| f_mhz_d70 | 47.7235 |
| idd_ua_d70 | 16.8604 |
| f_mhz_d90 | 56.6305 |
| idd_ua_d90 | 19.1645 |
| trise | 6.000625e-07 |
| tfall | 9.001188e-07 |
| pl1 | 5.650190e+00 |
| sl1 | 3.758972e-07 |
| ql1 | 2.167381e-14 |
| ph | 1.905368e+01 |
| sh | 3.917901e-07 |
| qh | 6.531001e-15 |
| pl2 | 3.239848e+01 |
| sl2 | 3.332867e-07 |
| ql2 | 1.919600e-14 |
| fl_mhz | 17.3434 |
| fh_mhz | 59.9893 |
| switch_delay_rise_ps | 347.059 |
| switch_delay_fall_ps | 18.0133 |
| switch_delay_ps | 347.059 |
| dev_pct_d10 | 0 |
| dev_pct_d30 | -1.01721 |
| dev_pct_d50 | 0.880976 |
| dev_pct_d70 | -0.941474 |
| dev_pct_d90 | 0 |
| duty_linearity_pct | 1.01721 |
