# hp_ring: range moves past both targets at the crossings

## What failed

At the crossings of the specification's ranges the redesigned ring's range slid off the targets in both
directions (`osc` bench, schematic):

| crossing | lowest, band 7 at 0.4 V | highest, band 0 at 1.3 V | result |
|---|---|---|---|
| ss_cold | 0.067 GHz | 0.230 GHz | 0.25 and 0.3 GHz out of reach |
| ff_hot_low | 0.310 GHz | 0.497 GHz | every target below the window (0.3 GHz at 0.16 V) |
| tt_rc_high | 0.125 GHz | 0.317 GHz | met, 0.3 GHz locks at 1.095 V |
| tt_rc_low | 0.192 GHz | 0.402 GHz | met, 0.2 GHz locks at 0.512 V |

In the CI run of release 0.2 the range at tt, ss_hot and ff_cold is 0.151 to 0.384 GHz. The whole loop
at N = 5 could not start at ss_cold or ff_hot_low for the same reason.

## Cause

The ring's tail reference is (vctrl - Vth) over RDEG plus a floor of (vreg - Vth) over RFL, and its load
is MIM capacitance. At ss_hot and ff_cold the temperature moves Vth against the process, and the
resistor and capacitor corners go with the process, so the spread partly cancels. At ss_cold everything
is slow together (high Vth, high R, high C) and at ff_hot_low everything is fast together. vreg, which
sets the floor and supplies the ring, adds to it (0.85 V at ss_cold, 0.95 V at ff_hot_low, `reg` bench).
The bias current from hp_bias shows the same spread (7.0 uA at ss_cold, 15.4 uA at ff_hot_low).

Two bench limits showed on the way. post_osc needs two cycles within 30 mV of each grid point, and at
ss_cold the slowest bands give one near 0.5 V, so it stopped without figures. The ss_cold row above is
read from the same band files with a 60 mV window. bench/loop.py needs five ring edges in its 40 ns
count window, and band 4 at ss_cold runs at 0.118 GHz, so its band search stopped on the first count.

## Fix

None here. The band plan belongs to the ring's design, and the cell was left as it is.

## Runs

`osc` and `loop` benches at the four crossings, schematic, crossings run at commit 511b333.
