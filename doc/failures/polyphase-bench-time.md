# polyphase bench: one transient of 63 codes ran past its time limit

## What failed

Release 0.1 ran one transient per trim code, 11 cycles each from a fresh operating point, and the bench
took 134 CPU-minutes over its nine corner and frequency runs in CI. The first single-transient version
kept the same 8 cycles of settling and 3 measured cycles a code. At tt, 0.25 GHz it had not finished
after 20 minutes (18.6 CPU-minutes) and signoff stopped it, so no figure came out.

## Cause

The time went into the cycles, not into the operating points: the deck costs about 2 CPU-seconds a
cycle at tt with 200 steps a cycle, and 8 + 63 x 11 cycles is about 700 of them. The kit buffers that
now drive the trim pins add about a sixth.

## Fix

Each code settles within about a cycle of its switch. In a scratch cut of the deck (the first 18 codes,
6 cycles each, tt, 0.25 GHz), a code's error over 2.5 cycles changed by at most 0.02 deg (code -15,
where all four I-side low bits switch) between a window that starts at the switch and one that starts
a cycle later, and by under 0.001 deg after that. The first code settles more slowly, because all five
I-side bits switch on together a few cycles after the operating point: 0.056 deg over its first cycle
and 0.009 deg over its third.

The deck now gives each code 2 cycles to settle and keeps 2.5, 296 cycles in all with the start.
post_polyphase prints settle_drift_max_deg, the largest change of a code's error when its window starts
half a period earlier, and the poly_settle row holds it to 0.02 deg. At tt, 0.2 GHz, with 1.5 cycles of
settling, that figure read 0.019 deg (codes -31 and 16, where every bit of a side switches) and the
largest step 0.225 deg; with 2 cycles the largest step read 0.197 deg, so 1.5 cycles were not enough
for the steps although the drift passed. The same run with the sweep 4 cycles after the operating point
read a drift of 0.044 deg at code -31 alone. Only the first code showed it, so we take it for the
start-up from the operating point, and the sweep now starts after 12 cycles at code 0.

## Runs

Bench polyphase, schematic, step period/200, trap as before, one signoff sim at a time on a shared
machine (CPU time of ngspice and the script together).

| corner, frequency | CPU time |
|---|---|
| tt, 0.2 GHz (sweep 4 cycles after the operating point) | about 9.5 minutes, ngspice alone |
| tt, 0.3 GHz | 8.5 minutes |
| ss_hot, 0.3 GHz | 9.3 minutes |
| ff_cold, 0.2 GHz | 7.7 minutes |

The other five points were not run with the final deck. At this rate the nine runs take about 80
CPU-minutes, against 134 in release 0.1.
