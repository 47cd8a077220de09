# noise budget: first buffer estimate overstated the output buffer's first stage

## What failed

The first cut of the buffer part of `model/noise_budget.py` read every stage one way: the stage's
noise current at its crossing, integrated on the node for the edge's duration and turned into time by
the charging current. It gave 11.5 ps rms per edge for hp_obuf, 8.8 ps of it from the first pair
(a1, b1), and the budget came out at 9.0 ps in all (N = 5, tt, schematic netlists, lock point typed in
from the loop notes, estimate from the model).

## Cause

That reading assumes a node that nothing restores during the edge, which holds for the CMOS stages of
hp_ringbuf. The first pair of hp_obuf is resistor-loaded and slow: its edge lasts 0.73 ns while its load
(14 kOhm and about 37 fF) settles in 0.5 ns, so the noise stops growing long before the crossing.

## Fix

Each stage is now read two ways at the same held state, the charge integrated over the edge and the
stationary output noise with the node free (over the slew of the pair), and the smaller stands. Both
can only overstate the error, so the smaller is still a bound. The first pair now gives 3.3 ps, hp_obuf
3.4 ps per edge, and the budget 7.4 ps.

## Run

`model/noise_budget.py` on `tests/cases/lock_point_tt_n5.txt` at tt, as a command bench, before and
after.
