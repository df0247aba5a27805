# PFD transfer, reset and delay

Made by `signoff sim benches/review.toml pfd --corner typical,slow_cold,fast_hot -j 3 --out build/review/pfd`, on the schematic.

typical:

| figure | value |
|---|---|
| duty_minus97 | -0.928571 |
| duty_minus95 | -0.932925 |
| duty_minus90 | -0.898327 |
| duty_minus50 | -0.498477 |
| duty_minus10 | -0.100457 |
| duty_minus2 | -0.0210575 |
| duty_zero | -2.27151E-05 |
| duty_plus2 | 0.0209706 |
| duty_plus10 | 0.100429 |
| duty_plus50 | 0.498201 |
| duty_plus90 | 0.898021 |
| duty_plus95 | 0.930739 |
| duty_plus97 | 0.91186 |
| linearity_pct | 0.197939 |
| peak_min_v | 1.20954 |
| reset_ps | 165.743 |
| delay_ps | 89.4968 |
| power_uw | 40.8737 |

slow_cold:

| figure | value |
|---|---|
| duty_minus97 | 0.0309452 |
| duty_minus95 | -0.887644 |
| duty_minus90 | -0.892795 |
| duty_minus50 | -0.497989 |
| duty_minus10 | -0.100132 |
| duty_minus2 | -0.0208989 |
| duty_zero | -8.99652E-05 |
| duty_plus2 | 0.0204815 |
| duty_plus10 | 0.100137 |
| duty_plus50 | 0.497472 |
| duty_plus90 | 0.891376 |
| duty_plus95 | 0.88024 |
| duty_plus97 | -0.0310014 |
| linearity_pct | 0.862432 |
| peak_min_v | 1.12005 |
| reset_ps | 259.353 |
| delay_ps | 143.254 |
| power_uw | 32.6739 |

fast_hot:

| figure | value |
|---|---|
| duty_minus97 | -0.951681 |
| duty_minus95 | -0.948365 |
| duty_minus90 | -0.898698 |
| duty_minus50 | -0.498828 |
| duty_minus10 | -0.100213 |
| duty_minus2 | -0.0206483 |
| duty_zero | 1.42176E-05 |
| duty_plus2 | 0.0206711 |
| duty_plus10 | 0.100255 |
| duty_plus50 | 0.498747 |
| duty_plus90 | 0.898632 |
| duty_plus95 | 0.948249 |
| duty_plus97 | 0.949865 |
| linearity_pct | 0.136797 |
| peak_min_v | 1.30273 |
| reset_ps | 118.12 |
| delay_ps | 64.1757 |
| power_uw | 50.5111 |
