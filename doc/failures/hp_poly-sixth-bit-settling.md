# hp_poly: the sixth bit doubled the bank's settling kick

## What failed

With the sixth bank bit (DR43) the polyphase bench at ss_hot, 0.3 GHz read trim_step at 0.327 deg
against its 0.3 deg, where the five-bit block read 0.19 deg. The step is the one from code -63 to -62,
the first two codes of the sweep. Every other step there lies within -0.002 and 0.158 deg, and the
bank's own largest step is 0.147 deg (code -4 to -3). poly_settle read 0.084 deg at code 32 and 0.048
deg at code -63, and code 33 steps back by 0.002 deg (polyphase bench at commit 01b6aaa, ss_hot,
0.3 GHz, extracted).

## Cause

This is the mechanism of the failure note on the bank settling, at twice the size. An off unit's plate
floats near vss, so switching units on pulls the output's common mode down by a share of their charge,
and it comes back through the 5 kohm R_L. Code -63 is entered from code 0 by switching all 63 I-side
units at once, and code 32 by switching 32 Q-side units on as 31 switch off. Two periods of settling
leave code -63 about 0.2 deg from where code -62 and the steps around it put it, so the bench reads the
tail of the kick as a step. At ff_cold, 0.2 GHz the same codes drift by 0.004 and 0.026 deg and the
largest step is 0.226 deg, at code -1.

## Fix

The bench's first code. The polyphase deck now holds every I bit high from time 0 by a series source
on each bit, so code -63 settles with the chain before the sweep starts, as every later code settles
from its neighbour (commit d843cb3). ss_hot, 0.3 GHz then reads a largest step of 0.158 deg (signoff
sim of the polyphase bench, extracted), and trim_step holds there.

The kick itself. A longer dwell would read code 32 settled but spend CPU that DR46 asks back, and it
would also hide the kick from poly_settle. A DC path that holds each off plate at the output's level is
the fix in the block, and needs a device that does not load the small bits (above 2 Mohm for bit 0 at
0.2 GHz), which res_high_po cannot give in the bank's area. poly_settle stands in signoff/pending with
its figures and no design attempt yet.
