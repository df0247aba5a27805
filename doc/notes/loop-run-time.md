# Sign-off run over 30 minutes with the agreement bench

With the agreement bench in signoff/matcid.toml, the clean-clone `.ci/run` took 30 min 26 s on 8 cores (220 minutes
of CPU) against 22 min 9 s (152 minutes) without it. Alone, the bench takes 32 minutes of CPU, and one of its runs
(+0.9 FS) 465 s. With every core busy all runs slowed down, and the seven loop runs ended 22 to 28 minutes after
the start instead of 17 to 20. The five agreement runs were queued behind the block runs and began 12 minutes in.

Nine tenths of a loop run's time is spent loading the devices (PSP), so the cost follows the number of time
points. A copy of the typical +0.9 loop run to 250 ns was run with one option changed at a time:

| integration | time points | rejected | iterations | CPU |
|---|---|---|---|---|
| gear (maxord 2) | 5772 | 1104 | 26004 | 234 s |
| gear, trtol = 14 | 4322 | 500 | 21966 | 197 s |
| trapezoidal | 4029 | 370 | 19920 | 184 s |
| trapezoidal, trtol = 14 | stopped at 82 ns, time step too small at iref | | | |

Neither saving holds over the corners (`signoff sim signoff/matcid.toml loop`, extracted core):
- With the trapezoidal rule every run completed, 25% faster, but at fast_cold and fast_hot the mean code error after
  the +0.9 step was 10.2% and 9.3% FS (0.04 to 1.21% with gear), with the digital supply current 4% higher. The
  other corners agreed with gear. The logic's fast edges ring under the trapezoidal rule, which gear damps.
- With gear and trtol = 14, three of the seven runs (typical +0.9, fast_cold, fast_hot) stopped with a time step too
  small at iref.

The model's cco deck under the trapezoidal rule completed at all five corners, fast_cold included, but it moved the
restorer and PFD delays by 9 to 10% and the DAC lag by 7% at typical, so the model's parameters would no longer
come from the integration that the loop runs use.

The agreement bench therefore stays a make target (`make agreement`) outside the sign-off run, and the decks keep
gear at the default tolerance.
