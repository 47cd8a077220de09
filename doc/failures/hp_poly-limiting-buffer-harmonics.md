# hp_poly: the limiting buffer showed the 5th and 7th harmonics again

## What failed

Once hp_obuf limited its input (see the note on the buffer's duty cycle), the untrimmed I/Q error at the
buffer outputs at tt, 0.2 GHz moved from -1.4 deg (release 0.1, zero crossing of the differential
outputs) to +3.70 deg on the worse edge (polyphase bench, schematic), outside the +-3 deg of poly_error_untrimmed. The trim then reached +4.53 deg on the Q side
and -6.37 deg on the I side, so the range was no longer centred.

## Cause

The first buffer was slow and nearly linear, so it smoothed the polyphase outputs before it decided. The
limiting buffer decides at the true crossings of the differential outputs, and those carried the 5th
and 7th harmonics that still pass hp_ringbuf's single pole. At code 0 the Q pair had 0.11 of 5th and
0.07 of 7th, the I pair 0.07 and 0.04, and the crossings of ip - in against qp - qn sat +8.5 deg from
quadrature at tt, 0.2 GHz, -2.3 deg at 0.25 GHz and +11.9 deg at ff_cold, 0.25 GHz. The error turns over
with frequency and corner, so a fixed offset in the output capacitors could not centre it.

## Fix

A second RC section at the end of hp_ringbuf: RFP and RFN (about 250 ohm) in series with each output and
1 pF across ckp and ckn (CLF1 and CLF2, one each way round). The 5th and 7th harmonics at the polyphase
outputs drop by 3 to 4 times, and the fundamental there by about half (85 to 89 mV peak differential
down to 28 to 45 mV), which the new buffer limits without trouble.

| second section (scratch cut of the polyphase deck: code 0 alone, the last 2.5 of 10 cycles) | worse edge, tt, 0.2 / 0.25 / 0.3 GHz | ff_cold, 0.2 / 0.25 / 0.3 GHz |
|---|---|---|
| none | +3.60 / -1.24 / -1.55 deg | -2.03 / +5.94 / +1.54 deg |
| 500 ohm, 1 pF | -1.18 / -0.95 / +0.26 deg | not run |
| 500 ohm, 0.5 pF | -1.11 / -1.28 / -0.50 deg | +2.35 / -0.76 / -1.03 deg |
| 300 ohm, 1.6 pF | -1.14 / -0.57 / +0.50 deg | -0.77 / -1.06 / -1.01 deg |
| 250 ohm, 1 pF (kept) | -1.13 / -1.12 / +0.03 deg | +0.57 / -1.05 / -0.99 deg |

The kept section gave -0.93 / +0.12 / +0.38 deg at ss_hot in the same cut. The 300 ohm and 1.6 pF
section was as good but left 24 to 34 mV at the polyphase outputs.

## Runs

Polyphase bench, schematic, with the kept section and the new buffer. Each figure is on the worse edge as
the rows define it. The tt, 0.2 GHz run started its sweep 4 cycles after the operating point, the others
12 cycles after.

| corner, frequency | trim_up_deg | trim_down_deg | trim_step_max_deg | iq_error_code0_deg | duty_difference_code0_pct |
|---|---|---|---|---|---|
| tt, 0.2 GHz | +5.16 | -5.30 | 0.197 | -0.99 | +0.037 |
| ff_cold, 0.2 GHz | +4.51 | -5.04 | 0.198 | +0.65 | +0.052 |
| tt, 0.3 GHz | +5.83 | -5.83 | 0.223 | +0.13 | -0.017 |
| ss_hot, 0.3 GHz | +5.63 | -6.05 | 0.227 | +0.83 | -0.114 |

The other five corner and frequency points were not run on the bench with this design.
