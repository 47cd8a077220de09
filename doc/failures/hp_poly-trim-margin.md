# hp_poly: trim margin of the drawn block

## What failed

The poly bench of the hp_poly configuration drives the extracted block alone and reads the I/Q error at
its differential outputs at codes -31, 0 and +31. The row asks that the Q side reach +4 deg and the I side
-4 deg on the worse edge. The signoff run at commit 7c09950 read 1.49 to 3.50 deg at all nine points, and
the schematic gave 1.28 to 4.73 deg in the same bench.

| corner | GHz | margin (extracted) | error at code 0 | span up | span down | margin (schematic) |
|---|---|---|---|---|---|---|
| tt | 0.2 | 2.13 deg | -2.36 deg | 4.50 deg | 4.32 deg | 1.58 deg |
| tt | 0.25 | 2.41 deg | -2.17 deg | 4.58 deg | 4.64 deg | 2.47 deg |
| tt | 0.3 | 3.09 deg | -1.47 deg | 4.56 deg | 4.21 deg | 2.74 deg |
| ss_hot | 0.2 | 2.72 deg | -1.59 deg | 4.31 deg | 4.57 deg | 3.00 deg |
| ss_hot | 0.25 | 3.50 deg | -0.68 deg | 4.18 deg | 3.77 deg | 3.06 deg |
| ss_hot | 0.3 | 1.90 deg | +1.38 deg | 3.44 deg | 3.28 deg | 3.15 deg |
| ff_cold | 0.2 | 3.44 deg | -0.97 deg | 4.40 deg | 6.06 deg | 4.73 deg |
| ff_cold | 0.25 | 1.49 deg | -3.11 deg | 4.60 deg | 4.49 deg | 1.28 deg |
| ff_cold | 0.3 | 1.89 deg | -2.82 deg | 4.71 deg | 4.68 deg | 1.63 deg |

The spans are each side's move from code 0 on the worse edge.

## Cause

The banks move each side by 3.3 to 6.1 deg from code 0, most of them near 4.5 deg, about what the
polyphase bench's trim rows read after hp_obuf (4.5 to 4.9 deg at tt). The row counts from zero, so the
error that the block already has at code 0 comes off one side, and at the polyphase's own crossings that
error is -3.1 to +1.4 deg. It moves with corner and frequency, and the layout's load changes it by up to
3 deg at a point (ff_cold, 0.2 GHz: +2.12 deg on the schematic, -0.97 deg extracted) but not its size
overall. The blocks page ties the untrimmed error after hp_obuf to the fifth and seventh harmonics that
hp_ringbuf's filters pass; this bench did not separate the harmonics.

## Status

Not fixed, no design attempt yet. The row is pending with its figures. A larger bank or smaller units
would buy span against the step rows. The driver in this bench is a stand-in for hp_ringbuf's last stage,
fitted to it at tt, 0.25 GHz only (within 0.15 deg at code 0 there), so the other points carry that caveat.
