# hp_poly layout: bank bits that are not binary

## What failed

On the drawn block the bank's steps spread from 0.048 to 0.241 deg at tt, 0.2 GHz, against 0.111 to
0.193 deg on the schematic with the same mean (polyphase bench at commit 2e46429, extracted and
`--schematic`). The largest step is the bit-0 step and the carry into code 16 is the smallest. At
ff_cold, 0.2 GHz trim_step read 0.306 deg against its 0.3 deg. DRC and LVS pass it. The finding is DR40.

## Cause

Every bit node carries 1.2 to 1.6 fF of wiring to vss that does not scale with the bit, mostly the line
from the bank down to its switch, on top of about 0.2 fF a unit. An off unit loads s3 through that node,
so bit 0 weighs about one and a half mean steps.

## Fix

The layout of commit 17fb8dc shortened the bit lines (switches hung under the tap), which brought
trim_step at ff_cold, 0.2 GHz to 0.27 deg, but the bit nodes still read 1.33, 1.32, 1.67, 2.50 and
5.20 fF. The fix that scales every bit is a bank built from unit cells, each with its own bit-0 switch
under it. It is not drawn yet and stands in signoff/pending.
