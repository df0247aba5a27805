# Pair mismatch by device group

Once the tails were degenerated, the pair's mismatch at typical was 0.43% sigma (12 fixed-seed samples of a short
copy of the cco deck, schematic), above the first cut's 0.35%. Runs with mismatch switched on in one device group
at a time (mm_ok = 0 on every other device) gave these sigmas.

| Group | Sigma, % |
|---|---|
| tails with 1u/4u degeneration resistors and cascodes | 0.31 |
| tails with 4u/16u resistors and cascodes | 0.077 |
| rings (ten 0.3 um devices a side) | 0.135 |
| input sinks, 24u/4u | 0.085 |
| input sinks, 48u/8u | 0.043 |
| DAC units at mid code | 0.045 |
| input cascodes | 0.005 |
| bias, restorers | 0.034 |

The 1u wide tail resistors carried most of it, through their absolute width mismatch. With the wider resistors and
sinks the groups add to about 0.18% in quadrature, but the run with every device drawing mismatch still gave 0.32%
(12 samples), which the group runs do not explain. The rings now lead the groups, through the absolute length
mismatch of their 0.3 um devices, which does not shrink with area. Longer ring devices would lower it but also
slow the ring node and raise the loop delay, so the rings were left as they are. The offset target of 0.16% sigma
is not met.
