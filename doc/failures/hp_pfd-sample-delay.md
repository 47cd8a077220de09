# hp_pfd: wide flag set for a 0.5 ns phase error

## What failed

The first cut delayed the replica's pulse end by one dlygate4sd3_1 before sampling UP and DN. The
`pfd` bench at tt flagged every cycle with fb 0.5 ns late (wide_at_0p5ns = 10).

## Cause

The dlygate4sd3_1 delay is 0.37 ns at tt with this load, not 1 ns, so UP was sampled 0.41 ns after a
normal pulse ended.

## Fix

The sample clock now passes two dlygate4sd3_1 and one clkdlybuf4s25_1, which puts the sample 0.98 ns
after the end of a normal pulse at tt. The same run gave wide_in_lock = 0, wide_at_0p5ns = 0 and
wide_at_2ns = 10.
