# Loop steps at instants over one CCO period

Made by `signoff sim benches/loop_review.toml steps -j 8 --out build/review/steps`, on the extracted core.

| run | slips | peak_phase_cycles | code_error_pct | peak_up_cycles | peak_dn_cycles | mean_code | ideal_code |
|---|---|---|---|---|---|---|---|
| slow_cold step=0.9 tdelay=0 | 0 | 0.791291 | 0.0381023 | 0.0502451 | 0.791291 | 1.14062 | 1.14159 |
| slow_cold step=0.9 tdelay=0.625n | 0 | 0.807285 | 0.0379313 | 0.049823 | 0.807285 | 1.14062 | 1.14159 |
| slow_cold step=0.9 tdelay=1.25n | 0 | 0.822094 | 0.654019 | 0.0507218 | 0.822094 | 1.125 | 1.14159 |
| slow_cold step=0.9 tdelay=1.875n | 0 | 0.850953 | 0.653963 | 0.0498449 | 0.850953 | 1.125 | 1.14159 |
| slow_cold step=0.9 tdelay=2.5n | 0 | 0.834309 | 0.65385 | 0.0497957 | 0.834309 | 1.125 | 1.14159 |
| slow_cold step=0.9 tdelay=3.125n | 0 | 0.804064 | 0.654019 | 0.0498412 | 0.804064 | 1.125 | 1.14159 |
| slow_cold step=0.9 tdelay=3.75n | 0 | 0.778752 | 1.26999 | 0.0497523 | 0.778752 | 1.10938 | 1.14159 |
| slow_cold step=0.9 tdelay=4.375n | 0 | 0.864118 | 0.653963 | 0.0498378 | 0.864118 | 1.125 | 1.14159 |
| typical step=0.9 tdelay=0 | 0 | 0.712544 | 0.864237 | 0.110673 | 0.712544 | 1.10938 | 1.1311 |
| typical step=0.9 tdelay=1.25n | 0 | 0.698279 | 0.379024 | 0.116579 | 0.698279 | 1.14062 | 1.1311 |
| typical step=0.9 tdelay=2.5n | 0 | 0.78607 | 0.864237 | 0.113743 | 0.78607 | 1.10938 | 1.1311 |
| typical step=0.9 tdelay=3.75n | 0 | 0.719653 | 0.242606 | 0.0999669 | 0.719653 | 1.125 | 1.1311 |
| typical step=-0.9 tdelay=0 | 0 | 0.779059 | 0.242662 | 0.779059 | 0.0353015 | -1.125 | -1.1311 |
| typical step=-0.9 tdelay=1.25n | 0 | 0.800408 | 0.864292 | 0.800408 | 0.0352712 | -1.10938 | -1.1311 |
| typical step=-0.9 tdelay=2.5n | 0 | 0.677511 | 1.48587 | 0.677511 | 0.0353305 | -1.09375 | -1.1311 |
| typical step=-0.9 tdelay=3.75n | 0 | 0.721262 | 0.242606 | 0.721262 | 0.035285 | -1.125 | -1.1311 |
