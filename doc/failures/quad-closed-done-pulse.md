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

## And the figures at the kept code

The CI run of commit 9f6b2f5, with the fix above, ran both searches to their end (kept 12, and -1 for
the I pair) and then stopped on "i_p crosses 0.9 V on 1 rise edge(s), two are needed": the kept code's
figures were read over a window of one period, which can hold one rising edge of an output. Commit
535dc33 reads them from an edge pattern over a period and a quarter, ending a quarter period before the
record's end, as the chain's reads are taken. ``signoff sim`` of both benches on that commit met both
rows (difference 1 code each; tt, 0.25 GHz, nominal devices, schematic).
