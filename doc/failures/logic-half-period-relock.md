# logic: the relock after a reference loss misses 15 us with the half-period trims

## What failed

The logic bench's near loss case (DR8) stops the reference for 2 us with the loop locked near vmid at
N = 5 and asks for `locked` again within 15 us of the reference's return. With the two half-period
searches added to the sequence, lock came back after 16.69 us (logic bench, model on the tt parameters,
commit e29370e). It came back after 9.89 us when only the I/Q trim ran (commit 0e61e0f).

## Cause

After a loss the sequence runs band search and all three trims again. Each half-period search makes
eight decisions and waits before each strobe by the rule the I/Q search uses, 2.6 reference cycles for
each e-fold from the step down to 0.1 deg, for a step of 0.2 deg at 0.3 GHz: 15, 13, 11, 9, 8, 6, 4 and 2
cycles. A search then takes 84 cycles and the two pairs 6.7 us, where the lock-time budget plans 2.5 us.
Shorter waits without a measured settling would let an unsettled average decide a bit near its null,
which no later bit can mend, so the waits were not cut to fit. Lock after band search at a cold start
still meets its limit (10.7 to 11.6 us on the model, 15 allowed), because that figure does not include
band search.

## Fix

Not made. Either of two changes would meet the case. The duty mode's settling, once the detector has
the mode, may allow shorter waits, and the waits are parameters of `hp_trim_sar`. Or the sequence could
keep the half-period codes through a loss of lock and a reference loss and search them again only after
reset: the spacing comes from hp_obuf's offset, and the code is a time, so it does not move with the loop
or with N. On the model that second change would bring the case to about 10 us.

## Run

`signoff sim signoff/hubphase.toml logic --corner tt`, case loss_near, at commit e29370e.
