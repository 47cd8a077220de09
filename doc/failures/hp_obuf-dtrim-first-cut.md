# hp_obuf: half-period trim, first sizing

## What failed

The first cut of the trim DAC (unit 0.5/2 on nbf, every bit switch 0.42/0.15) stepped the I pair's spacing
by 0.370 deg at code 1 (tt, 0.3 GHz, 137 mV input), above the 0.3 deg row, and reached +-46 deg. Code 64
read 21.66 deg against 21.73 deg at code 63, so the MSB carry stepped backwards.

## Cause

The unit current (0.6 uA) was twice what the step allows. The MSB switch carried 64 units through one
minimum device, and its drop cut the MSB's current by about 2 % against the 63 units below it.

## Fix

Unit 0.5/4 (0.3 uA) and the bit switches of bits 4 to 6 at 2, 4 and 8 units of 0.42/0.15. Separate
scratch runs then read 0.198 deg at code 1, 11.86 and 12.04 deg at codes 63 and 64, and 24.4 deg at 127.
On the obuf bench (commit afea530 with the bench of 3050f89) the step is 0.213 deg at tt, 0.251 at
ss_hot and 0.179 at ff_cold, and the smaller reach 24.6, 29.2 and 21.7 deg.
