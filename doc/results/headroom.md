# Input path headroom

Made by `signoff sim benches/review.toml headroom --corner typical,slow_hot,slow_cold,fast_cold,fast_hot -j 5 --out build/review/headroom`, on the schematic.

| run | ring_node_v | input_node_v | tail_ua | sink_mv | input_cascode_mv | tail_cascode_mv | tail_mv | dac_source_mv | dac_cascode_mv |
|---|---|---|---|---|---|---|---|---|---|
| typical | 0.546275 | 0.328854 | 44.2436 | 167.714 | 88.4354 | 259.082 | 23.5798 | 43.4092 | 116.263 |
| slow_hot | 0.575623 | 0.344863 | 44.2855 | 153.367 | 81.9108 | 63.9437 | 16.729 | 31.2036 | -73.0176 |
| slow_cold | 0.611221 | 0.39933 | 43.8451 | 269.208 | 107.894 | 139.085 | 7.0135 | 21.6977 | -2.9408 |
| fast_cold | 0.514736 | 0.316152 | 44.1015 | 187.15 | 92.7715 | 467.193 | 26.533 | 43.1307 | 317.199 |
| fast_hot | 0.471832 | 0.26142 | 44.4814 | 71.7598 | 59.7095 | 404.312 | 35.2308 | 58.0557 | 257.864 |
