# quad: an I/Q skew beyond the banks' reach under mismatch

## What failed

At ss_hot, 0.2 GHz, mismatch sample 2, the new buffer chain's pair means read -9.82 deg at I/Q code 0
with the half-period codes the searches kept (dtrim_i 5, dtrim_q 29), and -4.92 deg at code +31, the
end of the banks' range. Both I/Q searches clamp at +31, cal_fail is set, and iq_error reads 5.13 deg
against 1.0 (scratch run of the quad bench by hand, schematic). The same sample clamped at every corner
and frequency tried: tt, 0.25 GHz read 6.49 deg (pair means -11.26 deg at code 0) and tt, 0.3 GHz
8.22 deg (-12.87 deg), each with cal_fail set (runs by hand of the quad bench, schematic, commit
800ccb3). The same sample on the former chain had its thresholds at +2.6 and -3.5 codes (CI run of
fbfa99e).

## Cause

Each hp_obuf drew its stage currents from its own reference (amplifier, R_REF, MP_R and MP_REF, and the
diode MN_REF), so one reference's mismatch moved all the tails of that buffer together, and the two
buffers' delays apart. A run of the chain alone at code 0 (tt, 0.25 GHz, sample 2 against the same
deck without mismatch, every stage's crossing read) showed it:

| node (I buffer)  | rise, deg from nominal | fall, deg from nominal |
|---|---|---|
| poly_ip - poly_in | +0.35 | -2.83 |
| la - lb (last differential stage) | -0.91 | -1.59 |
| i_p (output) | +3.88 | +1.97 |
| i_n (output) | +2.57 | +3.57 |

The I buffer's output stage added about 4 deg to both outputs and both edges, while the Q buffer's
added about 1 deg. In that buffer the low level of ha and hb read 0.785 V against 0.755 V nominal, the
high level of la and lb 1.04 to 1.05 V against 1.082 V, and the low level of a2 and b2 0.873 V against
0.854 V: every tail ran about 3 % low. The output devices switch on single-ended levels, so the lower
currents made the whole buffer slower. The half-period trims move a pair's two outputs apart and leave
its mean, so only the banks could take the skew, and it was beyond them. The skew then grew when the Q
pair's half-period code reached +29 or +30, since the DAC's current comes off one side's load alone and
so also lowers that stage's common level.

With xobufi's and xobufq's nbf and ncasf joined in a scratch copy of the same deck, the same sample's I
outputs moved by +1.0 and -0.2 deg, and the I/Q difference of the pair means fell from 4.6 to about
1.0 deg.

## Fix

nbf and ncasf are ports of hp_obuf, joined between the two instances in every deck, so the tails of both
buffers mirror the mean of the two references. The quad bench by hand on the new cells (schematic, the
working tree that followed commit 800ccb3):

| corner, GHz, sample | before: iq_error, deg (cal_fail) | after: iq_error, deg | after: pair means at code 0, deg | kept I/Q code |
|---|---|---|---|---|
| tt, 0.25, 2 | 6.49 (1) | 0.74 | -1.35 | 6 |
| ss_hot, 0.2, 2 | 5.17 (1) | 0.45 | -2.54 | 14 |
| tt, 0.3, 2 | 8.22 (1) | 0.92 | -0.85 | 2 |
| tt, 0.25, 3 | 2.83 (1) | 0.82 | -2.41 | 15 |
| ff_cold, 0.3, 1 | 0.37 | 0.50 | -0.73 | 5 |
| ss_hot, 0.3, 5 | not run | 0.34 | +0.11 | -1 |

No search clamps in these runs. The CI run of this change has every sample.
