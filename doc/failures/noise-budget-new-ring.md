# noise budget: K_vco check fails on the redesigned ring

## What failed

The `model` bench calls the noise budget at each N. On the ring of release 0.2 the script stopped at
every corner with "the sensitivity gives K_vco = 5.9 MHz/V but the control step 83.4 MHz/V, so the bias
points do not resolve the cycle" (tt, N = 4, schematic), and no random jitter figure came out. The same
script had agreed within 20 % at every point on release 0.1's ring.

## Cause

Not separated yet. The script reads the control gain through the impulse sensitivity and the noise
current into o1p with every ring output held at one state of the cycle. Release 0.1's ring was starved
at the pull-down alone. The new ring starves each inverter at both ends, so a held output that sits
between the rails draws current from both tails, and a change of vctrl moves both. If the two partly
cancel in the held circuit but not in the running ring, the sensitivity-based gain comes out low, as
seen. That is a reading of the method, not a measured cause.

## Fix

None yet. The `model` bench now prints its other rows when the estimate can't be made and leaves
`rj_rms_ps` out, so the random jitter row stands unmeasured in the pending list instead of voiding
bandwidth, margin, ripple jitter and lock time. A fix would hold the outputs through the tails' own
currents (or read the charge into each node from the running transient) so that the held circuit draws
what the running ring draws.

## Run

`model` bench at tt, ss_hot and ff_cold, CI run of release 0.2 (schematic).
