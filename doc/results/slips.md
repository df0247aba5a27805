# Model slips over 400 step instants

Made by `signoff sim signoff/matcid.toml model --corner typical,slow_hot,slow_cold,fast_cold,fast_hot -j 5 --out build/review/model`, on the model, block parameters from the extracted core.

| run | loop_gain | loop_delay_ts | lost_edges_steps | steps_with_lost_edges | widest_pfd_cycles_steps | lost_edges_returns | widest_pfd_cycles_returns | sndr_db |
|---|---|---|---|---|---|---|---|---|
| typical | 0.684191 | 0.310678 | 0 | 0 | 0.89106 | 0 | 0.82314 | 61.7197 |
| slow_hot | 0.54182 | 0.426313 | 1 | 1 | 0.92524 | 0 | 0.83309 | 61.3591 |
| slow_cold | 0.565294 | 0.342247 | 0 | 0 | 0.90681 | 0 | 0.86692 | 60.3051 |
| fast_cold | 0.769542 | 0.255439 | 1 | 1 | 0.97433 | 0 | 0.83135 | 61.2287 |
| fast_hot | 0.694927 | 0.297476 | 0 | 0 | 0.9552 | 1 | 0.9703 | 60.7977 |
