# loop: start error under the 2.5 ns the lock_start row asks

## What failed

With band 6 and vctrl = 0.96 V preset, the `loop` bench at tt (schematic) locked (hold error 7.5 ps)
but printed start_error_ns = 1.28, below the 2.5 ns of the lock_start row.

## Cause

The reference's first edge was placed at 49.5 ns for a feedback edge expected near 53.5 ns. At this
preset the ring ran at 0.254 GHz, so the second feedback edge came at 50.9 ns, only 1.3 ns after the
reference.

## Fix

The reference's first edge moved to 47.5 ns. The next run at tt gave a start error of 3.28 ns and still
locked (hold error 10.0 ps, frequency error 41.7 ppm). The edge is still placed for tt alone: at ff_cold
the same deck gives 0.19 ns, which stands in the pending list until each corner gets its own preset.

## Run

`loop` bench at tt, before and after; the ff_cold figure is from the whole `signoff run`.
