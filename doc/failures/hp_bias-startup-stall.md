# hp_bias: start-up stalled while the regulator filters charged

## What failed

In the start-up part of the `reg` bench at tt (vdd ramped from 0 in 1 us), ib_cp stopped near 4 uA
for about 8 us before it reached 10 uA (ib_settle_s = 12.2 us).

## Cause

The gate of the MN2 cascode (MNC) was taken from nx, the node under the replica. During start-up the
gate filter of each hp_reg (50 kOhm and 40 pF) charges from vref_reg, and MP3 can only give it 10 uA,
so vref_reg and nx sagged. MNC then starved MN2 and the core ran at part of its current until the
filters were charged.

## Fix

MNC now has its own bias, a quarter-size mirror leg (MP4) into a long nfet_01v8 diode (MCB) near
0.9 V, so the core no longer depends on the regulator reference. The same run gives
ib_settle_s = 1.3 us. The regulator output still takes about 20 us to come within 2 %, set by the
filter and the 10 uA that charges it.
