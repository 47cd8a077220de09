# hp_qdet: search runs restarted in the middle of a gate edge

## What failed

At tt, 0.3 GHz, a read 0 search run at Q = +0.024 deg started from the averages of the settling run
and read -1.57 mV over its last reference cycle. The settling run's -0.08 mV at Q on time and its
gain of 21.8 mV/deg predicted +0.43 mV. The decisions still fell the right way, but the estimate
that places the bracket was wrong by 0.09 deg.

## Cause

The averages were kept at whole periods, 0.5 ns before I+ rises. At 0.3 GHz the Q edges at 270 deg
come 0.33 ns before that instant, and the muxes and gates take about 0.4 ns to pass them. The settling
run was caught with gate A still high, while a new run starts from the static operating point with
gate A low, so every restart put a step of a few millivolts on the averages.

## Fix

I+ now rises 0.15 ns into each run, so the kept state lies 0.7 ns after the last Q edge at 0.3 GHz.
The same bench then read +0.42 mV at Q = +0.009 deg, where its settling run predicted +0.43 mV.
