# Input-stage HD3 at 596 kHz and -3 dBFS

Made by `signoff sim benches/review.toml hd3 --corner typical,slow_hot -j 2 --out build/review/hd3`, on the schematic.

typical:

| figure | value |
|---|---|
| hd3_dbc | -72.3659 |
| fundamental_ua | 13.9895 |

slow_hot:

| figure | value |
|---|---|
| hd3_dbc | -71.5753 |
| fundamental_ua | 13.9855 |
