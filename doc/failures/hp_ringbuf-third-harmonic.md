# hp_ringbuf: square drive put its third harmonic through the polyphase

## What failed

With one rail-to-rail driver per side on ckp and ckn, the polyphase bench at tt (schematic) gave an
untrimmed I/Q error of +21.4 deg at 0.2 GHz, +5.7 deg at 0.25 GHz and -9.3 deg at 0.3 GHz. The trim
was lopsided (0.25 deg a code on the I side, 0.11 on the Q side), so trim_up stayed below 4 deg at
0.2 and 0.25 GHz and the largest step at 0.3 GHz was 0.32 deg.

## Cause

The RC polyphase rotates every frequency the same way, which is the wrong way for the third harmonic
of a quadrature square wave. On ckp and ckn the third harmonic was 0.27 of the fundamental, and at the
filter outputs 0.38 to 0.48, so the I and Q crossings moved in opposite directions. The same sine drive
through the filter and the output buffers gives less than 0.1 deg at all three frequencies, so the
filter itself is not the problem.

## Fix

The ring's six phases are 60 deg apart, and the mean of two square waves 60 deg apart has no third or
ninth harmonic. hp_ringbuf now has two equal chains, one fed from o3p and o3n and one from o1n and o1p,
each ending in a half-size driver. The two drivers of a side meet on ckp (or ckn) through two equal
500 ohm res_high_po resistors, so ckp is the mean of o3p (0 deg) and o1n (60 deg) and ckn the mean of
o3n and o1p. o2p and o2n drive a replica of the input stage, so every ring phase carries the same load.
Chain B carries a replica of the divider tap's level shifter, so both chains see the same stage 2 load.

The fifth and seventh harmonics still moved the crossings by up to 8 deg at 0.2 GHz. Two 0.5 pF MIM
capacitors across ckp and ckn (one each way round) form a pole near 0.5 GHz with the summing resistors
and the driver resistance. This costs about a third of the fundamental at ckp (0.52 V differential
amplitude at 0.25 GHz, from 0.78 V).

| drive (polyphase bench, tt, schematic, code 0) | 0.2 GHz | 0.25 GHz | 0.3 GHz |
|---|---|---|---|
| one square driver per side | +21.4 deg | +5.7 deg | -9.3 deg |
| mean of two phases 60 deg apart | +8.1 deg | +1.0 deg | -4.1 deg |
| mean of two phases and 1 pF across ckp and ckn | -1.4 deg | -1.7 deg | -1.7 deg |

The last row is with the final trim bank of hp_poly. The current in each summing resistor peaks at
0.9 mA at tt, most of it while the two drivers of a side disagree (a third of each cycle).

## Run

Bench polyphase at tt, fvco_ghz 0.2, 0.25 and 0.3, ring phases from six PULSE sources through 1 kohm.
