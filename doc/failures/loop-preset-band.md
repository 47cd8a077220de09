# loop: preset band 18 % fast on the real regulator

## What failed

The first run of the `loop` bench at tt (schematic) preset band 4 and vctrl = 0.83 V, the lock point
for 0.25 GHz in the `osc` bench of that time. The ring started at 0.294 GHz, the loop drove vctrl down
to 0.3 V, below the control window, and the feedback edge slipped whole cycles for 1.6 us
(hold error 3.2 ns, frequency error 1900 ppm).

## Cause

The `osc` bench fed the ring from a 0.9 V source through a resistor. In the loop the ring runs from
hp_reg, whose follower sits at 0.93 V at the ring's light load (0.5 to 0.7 mA, against the 2.4 mA it
was sized for). The ring's pull-up devices are not starved, so its frequency follows vreg steeply, and
every band was about 18 % faster than the bench said.

## Fix

The `osc` bench now has hp_bias, both hp_reg instances and hp_poly on the ring buffer, as in the
product. Its curves put 0.25 GHz in band 6 at 0.96 V, and the `loop` bench presets that. The next run
locked (hold error 7.5 ps, then 10 ps with the start error raised to 3.3 ns).

## Run

`loop` bench at tt, before and after; `osc` bench at tt.
