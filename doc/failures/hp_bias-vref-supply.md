# hp_bias: vref_reg followed vdd

## What failed

The first bias, simulated in a hand deck at tt with the regulator behind it, moved vref_reg by 0.13 V
per volt of vdd. The rejection from vdd to vreg was only 17.6 dB at low frequency, against 30 dB.

## Cause

Two things added up. MP3, the PMOS that feeds the replica stack, started at W = 8 um, L = 2 um. A long
pfet_01v8 has a threshold near 1.05 V, and even at W = 16 um, L = 4 um MP3 had a vdsat of 0.23 V with
only 0.32 V across it, so it sat at the edge of triode. The core current also moved by about 20 % per volt,
mostly through the output conductance of MN2 (its drain follows vdd through the pb diode) and of MP1.

## Fix

The three PMOS mirror devices (MP1, MP2, MP3) are now W = 10 um, L = 4 um, mult = 16, which brings
vdsat down to about 0.11 V. MP1 has an lvt cascode (MPC) with its gate on pb, and MN2 has an lvt
cascode (MNC). With these the `reg` bench at tt gives dvref_dvdd = 0.0098, dvreg_dvdd = 0.020 and
psrr_worst_db = 33.9.

MP3 still has no room for a cascode. At ss_hot it keeps only about 0.21 V, so the rejection there
stays below 30 dB at low frequency.
