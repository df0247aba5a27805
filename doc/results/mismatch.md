# Loop on fixed-seed mismatch samples

Made by `signoff sim benches/loop_review.toml mismatch -j 8 --out build/review/mismatch`, on the extracted core.

| run | slips | peak_phase_cycles | code_error_pct | peak_up_cycles | peak_dn_cycles | mean_code | ideal_code |
|---|---|---|---|---|---|---|---|
| typical step=0.9 sample 1 | failed, Error: Transient op failed, timestep too small | | | | | | |
| typical step=0.9 sample 2 | 0 | 0.734665 | 1.03098 | 0.0332799 | 0.734665 | 1.10938 | 1.13539 |
| typical step=0.9 sample 3 | failed, Error: Transient op failed, timestep too small | | | | | | |
| typical step=0.9 sample 4 | 0 | 0.751149 | 0.156656 | 0.174282 | 0.751149 | 1.125 | 1.12893 |
| typical step=-0.9 sample 1 | failed, Error: Transient op failed, timestep too small | | | | | | |
| typical step=-0.9 sample 2 | 0 | 0.734652 | 0.41175 | 0.734652 | 0.17038 | -1.125 | -1.13539 |
| typical step=-0.9 sample 3 | failed, Error: Transient op failed, timestep too small | | | | | | |
| typical step=-0.9 sample 4 | 0 | 0.712958 | 0.156656 | 0.712958 | 0.0351231 | -1.125 | -1.12893 |
