# Loop: static phase offset over 30 ps with passives low

## What failed

At the tt_rc_low crossing (tt, 1.8 V, 27 C, resistors and capacitors low) the `loop` bench at N = 5
gave static_offset_ps = 30.4 with hp_cp's RM at 40 kOhm and 33.3 with RM at 30 kOhm. The row is a
stretch goal of 30 ps. The same cells give 10.3 and 11.9 ps at tt_rc_high, and 14.5 ps at tt in the
CI run. Every other loop row is met at both crossings.

## Cause

Not found. In lock the feedback edge trails the reference by the offset, and the UP pulse is about
20 ps longer than the DN pulse (415.5 against 394.6 ps at vdd/2, RM at 30 kOhm), while the `cp` bench
gives UP and DN within 0.5 % of each other at the lock point (0.918 V). So most of the offset is not
the pump's static mismatch. RM's change moved the static mismatch at the lock point by 0.7 % and the
offset by 2.9 ps, which is what a 0.4 ns overlap of UP and DN predicts. What differs from tt_rc_high
is the pump current (68 against 46 uA), the band (6 against 1), the lock point (0.918 against
0.830 V) and the filter's capacitors. Between pulses the dummy node vdum sits 2.0 mV below vctrl at
tt_rc_low and 0.2 mV below at tt_rc_high. Which of these sets the remaining 30 ps was not traced.

## Runs

`loop` bench, schematic, at commits 511b333 (RM 40 kOhm) and 829cbdb (RM 30 kOhm); the pulse widths
and vdum from a copy of the 829cbdb lock deck with the pump's inner nodes written.
