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

## What was tried

Two layout attempts, each aimed at the reach that the drawn block loses against its schematic, not at
the error at code 0. The first (commit 17fb8dc, a lighter load on every polyphase node) left every span
within 0.05 deg (failure note on the extracted polyphase). The second (commit 619aa1d, each bit's switch
under its own units, the output capacitors turned over and R_L under the output line, which cut the
outputs' load from 17.4 to 18.0 fF to 9.9 to 10.2 fF) gave (signoff run of hp_poly at commit 619aa1d,
extracted):

| corner | GHz | margin | error at code 0 | span up | span down |
|---|---|---|---|---|---|
| tt | 0.2 | 2.12 deg | -2.39 deg | 4.51 deg | 4.33 deg |
| tt | 0.25 | 2.44 deg | -2.14 deg | 4.61 deg | 4.67 deg |
| tt | 0.3 | 3.11 deg | -1.49 deg | 4.61 deg | 4.27 deg |
| ss_hot | 0.2 | 2.77 deg | -1.55 deg | 4.35 deg | 4.62 deg |
| ss_hot | 0.25 | 3.52 deg | -0.72 deg | 4.24 deg | 3.84 deg |
| ss_hot | 0.3 | 2.00 deg | +1.34 deg | 3.52 deg | 3.36 deg |
| ff_cold | 0.2 | 3.64 deg | -0.75 deg | 4.39 deg | 6.14 deg |
| ff_cold | 0.25 | 1.48 deg | -3.12 deg | 4.60 deg | 4.51 deg |
| ff_cold | 0.3 | 1.90 deg | -2.82 deg | 4.73 deg | 4.70 deg |

Every span grew by up to 0.1 deg and the error at code 0 stayed within 0.05 deg of what it was, so the
margin still misses at all nine points, by 0.4 to 2.5 deg.

The third attempt is the sixth bank bit of DR43: 32 more units a side, so each bank holds 63, and the
unit grows from 1.2 to 1.25 um (signoff run of hp_poly at commit 01b6aaa, extracted):

| corner | GHz | margin | error at code 0 | span up | span down |
|---|---|---|---|---|---|
| tt | 0.2 | 5.61 deg | -2.13 deg | 7.74 deg | 7.54 deg |
| tt | 0.25 | 5.80 deg | -2.00 deg | 7.81 deg | 7.87 deg |
| tt | 0.3 | 6.49 deg | -1.15 deg | 7.64 deg | 7.07 deg |
| ss_hot | 0.2 | 6.00 deg | -1.40 deg | 7.40 deg | 7.82 deg |
| ss_hot | 0.25 | 6.63 deg | -0.21 deg | 7.02 deg | 6.42 deg |
| ss_hot | 0.3 | 4.03 deg | +1.73 deg | 5.81 deg | 5.76 deg |
| ff_cold | 0.2 | 6.38 deg | -1.26 deg | 7.64 deg | 9.53 deg |
| ff_cold | 0.25 | 5.00 deg | -2.91 deg | 7.90 deg | 7.72 deg |
| ff_cold | 0.3 | 5.38 deg | -2.64 deg | 8.01 deg | 7.97 deg |

The span grows far less than the capacitance, because each unit moves the phase by w R_L dC / (1 +
(w R_L C)^2) and C is now about 0.7 pF. With 1.2 um units (63 a side, same layout) the I side at
ss_hot, 0.3 GHz fell 0.05 deg short (margin 3.95 deg, signoff run of hp_poly on the tree of commit
01b6aaa with 1.2 um units), and 1.25 um units, 8 % more capacitance each, added 0.09 deg there.

## Status

Met at all nine points, with 0.03 deg to spare at ss_hot, 0.3 GHz, and the row has left
signoff/pending. The error at code 0 moved by 0.14 to 0.51 deg against the five-bit layout of commit 619aa1d. The
driver in this bench is a stand-in for hp_ringbuf's last stage, fitted to it at tt, 0.25 GHz only
(within 0.15 deg at code 0 there), so the other points carry that caveat.
