# quad: an I/Q skew beyond the banks' reach at ss_hot

## What failed

At ss_hot, 0.2 GHz, mismatch sample 2, the new buffer chain's pair means read -9.82 deg at I/Q code 0
with the half-period codes the searches kept (dtrim_i 5, dtrim_q 29), and -4.92 deg at code +31, the
end of the banks' range. Both I/Q searches clamp at +31, cal_fail is set, and iq_error reads 5.13 deg
against 1.0 (scratch run of the quad bench by hand, schematic, on the cells of this change). The same
sample on the former chain had its thresholds at +2.6 and -3.5 codes (CI run of fbfa99e). tt, 0.25 GHz,
sample 1 reads 0.58 deg and ff_cold, 0.3 GHz, sample 1 0.37 deg.

## Cause

Not traced. The skew is between the pair means, which the half-period trims leave alone, so it comes
from a delay difference between the I and Q paths under mismatch. Each hp_obuf now draws its stage
currents from its own reference amplifier and R_REF, so a mismatch between the two instances' currents
moves their delays apart, and at ss_hot the stages are slowest. The polyphase's own mismatch and the
larger swing out of hp_ringbuf are the other candidates.

## Fix

Not made. The next step is the quad bench's chain read at code 0 with each hp_obuf's reference
current probed, at this sample, to split the skew between the buffers and the polyphase.
