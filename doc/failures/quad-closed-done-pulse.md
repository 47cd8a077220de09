# quad: the closed searches gave no figure in CI

## What failed

In the CI run of commit 2372c4f both closed runs at tt, 0.25 GHz (nominal devices) stopped with "the
closed search gave no done within 130 reference cycles", so quad_closed_code and
quad_closed_half_code had no value. The I/Q search had finished: its log held both searches and kept
code 12 (the bench's own search kept 13), and done rose at 2.283 us.

## Cause

Two things. The bench checked done at the run's last point, but since the sequencer's handshakes were
mended (DR33) hp_trim_sar's done is a pulse of one reference cycle, and it had ended by the last read,
which comes a dozen periods after done rose. And the I pair's half-period search, with 8 bits a search
and waits of 15 down to 2 reference cycles (68 a search), needs about 175 cycles for its two searches,
more than the 130 that the I/Q search had been given; its log stopped in the second search.

## Fix

The bench takes done from the largest value of the run, and each closed run has its own limit: 150
reference cycles for the I/Q search and 200 for a half-period search. A run still stops soon after done
rises, so the limits cost nothing where the search ends early.
