# quad: neighbouring I/Q codes read far apart with the sixth bank bit

## What failed

With the sixth bank bit and the 7-bit searches, iq_error read over 1.0 deg in 10 of the 54 samples
(1.70 deg at worst, ss_hot, 0.3 GHz, sample 4), against 2 of 54 and 1.37 deg with five bits (CI runs
of the two commits named in signoff/pending). No search clamped. The pair means' I/Q error that the
bench reads at neighbouring codes is far from monotonic. At ss_hot, 0.3 GHz, sample 3, codes 9, 10,
11 and 12 read +1.05, +1.17, -0.71 and +0.65 deg, and at tt, 0.25 GHz, sample 4, codes 32 and 33 read
-0.49 and +0.44 deg. The polyphase sweep at ss_hot, 0.3 GHz steps by at most 0.158 deg a code.

## Cause

Not separated by a run. The bench reads the codes of one sample in a few sessions, each stepping
through its codes in its own order, and an off bank unit's plate floats at whatever level the codes
before left it (the failure note on the bank settling). We take the spread to be that history: a
code read after a large jump sits off the code read after a small one, by more with 32 more units
a side. The five-bit bench showed the same kind of jump at a smaller size (ss_hot, 0.3 GHz, sample 4,
codes 16 and 17 read -0.39 and +0.40 deg). The searches then stop on codes whose error, read at the
end, is larger than the detector saw.

## Fix

None yet. The fix in the block is a DC path that holds every off plate at the output's common mode,
so a code's error does not depend on the codes before it, with a device large enough not to load the
small bits (above 2 Mohm for bit 0 at 0.2 GHz). A bench case that reads one code after two different
histories would show the effect directly; it was not run. iq_error stands in signoff/pending.
