# hp_qdet: duty search started from the I/Q averages

## What failed

The first duty null search in the `qdet` bench (tt, 0.3 GHz, schematic, commit 8e73932) read
-0.550 deg in read 0 and -0.378 deg in read 1, a mean of -0.464 deg against the 0.1 deg row. A long
run at the same point (I pair mode, exact 50 % pair, swap = 0) settled with va - vb at +0.08 mV,
about 0.01 deg, so the detector itself was nearly balanced.

## Cause

Every run of the search started from the averages that the I/Q settling run found with Q on time.
Those hold the right mean, but in a pair mode each gate passes one phase at the clock's own
frequency, so the first filter node (fa, fb) ripples by about 45 mV, in antiphase between the two
filters. A run that starts both nodes at their mean begins about 90 mV away from the ripple's state
at the start of a period, and 62 ns later the second node still carries part of that step. The error
follows I+ and I-, not the filters, so exchanging them does not remove it.

## Fix

Read 0 first settles for 200 ns (whole periods at 0.3 GHz) from the I/Q averages, and every later
run starts from its end values. Read 1 starts from the same values exchanged between the filters.
