# hp_ring: PMOS tail gates lagged the control by tens of nanoseconds

## What failed

The `osc` bench reads each band on a rising ramp of vctrl. The same ramp run downwards (development
deck, bands 0 and 7, tt, schematic) read 3.0 to 3.4 % higher on average, up to 4.2 %, so the ring's
frequency was trailing vctrl.

## Cause

The follower MSH that sets pg, the gate of MPC and of the six PMOS tails, ran at about 2 uA into a
200 kOhm resistor. Those gates add up to a few picofarads, so pg settled in tens of nanoseconds and
could only fall as fast as 2 uA discharges them. In the loop that is a pole near the 2 MHz crossover.

## Fix

MSH is twice as wide and runs at about 25 uA into 12 kOhm, which moves the pole to about
20 MHz by a square-law estimate. The two ramps then differ by 0.7 to 0.8 % on average (at most 1.0 %), about what a time
constant of 8 ns leaves on a 435 ns ramp. The faster follower lifted pc and the frequency, so RDEG and the tails were resized
with it.

## Run

Development deck: the `osc` bench with bands 0 and 7, rising and falling ramps, tt, schematic; before
and after.
