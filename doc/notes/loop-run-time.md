# Sign-off run over 30 minutes with the agreement bench

With the agreement bench in signoff/matcid.toml, the clean-clone `.ci/run` took 30 min 26 s on 8 cores (220 minutes
of CPU) against 22 min 9 s (152 minutes) without it. Alone, the bench takes 32 minutes of CPU, and one of its runs
(+0.9 FS) 465 s. With every core busy all runs slowed down, and the seven loop runs ended 22 to 28 minutes after
the start instead of 17 to 20. The five agreement runs were queued behind the block runs and began 12 minutes in.

Nine tenths of a loop run's time is spent loading the devices (PSP), so the cost follows the number of time
points. A copy of the typical +0.9 loop run of that sign-off run (extracted core), cut to 250 ns, was run in
ngspice with one option changed at a time:

| integration | time points | rejected | iterations | CPU |
|---|---|---|---|---|
| gear (maxord 2) | 5772 | 1104 | 26004 | 234 s |
| gear, trtol = 14 | 4322 | 500 | 21966 | 197 s |
| trapezoidal | 4029 | 370 | 19920 | 184 s |
| trapezoidal, trtol = 14 | stopped at 82 ns, time step too small at iref | | | |

Neither saving holds over the corners (`signoff sim signoff/matcid.toml loop`, extracted core):
- With the trapezoidal rule every run completed, but at fast_cold and fast_hot the mean code error after the +0.9
  step was 10.2% and 9.3% FS (0.04 to 1.21% with gear in the sign-off run), and at fast_cold the digital supply
  current over the window was 4% higher than with gear. The other corners agreed with gear. Ringing of the logic's
  fast edges, which gear damps, is the likely cause; it was not traced further. An agreement run at +0.9 took
  351 s under the trapezoidal rule against 465 s with gear.
- With gear and trtol = 14, three of the seven runs (typical +0.9, fast_cold, fast_hot) stopped with a time step too
  small at iref.

Copies of the model's cco deck from that sign-off run (extracted core) completed at all five corners under the
trapezoidal rule, fast_cold included, but at typical (`signoff sim signoff/matcid.toml loopgain`) it moved the
restorer and PFD delays by 9 to 10% and the DAC lag by 7%, so the model's parameters would no longer come from
the integration that the loop runs use.

The agreement bench therefore stays a make target (`make agreement`) outside the sign-off run, and the decks keep
gear at the default tolerance.
