# hp_poly: the trim cut not settled at ss_cold

## What failed

On the new buffer chain the crossings' trim cut read poly_settle (at most 0.02 deg change of a code's
error when its window starts half a period earlier) at 0.056 deg at ss_cold (ss, 1.71 V, -40 C,
passives high), on code 0, and 0.044 deg on code -31. The other crossings read at most 0.018 deg, and
the former chain read 0.004 to 0.011 deg where it gave edges (`trim_ends` at 0.25 GHz, schematic,
crossings run at commit 7e7953b, cells of 0c64ed7, run folder build/crossings-chain).

## Cause

Partly traced. The cut enters code 0 by switching all five I-side units off at once (the full sweep
enters it from code -1, one unit), and code -31 is its first code, entered while the chain's own start
still settles. The I pair's common mode, (poly_ip + poly_in) / 2 averaged over each period of the run's
own record:

| crossing | last period of code -31 | period that holds the switch | last period of code 0 | change over that last period |
|---|---|---|---|---|
| ss_cold | 788.9 mV | 781.2 mV | 803.6 mV | +1.7 mV |
| tt_rc_low | 858.3 mV | 846.4 mV | 862.9 mV | +0.7 mV |

At ss_cold the common mode still rises 8.7 mV in the last period of code -31. Switching units off steps
the common mode as switching them on does, and it comes back through the 5 kohm R_L, slowest with the
resistors high and cold. This is the mechanism of the failure note on the bank settling, which holds the
open poly_settle row at the sign-off corners (0.0498 deg at ss_hot, 0.2 GHz, code -31). How much of each
code's drift the common mode gives, against the pair's differential settling, was not split.

## Fix

None here; the next attempt on the bank settling (a lower R_L with the swing taken back in hp_ringbuf)
is in that note.

## Runs

Crossings run at commit 7e7953b, schematic; the common mode read from the run's own poly_sweep record.
