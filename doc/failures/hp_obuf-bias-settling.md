# hp_obuf: the cascode bias drifts after the outputs start

## What failed

With the stage currents from vref_reg, the obuf bench at ss_hot, 0.2 GHz read an I/Q duty difference of
-0.098 % after 24 periods, -0.050 % after 100 and -0.007 % after 300 (137 mV input, nominal devices).
The drift is a start-up effect of the bench, not of the buffer in lock, but it takes a large share of the
0.15 % budget if the bench reads it.

## Cause

A scratch run that wrote the bias nodes over 1.5 us found ncasf, the filtered cascode gate, falling 13 mV
after the outputs start switching, with the filter's time constant (140 kohm with 1.8 pF and the
cascodes' gates). nbf moved under 1 mV, vf, pg and x not at all. The cascodes at ss_hot had 0.17 V of
Vds against 0.16 V of vdsat, so the duty cycle followed ncasf closely.

## Fix

MN_CAS at 0.9 um instead of 0.6 um lowers ncas to about 0.95 V at ss_hot, which leaves each cascode 0.3 V
and each tail 0.25 V. The drift from 24 to 100 periods fell to 0.02 % with the cascode at 1.2 um. The bench
now makes one run and opens its first window after 100 periods (DR28).
