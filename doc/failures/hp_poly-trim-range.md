# hp_poly: trim range short at 0.2 GHz once the drive was clean

## What failed

With the new two-phase drive from hp_ringbuf and the first bank (units of 1 x 1 um MIM, about 2.6 fF),
the trim at 0.25 GHz gave +4.83 and -4.66 deg, close to the 4 deg limit on both sides. A unit of
1.09 x 1.09 um still left trim_up at 3.82 deg at 0.2 GHz.

## Cause

The fifth and seventh harmonics that remain at the filter outputs help set the output crossings, but
the trim capacitor hardly moves them, so the crossings move less than the fundamental does. With a
sine drive the same 1.09 um bank gives +5.09 and -5.10 deg at 0.25 GHz, against +4.72 and -4.29 deg with
the real drive. The Q outputs carry more of these harmonics than the I outputs (the 90 and 270 deg
branches of the first stage are fed through capacitors), so at 0.2 GHz the Q side (trim_up) is the
weaker one.

## Fix

The unit went to 1.2 x 1.2 um (about 3.5 fF) and the switches kept their widths. The MSB units are
1.19 x 1.19 um, because with equal units the step at the 15 to 16 change was 0.04 deg above its
neighbours on both sides.

| bank (polyphase bench, tt, schematic) | f | trim_up | trim_down | largest step |
|---|---|---|---|---|
| 1 x 1 um units | 0.25 GHz | +4.83 deg | -4.66 deg | 0.193 deg |
| 1.09 x 1.09 um units | 0.2 GHz | +3.82 deg | -4.04 deg | 0.152 deg |
| 1.09 x 1.09 um units | 0.25 GHz | +4.72 deg | -4.29 deg | 0.191 deg |
| 1.2 x 1.2 um units, MSB 1.19 um | 0.2 GHz | +4.08 deg | -4.58 deg | 0.172 deg |
| 1.2 x 1.2 um units, MSB 1.19 um | 0.25 GHz | +5.06 deg | -5.00 deg | 0.195 deg |

## Run

Bench polyphase at tt, fvco_ghz 0.2 and 0.25 (each code sweep is one run of 63 transients).
