# hp_poly: with 5 kohm R_L the first code of the sweep no longer settled

## What failed

With R_L raised from 1.15 to 5 kohm for a larger signal, the polyphase bench at tt, 0.2 GHz
(schematic, commit f885e41) met every trim row and read 148 mV and 0.198 V/ns at hp_obuf's inputs, but
poly_settle read 0.026 deg, against 0.02. Only code -31 drifted, the first code of the sweep, where all
five I-side bits switch on at once. A scratch cut of the same deck (its first three codes, same cells)
read 0.050 deg at ss_hot, 0.2 GHz.

## Cause

An off unit's bottom plate had no DC path. It sat at its junction's level near vss: at code 0 and
ss_hot, 0.2 GHz, ip_b4 averaged 10 mV and ip_b0 -24 mV, while ip sat at 0.85 V. When the switches
closed, the units pulled the output's common mode down by about 55 mV (ss_hot), and it came back
through R_L. That time constant is now about four times the old one, so two cycles of settling were
no longer enough. Both outputs of a pair step together, but hp_obuf turns the common-mode step into a
delay of that pair.

## What was tried

Scratch cut of the polyphase deck, the first three codes of the sweep, schematic.

| change | corner, frequency | drift at code -31 | smallest amplitude | smallest slope |
|---|---|---|---|---|
| none (R_L 5 kohm) | tt, 0.2 GHz | 0.026 deg | 148 mV | 0.199 V/ns |
| R_L 4 kohm | tt, 0.2 GHz | 0.019 deg | 141 mV | 0.192 V/ns |
| R_L 3.5 kohm | tt, 0.2 GHz | 0.015 deg | 136 mV | 0.185 V/ns |
| none (R_L 5 kohm) | ss_hot, 0.2 GHz | 0.050 deg | 128 mV | 0.149 V/ns |
| switch on the filter side | ss_hot, 0.2 GHz | 0.007 deg | 131 mV | 0.155 V/ns |
| switch on the filter side, R_L 4 kohm | ss_hot, 0.2 GHz | 0.004 deg | 126 mV | 0.149 V/ns |

A lower R_L settles faster but gives back the swing that it was raised for.

## What was tried on the bench, and the state

We moved each bank switch between the filter node (s3) and its capacitor, with the capacitor's other
plate on the output (commit 2359513). Code -31 then settled, but the drift moved to codes 16 and 8,
where a side's low bits switch off as its next bit switches on, and the reach fell (polyphase bench,
schematic, commit 2359513):

| corner | poly_settle, 0.2 / 0.25 / 0.3 GHz | trim_up, same order | trim_down, same order |
|---|---|---|---|
| tt | 0.009 / 0.021 / 0.032 deg | 3.70 / 4.03 / 4.09 deg | -3.97 / -4.33 / -4.08 deg |
| ss_hot | 0.021 / 0.029 / 0.041 deg | 3.98 / 3.52 / 3.79 deg | -3.89 / -3.96 / -4.10 deg |

At tt, 0.2 GHz the reach had been +4.58 and -4.78 deg with the switches on the output side, so the
change was reverted (commit 87ef4f5) and poly_settle stays open on the first code of the sweep. A DC
path for each floating plate that does not load the small bits (above 2 Mohm at 0.2 GHz for the LSB)
is not practical in res_high_po. The next attempt is a lower R_L with the lost swing taken back in
hp_ringbuf, which also helps the reach (see "hp_poly: trim reach at ss_hot with 5 kohm R_L").
