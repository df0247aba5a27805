# PFD transfer, reset and delay

Made by `signoff sim benches/review.toml pfd --corner typical,slow_cold,fast_hot -j 3 --out build/review/pfd`, on the schematic.

typical:

| figure | value |
|---|---|
| duty_minus97 | -0.930761 |
| duty_minus95 | -0.935366 |
| duty_minus90 | -0.898159 |
| duty_minus50 | -0.498214 |
| duty_minus10 | -0.10031 |
| duty_minus2 | -0.0210343 |
| duty_zero | -2.28642E-05 |
| duty_plus2 | 0.0209419 |
| duty_plus10 | 0.100382 |
| duty_plus50 | 0.498241 |
| duty_plus90 | 0.898203 |
| duty_plus95 | 0.934324 |
| duty_plus97 | 0.923681 |
| linearity_pct | 0.184055 |
| peak_min_v | 1.20896 |
| reset_ps | 161.903 |
| delay_ps | 89.4274 |
| power_uw | 38.9995 |

slow_cold:

| figure | value |
|---|---|
| duty_minus97 | 0.0309813 |
| duty_minus95 | -0.891895 |
| duty_minus90 | -0.89515 |
| duty_minus50 | -0.497407 |
| duty_minus10 | -0.0998947 |
| duty_minus2 | -0.0208559 |
| duty_zero | -9.05287E-05 |
| duty_plus2 | 0.0204301 |
| duty_plus10 | 0.100153 |
| duty_plus50 | 0.497595 |
| duty_plus90 | 0.894912 |
| duty_plus95 | 0.887606 |
| duty_plus97 | -0.0309929 |
| linearity_pct | 0.508786 |
| peak_min_v | 1.12007 |
| reset_ps | 253.205 |
| delay_ps | 143.228 |
| power_uw | 31.0841 |

fast_hot:

| figure | value |
|---|---|
| duty_minus97 | -0.953121 |
| duty_minus95 | -0.948374 |
| duty_minus90 | -0.898635 |
| duty_minus50 | -0.498736 |
| duty_minus10 | -0.100184 |
| duty_minus2 | -0.0206081 |
| duty_zero | 1.25286E-05 |
| duty_plus2 | 0.0206263 |
| duty_plus10 | 0.100276 |
| duty_plus50 | 0.498786 |
| duty_plus90 | 0.898709 |
| duty_plus95 | 0.948445 |
| duty_plus97 | 0.95219 |
| linearity_pct | 0.136512 |
| peak_min_v | 1.30243 |
| reset_ps | 115.104 |
| delay_ps | 64.2289 |
| power_uw | 48.2935 |
