# quad bench: the chain's first edges kick the detector's averages

## What failed

The first step runs of the new quad bench read the settled level of hp_qdet's averages from the XOR
outputs over 3 periods after a 5-period start. At tt, 0.25 GHz, mismatch sample 1, the difference of the
averages, preset at 4.1 mV (its settled value at code 1), rose to 48 mV by the tenth period and was
still 9 mV off at the thirtieth (scratch run at code 1 for 160 periods, schematic). The levels read at
the fine codes were up to 2 mV (half a code) off those of long runs, and, with the gate loading of the note
on the XOR outputs, the predicted thresholds of the first tries landed 18 codes away.

## Cause

Every run starts from the chain's operating point, where the polyphase outputs sit at their common
level and both hp_obuf outputs at mid-rail. For about a period the XOR gates see no clock and rest at
complementary levels, so each drives its first pole (20 kOhm into 0.8 pF) towards a different rail
with about 50 uA. That charge, about 160 fC on each side, then spreads into the second poles and
decays with the averages' slow time constant of about 35 ns.

## What was tried

| attempt | result (tt, 0.25 GHz, sample 1, code 1, schematic) |
|---|---|
| presets of fa, va, fb and vb lowered by the kick that a short run measures after 1, 1.5 or 2 periods | the difference still overshoots by 13 to 20 mV and takes over 25 periods to return |
| hp_qdet held in power-down for the first 2, 3 or 4 periods, through its own pd pin in the bench | the kick falls to 3 mV (2 periods) and the level returns within about 15 periods |

## Fix

The bench gives hp_qdet its own power-down source, high for the first two periods of every run but the
trip runs, and reads nothing in the first 50 ns. The trip runs keep it low, since they strobe 0.2 ns
after the start, before the kick reaches the second poles.
