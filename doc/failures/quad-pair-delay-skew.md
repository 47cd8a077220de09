# quad: a pair's delay skew that the duty mode cannot see

## What failed

At ss_hot, 0.25 GHz, mismatch sample 6, iq_error read 1.39 deg against 1.0 after every search ended
inside its range, and half_null_deg read 0.79 deg on the Q pair (run by hand of the quad bench,
schematic, commit 0c64ed7). The other nine samples run by hand on the same commit read 0.23 to 0.92 deg.

## Cause

The rising and falling edges of the chain's Q outputs, read period by period in the same run at the
kept codes, gave a rising spacing error of +0.49 to +0.56 deg and a falling one of +0.97 to +1.06 deg:
q_n sat about 0.78 deg late against q_p on both edges, with the two duty cycles within 0.3 deg of each
other. The I pair read -0.06 and +0.05 deg. hp_obuf's outputs each rise on a PMOS path and fall on an
NMOS path, so a mismatch in one output's drivers delays that output alone; it is not a duty error.

The duty mode compares the two outputs' duty cycles, so its null is where the rising and falling
spacing errors are equal and opposite, and a delay of one output on both edges leaves both duty cycles
as they were. The half-period trim is an offset at the first stage, which moves the rising and falling
spacings in opposite directions. So the searches leave that delay in the rising-edge spacing, where the
ADC samples. The figure half_null_deg was half the sum of the two spacing errors, which is this delay
and not the duty mode's own null. It is now half their difference, the duty error that the detector
nulls. The delay is printed as half_i_skew_deg and half_q_skew_deg, and it stays in iq_error.

## What was tried

hp_obuf's output latch at twice its width (MP_CCP and MP_CCN 10/0.15, MN_CCP and MN_CCN 5/0.15), which
should pull the two outputs' crossings together, on the samples with the largest iq_error or delay
(runs by hand of the quad bench, schematic: the latch as drawn at commit 2df7e81, the wide latch at
commit 94b4bc5 with the latch edited in the corner's netlist; the two commits differ only in how the
bench places a read's window and a threshold):

| corner, GHz, sample | iq_error, latch as drawn | iq_error, latch twice as wide | Q pair's delay, as drawn / wide |
|---|---|---|---|
| ss_hot, 0.25, 6 | 1.39 | 0.68 | 0.79 / 0.58 |
| tt, 0.3, 1 | 0.94 | 0.85 | 0.29 / 0.29 |
| tt, 0.2, 6 | 0.52 | 0.99 | 0.56 / 0.46 |
| tt, 0.25, 3 | 0.82 | 1.08 | 0.11 / 0.15 |
| tt, 0.3, 2 | 0.92 | 1.43 | -0.27 / -0.26 |

The delay fell by at most a quarter, and the duty mode's own null with mismatch grew (up to 0.65 deg),
so three of the five samples got worse. The latch was left as drawn.

## Fix

Not made. The next attempt is a duty mode that senses the rising-edge spacing itself (each average
taking a set-reset latch set by one output's rising edge and reset by the other's), so that the trim
puts the rising edges half a period apart and the falling edges take the delay.
