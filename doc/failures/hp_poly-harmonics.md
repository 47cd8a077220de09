# hp_poly: third harmonic of the square drive sets the I/Q error

## What failed

With hp_ringbuf's rail-to-rail clock on ckp and ckn, the untrimmed I/Q error at the polyphase outputs was
21 deg at 0.25 GHz. At the buffer outputs the polyphase bench (tt, schematic) gave 21.4 deg at 0.2 GHz,
5.7 deg at 0.25 GHz and -9.3 deg at 0.3 GHz. The trim also moved the error more than twice as far per code
on the I side as on the Q side (0.25 against 0.11 deg a code at 0.25 GHz), so trim_up stayed below 4 deg
at 0.2 and 0.25 GHz and the largest step at 0.3 GHz was 0.32 deg.

## Cause

An RC polyphase filter passes the positive sequence at every frequency. The third harmonic of a
quadrature square wave is a negative sequence, so the third harmonic that gets through has the wrong
relation between I and Q and shifts the two zero crossings in opposite directions. At the filter outputs
the third harmonic is 0.38 to 0.48 of the fundamental (0.27 on ckp and ckn), because the series capacitor
and R_L form a high-pass. The error goes as twice that ratio times the sine of the harmonic's phase, which
turns over the band. The harmonic also gives I and Q different slopes at their crossings, so the output
buffer's delay differs between them and the trim steps differ by side.

## What was tried

| attempt | result (polyphase bench, tt, schematic) |
|---|---|
| three stages, first stage driven on phases 0 and 180 with vcm on 90 and 270 | exact quadrature of the fundamental in AC, 21 deg at the filter outputs in transient at 0.25 GHz |
| two RC low-pass sections (500 ohm, 1 pF a side) ahead of the filter, tried in the testbench only | -7.2 deg at the filter outputs, +2.1 deg at the buffers, a quarter of the amplitude; not kept |

## Fix

The fix went into the polyphase driver. hp_ringbuf now drives each input with the mean of two ring
phases 60 deg apart, which has no third harmonic, and a 1 pF MIM across ckp and ckn takes down the
fifth and seventh. The untrimmed error at the buffers is now within 1.8 deg at 0.2, 0.25 and
0.3 GHz, and the two trim sides move the error by nearly the same amount a code. The runs are in
"hp_ringbuf: square drive put its third harmonic through the polyphase".
