# quad bench: the chain still settling in the first reads

## What failed

With a 5-period start, the kept code's read at tt, 0.25 GHz, sample 1 gave 4.19 deg at the sampling
instants, and 4.98 deg with a 12-period start (schematic). Period by period, the I- rising edge sat
184.7 deg after I+ in the third period and 189.0 deg after the twelfth.

## Cause

The run starts from the operating point, where the polyphase's coupling capacitors hold the DC levels
of a chain at rest. Once the ring buffer switches, its mean levels move and the coupling capacitors
recharge through the loads with about 12 ns, which shifts each buffer's input and so the spacing of its
+ and - edges. The obuf tail kick (DR28) adds to it where it is not preset.

## Fix

No read is taken in the first 50 ns of a run (12 periods at 0.2 GHz, 13 at 0.25 GHz, 15 at 0.3 GHz),
after which the spacing moves by under 0.1 deg. The obuf tail gates start preset for their kick.
