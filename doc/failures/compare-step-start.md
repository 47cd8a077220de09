# compare: the transistor step run has not settled before its step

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

## Second attempt

The bench then ran 20 reference cycles before the step and 44 after, 64 in all where it ran 58. The
error still climbed from -137 to +62 ps before the step, and the step figures refused it ("no clear
step", 140 ps of movement against a 0.94 ns jump). Against the final value the transistors gave a peak
of 1.15 ns, a time to peak of 300 ns and a settling time of 540 ns, against 1.15 ns, 220 ns and 640 ns
from the model in band 6 on the same run's parameters: 27 % apart on the time to peak, over the 20 %
of the row.

## Still open

The transistor loop settles to a static offset near +110 ps, and from a start at -137 ps its slow tail
(the filter's zero near 0.33 MHz) needs about 1 us, which a step run can't afford in CI's time. Either
the step figures take the final value as the offset, or the transistor run places its reference at the
static offset so that the start needs no correction. The model's time to peak is also shorter than the transistors', which the band-6 slope
(scaled from band 5 in the model) may explain. compare.step_error_pct is not printed yet.

## Fix

The compare bench now runs the whole deck a second time from the same bring-up, preset and start,
without the step, and takes the stepped run's edge error less that run's, cycle by cycle
(`step_less_drift` in `measure/step.py`). The model does the same. At tt the two transistor runs
agree to 0.000 ps over the 20 cycles before the step, and the run without the step still drifts by
14.2 ps over the 44 cycles after it, which the difference takes out. The step figures are then read
on a response that starts at -1 ns and ends near zero. The model agreement that remains is in the
failure note on the compare bench's step response.

## Run

`compare` bench at tt, both attempts, transistor step run in band 6 from 0.923 V; the model's figures
from the same runs' parameter files, band 6, run outside the bench.
The fix: `signoff sim signoff/hubphase.toml compare --corner tt` at commit 4bdada7, extracted hp_poly.
