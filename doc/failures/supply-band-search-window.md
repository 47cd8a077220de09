# supply bench: band 7 too slow for the band search window at ss_hot

## What failed

With the control chain at 2.6 times its current, the `supply` bench at ss_hot printed no pushing figure:
"meas tran tb when vdiff=0 rise=7 from=50n failed" for band 7 in the band search, so every later step
lacked its band and the row was not measured. tt and ff_cold ran (0.055 and 0.052 %/%).

## Cause

The band search counts seven rises of o3p - o3n after 50 ns in a 90 ns transient, which needs about
0.17 GHz or more. Band 7 at vmid now runs at 0.169 GHz at ss_hot (the `osc` bench's curve, 0.849 V),
because the heavier load on hp_reg lowers vreg by about 20 mV. The ring is still inside its range rows.
The bench's window, not the ring, set the limit.

## Fix

The band search transient is 100 ns, which leaves room down to about 0.145 GHz. The other transients of
the bench run in the band picked for 0.2 GHz or above and were left as they were. With the kept ring
the bench gives 0.069 to 0.076 %/% at ss_hot, 0.051 to 0.056 %/% at tt and 0.051 to 0.053 %/% at
ff_cold.

## Run

`signoff sim signoff/hubphase.toml supply` at each corner, schematic, before the change
(build/jit-a1-supply-ss_hot, the chain at 2.6 times the current) and after it on the kept ring
(build/jit-a3-supply-tt, -ss_hot and -ff_cold).
