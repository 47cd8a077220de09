# hp_lf: phase margin under 50 degrees once the ring's control pole is counted

## What failed

The `model` bench gave phase_margin_deg = 48.3 and 48.4 at ss_hot for N = 4 and 5 (schematic, filter
of release 0.1: R1 9 kOhm, C1 36 pF, C2 2.2 pF), against the specification's 50 degrees. Recomputed
with the same bench's figures, tt gave 48.9 to 50.3 degrees.

## Cause

The filter was sized for a zero at a quarter and a pole at four times the crossover, about 62 degrees
before any delay. Two lags were left out. The pump samples once per reference period, which costs about
half a period of delay (7.5 degrees at 2 MHz), and the ring's control stage follows vctrl with a time
constant of 9 to 11 ns, measured in the bench's ring_lock run from the settling of the ring's period
after each step of vctrl (6 to 8 degrees at 2 MHz).

## Fix

R1 went to 9.5 kOhm, C1 to 48.6 pF (27 squares of 30 um) and C2 to 1.4 pF (26 by 26 um), which puts the
zero near a sixth and the C2 pole near six times the crossover. On the tt and ss_hot figures of the same
runs, the margin comes to 55.0 to 58.2 degrees and the crossover to 1.60 to 2.14 MHz. C2 now sits near
C1/35, below the C1/20 of the plan's spur budget; the spur row of the loop bench judges the result.

The next runs of the same bench gave a margin of 54.4 to 57.6 degrees at tt and 58.2 to 58.9 at ss_hot,
with the crossover at 1.49 to 1.97 MHz and 1.54 to 1.63 MHz.

## Run

`model` bench at tt and ss_hot (schematic), before and after.

## Second change, for the redesigned ring

The redesigned hp_ring gives K_vco/N of 13.7 to 14.9 MHz/V at ss_hot, 19.5 to 20.9 at tt and 25.4 to
29.2 at ff_cold (oscillator bench figures in the ring's document). With the filter above, the open loop
on those gains, the pump's 55 uA and the control pole reads 1.32 to 1.42 MHz at ss_hot, under the
1.4 MHz of the bandwidth row. R1 went to 11 kOhm with C1 at 41.8 pF and C2 at 1.2 pF, which keeps the
zero and the pole where they were and raises every crossover by about 15 %: 1.51 to 1.63 MHz at ss_hot,
1.81 to 1.93 at tt and 2.02 to 2.30 at ff_cold, with 54 to 59 degrees of margin. These figures are
computed from the ring's table, with ff_cold's resistor and capacitor taken 15 % and 10 % low; no model
bench has run on the new ring with this filter yet.

## Third change, on the model bench's own figures

The model bench then ran on the redesigned ring with that filter (CI run of release 0.2) and gave 1.385
to 1.617 MHz at ss_hot, 1.715 to 1.948 at tt and 2.077 to 2.280 at ff_cold: ss_hot N = 6 missed the
1.4 MHz by 1 %. The spread itself, 1.65 times from the lowest to the highest, fits in the row's 1.86, so
the whole set was moved up. R1 went to 11.8 kOhm (49.6 um long), C1 to 39.1 pF (23 of 29 by 29 um) and
C2 to 1.12 pF (23.2 by 23.2 um): 7 % more resistance and 7 % less capacitance keep the zero and the pole
where they were. The model bench at all three corners (`signoff sim signoff/hubphase.toml model`,
schematic) then gave 1.473 to 1.720 MHz at ss_hot, tt in between, and 2.208 to 2.424 at ff_cold, with
59.7 to 63.7 degrees of margin.
