# hp_ringbuf: idle reference path skewed ckp against ckn

## What failed

With bypass low, the ckp and ckn crossings landed 520 mV apart between the rising and the falling edge, so the
two outputs were no longer mirror images.

## Cause

The first cut built the reference select like the ring select, with one shared enable pfet and nfet and the
data devices next to the output. While idle, those shared rails floated, and whichever data device refin turned
on hung the floating rail on s1p or on s1n. refin toggled at 50 MHz, so the extra load moved from side to side.

## Fix

The reference select became two tri-state inverters with the enable devices next to the output, so an idle path
adds the same junction load to s1p and s1n. refin now passes through a nand with bypass, so the reference path
stays still unless bypass is set.

## Run

Bench ringbuf at tt: cross_up_mv and cross_dn_mv moved from 520 mV apart to within 1 mV of each other.
