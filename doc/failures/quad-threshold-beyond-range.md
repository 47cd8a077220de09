# Quad bench: thresholds beyond the trim range gave no value

## What failed

In the CI run of commit 69ba8e6, the first on the extracted hp_poly, three of the 54 quad samples at
ss_hot stopped without figures. At 0.25 GHz, sample 4 the I/Q search's level with swap 1 stayed 1.3 mV
short of the trip at code -31. At 0.3 GHz, sample 4 every read of swap 0 lay above the trip down to code
-28, and the wider reads skipped code -31 because swap 1 had read it already. At 0.3 GHz, sample 6 the
I pair's swap 1 had two fine reads, codes -1 and 0, whose levels sloped the wrong way by 2 mV, and the
sense check stopped the sample.

## Cause

The bench placed a threshold past the end of the range only where a line (or parabola) through every read
crossed the trip beyond that end, and a bank's uneven steps bend that fit back inside the range. The
wider reads were chosen per search, not per swap state. The sense check judged a slope from two
neighbouring codes, which a few mV of read error can turn over.

## Fix

A threshold lies beyond an end of the range when no read crosses the trip and the read nearest the trip
is that end (``beyond_end`` in ``measure/quad.py``, with tests). The wider reads take the next two codes
out and the end of the range on the side of the nearest read, or both ends where the nearest is a peak
short of the trip, and each code is read in the swap states that lack it. A wrong slope over fewer than
three codes asks for more reads instead of stopping. Rerun by hand on the same netlists and seeds
(bench at commit 69ba8e6 with the fix, extracted hp_poly): 0.25 GHz, sample 4 and 0.3 GHz, sample 4 clamp
at -31 with cal_fail and read iq_error 1.23 and 1.30 deg, and 0.3 GHz, sample 6 reads 0.88 deg with no
clamp. The two clamps are the I/Q trim's reach at ss_hot, which trim_down misses on the extracted block.
