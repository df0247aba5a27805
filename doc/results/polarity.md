# Open-loop polarity

Made by `signoff sim benches/review.toml polarity --corner typical --out build/review/polarity`, on the schematic.

typical:

| figure | value |
|---|---|
| input_shift_mhz | -5.67958 |
| unit_shift_mhz | 21.5489 |
| polarity_ok | 1 |
