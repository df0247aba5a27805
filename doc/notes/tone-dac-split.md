# DAC share of the tone record's CCO-path error

The DAC was driven on the real bias cell and CCO pair by the model's da and db for the −3 dBFS tone of the tone
deck, with the model's own tone on the photodiodes, for 1024 clocks after a 32-clock lead-in (bench `dac_codes` of
benches/loop_review.toml, `make dac-codes`, typical, extracted core, other cells as schematics). The current that
the DAC delivers into each ring node was integrated over each clock and held to a line in the clock's code and
the code before it. What the line leaves is an error at the loop's input and is given below the tone as
doc/notes/tone-integration.md gives the CCO path.

| Run | Maximum step | DAC into free ring nodes (dBc) | DAC into held ring nodes (dBc) | Fitted unit (uA) |
|---|---|---|---|---|
| build/review/dac_codes | 100 ps | −62.0 | −101.2 | 7.922 (free), 7.957 (held) |
| build/review/dac_codes_25p | 25 ps | −65.2 | −94.6 | 7.927 (free), 7.957 (held) |

The block parameters give a unit of 7.957 uA, which the held runs return exactly.

With its outputs held at the mean ring-node voltage (0.548 V) the DAC is some 30 dB below every other error of the
loop, so neither its switching nor the reference line that it shares with the tails (0.41 mV of ripple on iref)
sets the tone record's error. Into the free ring nodes, which swing from 0.49 to 0.74 V at the CCO rate, the
error rises to −62 and −65 dBc. The static output curve of the DAC moves by only 0.1% from 0.3 to 0.8 V (scratch
dc sweep, typical), so the error comes from the swing itself. It holds a component at the tone of 52 nA, 0.37% of
the tone, which neither the codes, the number of switching units nor the per-clock ring-node voltages explain. In
the loop that part is a gain error. What is left after the tone and its second and third harmonics are taken out
is −65.6 dBc (100 ps) and −66.6 dBc (25 ps).

The tone record's CCO path was −62.3 dBc at the 100 ps step and −56.5 dBc at 25 ps (doc/notes/tone-integration.md).
At 100 ps the DAC into the free ring nodes could account for it, but at 25 ps the DAC's share falls while the
record's CCO-path error rises by 6 dB, so the DAC is not the block that the tighter step exposes.
