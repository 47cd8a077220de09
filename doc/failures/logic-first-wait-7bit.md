# logic: no wait before the first trial of a 7-bit I/Q search

## What failed

hp_trim_sar held one wait table for 8 bits and one for every other width. At 7 bits, the I/Q code of a
bank with a sixth bit, the first trial's entry was the unused top entry of the 6-bit table, 0. The first
trial of each search was then strobed one reference cycle (20 ns) after its code jump, mode change or
swap, when hp_qdet's two 16 ns RC sections are about a third settled (1 - 2.25 e^-1.25 = 0.36). The
quad bench's searches decide at once on measured thresholds, so they could not see it.

## Cause

The sign bit reads the detector's old side whenever the code held before the start lies beyond the
null, seen from code 0. With the code at +63 and the null moved to +20.5, the sections hold +42.5 codes
of error, the new error at code 0 is -20.5, and 20 ns later the second section still reads about +20. The
search then runs in the negative half, ends at -1 and keeps -1 with no cal_fail, 21 codes from the rule's
20.

## Fix

A table for each width used, each entry from the detector's settling after that bit's move (the logic
page, Wait tables), and any other width stops at elaboration. The fix kept tables for 6, 7 and 8 bits,
and the 6-bit table went when the I/Q code moved to 7 bits. The 7-bit first trial waits 13 cycles and
bit 5 waits 12.

The logic bench's slow_rule case runs the 7-bit search on a detector that settles through two 16 ns
sections in a row, each calibration starting from the code the last one kept. With the new table it
keeps the rule's code in 402 calibrations across the range and in 16 started from an end of the range
beyond the null. With the fault patch (tests/faults/logic_first_wait_7bit.patch, the first entry at 0)
it keeps a wrong code in 7 of the 402 and in all 16 far-side starts, for example -1 for a null at +20.5,
with cal_fail low in every one. With the first wait at 1, 2, 3 and 4 cycles the far-side starts still
kept 8, 3, 1 and 1 wrong codes of 16 (a null 0.5 code from zero after a jump of 63 codes needs about
seven time constants), so the case sees a short wait as well as none.

## Run

Icarus, `bench/logic/tb_units.sv` case slow_rule on the RTL of this change and on copies with the first
7-bit entry at 0 to 4 (scratch runs, RTL alone, no model parameters); tests/test_trim_waits.py applies
the patch to a copy and expects the kept codes to fail. The sign-off configuration plants the same
patch as a fault that must raise the logic bench's failures.
