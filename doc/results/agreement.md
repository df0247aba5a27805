# Model against the transistor loop at dc inputs

Made by `signoff sim benches/loop_review.toml agreement --corner typical --out build/review/agreement`, on the extracted core and model.

typical:

| figure | value |
|---|---|
| dc_error_pct | 0.407837 |
| iu_ua | 7.95677 |
| codes_per_cycle | 3.74522 |
| transistor_m090 | -1.12242 |
| model_m090 | -1.12183 |
| transistor_m045 | -0.551085 |
| model_m045 | -0.561336 |
| transistor_p000 | -0.00653755 |
| model_p000 | -0.000265367 |
| transistor_p045 | 0.55016 |
| model_p045 | 0.56026 |
| transistor_p090 | 1.11246 |
| model_p090 | 1.12111 |
