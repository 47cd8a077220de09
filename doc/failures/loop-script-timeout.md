# loop: script stopped by the bench's time-out

## What failed

The first runs of the `loop` script at tt and ss_hot (schematic, run side by side with other
simulations, load average 8 on 8 cores) were stopped by signoff after the bench's 30 minutes, during
the lock run. No figure came out.

## Cause

The whole deck costs about 43 ms of CPU a time step on the loaded machine, about three times what it
costs alone. The band search took 80 ns runs (about 2 minutes each) and the secant took one run more
than it needed, because a preset already within tolerance was not accepted on the first try. The lock
run's 64 cycles alone need about 33000 steps of 40 ps.

## Fix

The search runs were cut to 56 ns, with the ring read on the divider's input (ckdiv) and fb checked
for the ratio, and a preset within 0.5 % is now accepted at once. The decks save only the probed
nodes. The bench allows 90 minutes, which a run on a loaded machine can need.

## Run

`loop` bench at tt and at ss_hot, `signoff sim` with `-j 1`, before and after.
