# hp_reg: vout_ok threshold too close to vout at ss, -40 C

## What failed

A DC sweep of vout into the first vout_ok detector (MT1 at W = 0.42 um, L = 1 um) put its threshold
at 0.82 V at tt, 0.86 V at ss, -40 C and 0.81 V at ff, -40 C. At those corners vout itself was
0.86 V and 0.83 V, so the flag could stay low with a working regulator.

## Fix

MT1 was widened to W = 1 um. The same sweep gives 0.74 V at tt and at most 0.78 V at ss, -40 C, and
the `reg` bench shows vout_ok high at tt, ss_hot, ff_cold and ss at -40 C.
