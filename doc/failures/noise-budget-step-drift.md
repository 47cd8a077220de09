# Noise budget: the control step read on a drifting ring

## What failed

With the ring's floor gate behind its 1.3 MHz low-pass, the `model` bench gave no random jitter at
ss_hot. The budget's check stopped at N = 5 with K_vco 76.7 MHz/V from the sensitivity against
63.6 MHz/V from the control step (20.6 %, the tolerance is 20 %), while the `osc` bench's slope at the
same point is 67.7 MHz/V.

## Cause

The step's gain was the frequency a few cycles after the 10 mV step less the frequency of the two
cycles before it. The run starts from its operating point, and the floor's low-pass (about 120 ns, 30
cycles) is still settling when the step comes, 70 cycles in. In the run above the ring drifted from
250.41 MHz in the quiet cycles before the kicks to 250.17 MHz in the cycle before the step, so the
drift over the eight cycles of the step's wait entered the reading. Read against the quiet cycles, the
same step gave 39 MHz/V.

## Fix

The same deck is run a second time without the step, with the same kicks, and the gain is the
difference of the two runs' frequencies over the same cycles after the step. The drift is common to
both and cancels. At ss_hot the step now reads 61.1, 65.4 and 74.6 MHz/V for N = 4, 5 and 6 against
the lock points' 59.8, 67.7 and 76.2 MHz/V from the band measurement. The second run adds one ring
transient to each call.

The check still stops at ss_hot, N = 6 (90.3 against 74.6 MHz/V, 21 %). That is the sensitivity side,
which reads 13 to 21 % high at ss_hot, and is not mended here. It is not the sampling of the cycle: at
ss_hot, N = 6, twice the kicks (40) gave 91.0 MHz/V and twice the bias points (96) gave 90.3 MHz/V, the
same as the bench's 20 kicks and 48 points. The bias lies in the method itself (the held states, or
the assumption that the six outputs contribute alike), so the estimate is likely high by as much.

## Run

`model` bench at tt, ss_hot and ff_cold, schematic netlists, run folder build/model-b (estimate, model).
The denser runs are copies of `model/noise_budget.py` with KICKS or BIAS_POINTS doubled, run alone on
that bench's ss_hot lock point for N = 6 with its header and netlist.
