# hp_obuf: duty cycle followed the input amplitude

## What failed

The I and Q instances of hp_obuf are the same cell, but their inputs are not the same signal: the trim
changes the trimmed side's amplitude by up to 10 %, and the Q outputs of hp_poly carry more of the 5th and
7th harmonics. With the Q input 10 % larger than the I input and both in exact quadrature, the I/Q duty
difference moved by 0.86 to 0.99 % of the period at tt and by 2.0 to 3.4 % at ff_cold, and the worse
edge moved by up to 10.5 deg. The whole chain is allowed 0.15 % of I/Q duty difference at the final code.

## Cause

The buffer did not limit. Its input sees about 100 mV peak-to-peak differential, the first two stages
have a gain near 12 together, and a2 and b2 swung 0.6 V of their 1 V range, so they were still close to
sine waves. Each output edge is then decided at a fixed level on a slope that scales with the input
amplitude. The falling edge was the worse one, because MP_LSA and MP_LSB were two separate common-source
devices, each switching at a fixed distance below vdd on one side of the pair, not at the crossing of
a2 and b2.

## Fix

| change | why |
|---|---|
| a second input stage (MN_I1BP, MN_I1BN, 120 uA, 7 kohm loads, cascoded tail) between a1, b1 and the second gain stage | a2 and b2 now reach full swing, so the edges into the output drives are set by the stage's own RC and not by the input slope |
| MP_LSA and MP_LSB as one differential pair on a fixed 300 uA tail (MP_TL, mirrored from a 40 uA tail unit through MP_DL), 90 um wide | la and lb now switch at the crossing of a2 and b2; the tail needs the width for its headroom under vdd |
| R_4A and R_4B to 4.7 kohm | la stays near 1.4 V at the lower tail current |

The level-shift pair was tried alone first and took only a fifth of the error away (duty shift 0.78 to
0.61 % at tt, 0.25 GHz, scratch deck with sine inputs through 1.5 kohm). Pair widths of 30 and 60 um
left 0.21 and 0.15 % at tt, because the tail ran out of headroom. The buffer now draws about 0.3 mW more
at tt (scratch deck, 1.31 to 1.47 mA).

## Runs

Bench obuf (hp_obuf I and Q instances fed sines in exact quadrature through 1 kohm, 50 mV peak
differential, 50 fF and the detector stand-in on each output), schematic. duty_step_pct is the change of
the I/Q duty difference when the Q input grows 10 %, and edge_step_deg the change of the worse edge's
error.

| corner | first cut, duty_step_pct at 0.2 / 0.25 / 0.3 GHz | now | first cut, edge_step_deg (worst) | now |
|---|---|---|---|---|
| tt | 0.86 / 0.92 / 0.99 | 0.078 / 0.078 / 0.081 | -4.49 | -0.78 |
| ss_hot | 0.28 / 0.28 / 0.30 | 0.136 / 0.148 / 0.155 | -1.82 | -1.01 |
| ff_cold | 2.01 / 2.30 / 3.44 | 0.093 / 0.081 / 0.071 | -10.5 | -0.68 |

With equal inputs the bench still reads -0.02 to -0.24 % (ss_hot worst). Most of it is start-up: the
tail bias filters (140 kohm and 1.8 pF) settle over about 250 ns, and the bench keeps cycles 24 to 28.
In the scratch deck at tt, 0.25 GHz, with the filter resistors cut to a tenth, the same case read
-0.024 % against -0.094 %. The polyphase bench's
figure at code 0 sits later in its transient and reads 0.04 % at tt, 0.2 GHz.
