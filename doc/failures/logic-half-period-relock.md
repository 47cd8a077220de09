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

The half-period codes are now kept through a loss of lock and a reference loss, and searched again only
after reset or a write of N (hp_logic's half_kept, on the reference domain's reset, so the watchdog's
restart of the sequence leaves it). The spacing comes from hp_obuf's offset at the frequency in use, so
the code does not move with the loop. The waits stay as the settling rule gives them. With the change the
near loss case relocks 9.89 us after the reference returns, and the logic bench reads 0 failures of 141
checks (logic bench, model, tt parameters).

## Run

`signoff sim signoff/hubphase.toml logic --corner tt`, case loss_near: 16.69 us at commit e29370e, 9.89 us
with the codes kept.
