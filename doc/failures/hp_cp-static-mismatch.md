# hp_cp: DN current above UP by 2.5 %

## What failed

With the lvt mirror in place, the `cp` bench at tt gave idn 2.5 % above iup at 0.85 V,
mismatch_max_pct = 3.4 (limit 4) and mismatch_window_pct = 5.1.

## Cause

MPM copies the ib_cp diode into the NMOS diode. Its drain sat at 1.07 V below vdd while the MPB diode
sits at 0.67 V, so channel-length modulation made the NMOS reference, and with it every DN current,
about 2 % too large. The NMOS sink at L = 2 um also rose by about 3 % from vctrl = 0.4 to 0.85 V.

## Fix

A 40 kOhm res_high_po (RM) between MPM and the NMOS diode drops the difference, so MPM's drain sits
within a few millivolts of the diode level at tt. The NMOS mirror moved to L = 4 um. The same run gave
mismatch_max_pct = 1.27 and mismatch_window_pct = 2.90. Because the drop is ib_cp times a res_high_po,
it follows the resistor corner together with the current.
