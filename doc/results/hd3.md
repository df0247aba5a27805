# Input-stage HD3 at 596 kHz and -3 dBFS

Made by `signoff sim benches/review.toml hd3 --corner typical,slow_hot -j 2 --out build/review/hd3`, on the schematic.

typical: failed, no figures

slow_hot:

| figure | value |
|---|---|
| hd3_dbc | -71.0986 |
| fundamental_ua | 13.9816 |
