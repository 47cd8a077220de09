# compare: the transistor step run had not settled before its step

## What failed

The first `compare` bench at tt (schematic) stopped with "the error is still outside 5 % of the step at
the last edge", so compare.step_error_pct was not printed.

## Cause

The transistor deck starts from a preset within 0.03 % of the lock frequency, and its edge error was
still moving from -137 to +12 ps over the 8 reference cycles before the step. The step figures take the
mean of those cycles as the offset (-65 ps), while the loop settled 50 cycles after the step at +105 ps,
17 % of the 0.92 ns step away from that offset. Measured against the final value instead, the
transistors gave a peak of 1.18 ns, a time to peak of 320 ns and a settling time of 520 ns, against
1.15 ns, 220 ns and 640 ns from the model in the same band. The time to peak still carries the
start's drift.

## Fix

The bench now runs 20 reference cycles before the step and 44 after, 64 in all where it ran 58.

## Run

`compare` bench at tt, transistor step run in band 6 from 0.923 V; the model's figures from the same
run's parameter file, band 6.
