# hp_poly: trim reach at ss_hot with 5 kohm R_L

## What failed

With R_L at 5 kohm and Cs at 0.47 pF the reach of each side sits near its 4 deg limit. With the bank
switches on the filter side the polyphase bench at ss_hot (schematic, commit 2359513) gave trim_up
3.98, 3.52 and 3.79 deg and trim_down -3.89, -3.96 and -4.10 deg at 0.2, 0.25 and 0.3 GHz. With the
switches on the output side (commits f885e41 and 87ef4f5) tt, 0.2 GHz reached +4.58 and -4.78 deg, and
the scratch cut below reads +3.99 and -3.87 deg at ss_hot, 0.25 GHz.

## Cause

At 5 kohm the output's high-pass corner sits far below the carrier (w R_L C near 4.5 at 0.25 GHz), and
a unit moves the phase by w R_L dC / (1 + (w R_L C)^2), about 0.4 of what it moved with 1.15 kohm. The
bank kept its 3.65 fF units, so the reach now rests on a thinner margin, and ss_hot, with its resistors
and capacitors high, is the first corner to fall short. Moving the switches off the output took a
great deal more, because an off unit then hangs from the output through its plate.

## What was tried

Scratch cut of the polyphase deck at ss_hot, 0.25 GHz: static codes 0, +31 and -31, the last 3 of 14
cycles, schematic. The reach is on the worse edge, the slope is the smallest crossing slope of the two
pairs at hp_obuf's inputs over the three codes.

| bank switches | Cs | units | trim up | trim down | slope |
|---|---|---|---|---|---|
| on the output side (committed) | 0.47 pF | 1.2 um | +3.99 deg | -3.87 deg | 0.148 V/ns |
| on the output side | 0.40 pF | 1.2 um | +4.59 deg | -4.43 deg | 0.145 V/ns |
| on the output side | 0.35 pF | 1.2 um | +5.18 deg | -5.06 deg | 0.143 V/ns |
| on the filter side | 0.47 pF | 1.2 um | +3.55 deg | -3.78 deg | 0.154 V/ns |
| on the filter side | 0.47 pF | 1.3 um | +3.75 deg | -3.96 deg | 0.154 V/ns |
| on the filter side | 0.40 pF | 1.2 um | +4.01 deg | -4.20 deg | 0.151 V/ns |
| on the filter side | 0.35 pF | 1.2 um | +4.49 deg | -4.67 deg | 0.148 V/ns |

A smaller Cs buys reach with swing. The slope at ss_hot is set by the Q pair, whose crossings carry
more of the 5th and 7th harmonics, and it falls below 0.15 V/ns before the reach has a useful margin.

## Status

Not fixed in hp_ringbuf. The reach came instead from the sixth bank bit of DR43, 63 units of 1.25 um a
side: trim_up 6.61 and 6.16 deg and trim_down -6.74 and -6.98 deg at ss_hot, 0.25 and 0.3 GHz (polyphase
bench at commit 01b6aaa, hp_poly extracted). The slope at ss_hot stays short (see the failure note on the
extracted polyphase).
