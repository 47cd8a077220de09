# noise budget: twelve bias points read the ring's noise low

## What failed

The first cut of `model/noise_budget.py` read the ring's device noise at 12 points of the cycle. At
ss_hot (N = 5, band 4 at 0.774 V, schematic netlists) its own check, the 1 kOhm at vctrl read through
the sensitivity, gave K_vco = 45 MHz/V, while a 10 mV step of vctrl in the same transient gave
75 MHz/V. The jitter estimate was 6.9 ps.

## Cause

The tail current reaches a ring output only while that stage's input device conducts, a short part of
the cycle, and the mean of h times the noise over 12 samples missed most of that window. The same
error shrinks every part of the ring's noise, not only the check.

## Fix

48 points, and the script now stops when the check and the step differ by more than 20 %. With 24
points the check read 66 MHz/V and the estimate 9.0 ps, with 48 points 74.6 MHz/V and 10.0 ps.

A later attempt to save CPU time let the ring settle for 10 cycles instead of 14. At ss_hot the kicks'
fit then took in cycles whose frequency was still rising by 0.1 % a cycle, left 1.6 ps rms, and the
check read 6.6 MHz/V, so the run stopped. The settling is back to 14 cycles, and each kick's phase is
now counted from the last crossing before it, the reference the bias points use, rather than from the
fitted grid. With that the check reads 96 MHz/V against a step of 85 MHz/V (read after 8 cycles,
where the step settles slowly through the regulator) and the estimate is 11.7 ps.

## Run

`model/noise_budget.py` on `tests/cases/lock_point_ss_hot_n5.txt` at ss_hot, as a command bench, with
12, 24 and 48 bias points, then with 10 and 14 cycles of settling (estimate, model).
