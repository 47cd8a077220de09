# loop: slow settling with the first-cut filter and stand-in regulators

## What failed

The second swap deck (every block on transistors but hp_bias and hp_reg, which were ideal stand-ins;
band 3 preset at vctrl = 0.75 V; tt, schematic) had not settled after 110 reference cycles. Over the last
20 cycles the frequency error was 119 ppm, and after the first microsecond the edge error, read every
fifth cycle, still swung between -122 and +131 ps.

## Cause

Not separated. Three things differed from the run that settled: the first-cut filter (R1 15 kOhm,
C1 20 pF, C2 1.4 pF), which with the measured 137 MHz/V puts the crossover near 3.4 MHz instead of
2 MHz; a time step of 25 ps instead of 40 ps; and a band preset 8 % off the target, which the loop had
to pull in.

## Fix

The filter was re-sized from the measured gain (R1 9 kOhm, C1 36 pF, C2 2.2 pF) and the preset taken from
the `osc` bench on the real regulator. The `loop` bench then settled within about 1.1 us (hold error
10.0 ps at tt). Which of the three changes mattered most was not run separately.

## Run

The swap 2 development deck at tt (not kept), then the `loop` bench at tt.
