# Model slips over 400 step instants

Made by `signoff sim signoff/matcid.toml model --corner typical,slow_hot,slow_cold,fast_cold,fast_hot -j 5 --out build/review/model`, on the model, block parameters from the extracted core.

| run | loop_gain | loop_delay_ts | lost_edges_steps | steps_with_lost_edges | widest_pfd_cycles_steps | lost_edges_returns | widest_pfd_cycles_returns | sndr_db |
|---|---|---|---|---|---|---|---|---|
| typical | 0.684191 | 0.310678 | 0 | 0 | 0.89106 | 0 | 0.82314 | 61.7197 |
| slow_hot | 0.54182 | 0.426313 | 1 | 1 | 0.92524 | 0 | 0.83309 | 61.3591 |
| slow_cold | 0.565294 | 0.342247 | 0 | 0 | 0.90681 | 0 | 0.86692 | 60.3051 |
| fast_cold | 0.769542 | 0.255439 | 1 | 1 | 0.97433 | 0 | 0.83135 | 61.2287 |
| fast_hot | 0.694927 | 0.297476 | 0 | 0 | 0.9552 | 1 | 0.9703 | 60.7977 |

## Present model

The record above was made on the model before it carried the SROs' duty tables and state error. On the present
model, with the same circuit, the model bench gives the figures below (`signoff sim signoff/matcid.toml model
--corner CORNER --out build/scratch/base_CORNER`, one corner at a time, block parameters from the extracted core).

| run | loop_gain | loop_delay_ts | lost_edges_steps | steps_with_lost_edges | widest_pfd_cycles_steps | lost_edges_returns | widest_pfd_cycles_returns | sndr_db |
|---|---|---|---|---|---|---|---|---|
| typical | 0.687944 | 0.286491 | 0 | 0 | 0.90535 | 0 | 0.82767 | 56.555 |
| slow_hot | 0.545876 | 0.43289 | 9 | 9 | 0.99842 | 0 | 0.88748 | 55.7987 |
| slow_cold | 0.568254 | 0.367443 | 3 | 2 | 0.94259 | 0 | 0.86471 | 53.2766 |
| fast_cold | 0.771807 | 0.24563 | 0 | 0 | 0.90976 | 0 | 0.81244 | 57.576 |
| fast_hot | 0.691827 | 0.275935 | 0 | 0 | 0.95252 | 0 | 0.8918 | 57.4389 |

slow_hot and slow_cold lose edges, and fast_hot keeps every edge but its widest pulse exceeds 0.93 cycle. The slow
corners remain short after three recorded attempts (doc/notes/slips-slow-corners.md). Their best figures are 0 lost
edges and 0.911 cycle at slow_hot and 1 lost edge and 0.938 cycle at slow_cold, both with the SRO switched current
raised by 20%. That change was not kept, because it raises g at fast_cold and the model bench's duty deck there
finds the two SROs 0.8% apart at fL.

## Shortened SRO stages

With the SRO's fH − fL starving devices shortened (doc/notes/sro-short-fh-starve.md), the model bench of the
clean-clone sign-off run at commit 88387c0 (`signoff run signoff/matcid.toml`, bench model, block parameters from
the extracted core and the schematics) gives:

| run | loop_gain | loop_delay_ts | lost_edges_steps | widest_pfd_cycles_steps | lost_edges_returns | widest_pfd_cycles_returns | sndr_db |
|---|---|---|---|---|---|---|---|
| typical | 0.683425 | 0.274404 | 1 | 0.96016 | 0 | 0.89524 | 59.7289 |
| slow_hot | 0.533428 | 0.413531 | 9 | 0.96203 | 0 | 0.89656 | 57.9323 |
| slow_cold | 0.478977 | 0.349418 | 19 | 0.96439 | 0 | 0.9074 | 53.6491 |
| fast_cold | 0.779413 | 0.222682 | 0 | 0.88095 | 0 | 0.85164 | 60.289 |
| fast_hot | 0.759421 | 0.258811 | 0 | 0.88496 | 0 | 0.83205 | 59.4486 |

fast_cold and fast_hot now keep every edge with a widest pulse under 0.93 cycle. typical loses one edge, and the
slow corners lose more than before, slow_cold with g down to 0.48. The transistor loop of the same run lost no edge
after its seven steps, with its widest pulse at 0.906 cycle at slow_cold and at most 0.81 at the other corners.
