# quad: I/Q bank steps out of order at ss_hot, 0.3 GHz, sample 6

## What failed

The quad bench stopped on this sample because the detector's level crossed the I/Q search's trip three
times over the fine codes. The pair means on the I/Q axis, at the kept half-period codes, read (deg):

| code | -6 | -5 | -4 | -3 | -2 | -1 | 0 | +1 |
|---|---|---|---|---|---|---|---|---|
| 2 periods of settling | -0.40 | -0.24 | -0.51 | -0.32 | +0.31 | +0.47 | +0.44 | +1.13 |
| 5 periods of settling | -0.41 | -0.29 | -0.53 | -0.32 | +0.30 | +0.45 | +0.49 | +1.12 |

A step of the banks is about 0.16 deg. Here some steps go back by up to 0.24 deg and others forward by
up to 0.63 deg (runs by hand of the quad bench, schematic, commits 1124977 and the same with five
periods of settling). The same sample at 0.25 GHz and the other samples at ss_hot, 0.3 GHz read steps
in order, for example sample 5: -0.18, -0.03, +0.11, +0.28 deg at codes -2 to +1.

## Cause

Not traced. The reads repeat within 0.05 deg with five periods of settling in place of two, so they
are not a settling tail: the banks' steps at this sample are out of order. The next step is the
polyphase bench at this sample, code by code, with each bank unit's switch node probed.

## Fix

In the bench, where the level crosses the trip more than once, the threshold is where a least-squares
line through that state's reads crosses it (the quad page), since the product's SAR decides at each code
on whichever side that code's level lies, and which of the codes between the crossings it keeps is
uncertain by as much. The banks themselves are not changed.
