# logic: reference loss flagged at the edge of 0.5 us

## What failed

The first watchdog counted 16 fb cycles of silence after its two-flop synchroniser and compare, and
its toggle flipped on the rising reference edge. In the `logic` bench (model, nominal parameters) the
loss_near case saw `locked` fall 500 ns after the last reference edge, exactly at the 0.5 us limit.

## Cause

With the reference gone, the PFD's DN stays on and pulls vctrl down, so the ring slows while the
watchdog counts. Three more fb cycles in the synchroniser brought the trip to about 19 slowing fb
cycles. A toggle on the rising edge also changed right where fb's rising edges sit in lock, so its
samples met its transitions.

## Fix

The trip now comes 16 fb cycles after the last reference edge, counting the three in the synchroniser
and its compare, and the toggle flips on the falling reference edge. The same cases then gave 440 ns
(lock point near vmid) and 400 ns (0.34 V below vmid).

## Run

`logic` bench, cases loss_near and loss_far, no corner, model.
