# hp_ringbuf: hp_obuf's input slope short at ss_cold and tt_rc_high

## What failed

On the new buffer chain the crossings' trim cut read poly_input_slope (at least 0.15 V/ns at hp_obuf's
input crossings, both pairs) at 0.141 V/ns at ss_cold (ss, 1.71 V, -40 C, passives high) and at
tt_rc_high (tt, passives high), with 89 and 105 mV of differential amplitude. tt_rc_low and ff_hot_low
read 0.250 and 0.272 V/ns with 152 and 159 mV (`trim_ends` at 0.25 GHz, codes -31, 0 and +31, schematic,
crossings run at commit 7e7953b, cells of 0c64ed7, run folder build/crossings-chain). The same row is
open at ss_hot in sign-off (0.148 V/ns at 0.25 GHz).

## Cause

Traced to hp_ringbuf's output, mostly its passives. A scratch copy of each crossing's cut with ckp, ckn and
vbuf written, read over the kept window of each code (the same at all three codes):

| crossing | vbuf | ckp - ckn amplitude | ckp - ckn slope | smallest amplitude at hp_obuf | smallest slope at hp_obuf |
|---|---|---|---|---|---|
| ss_cold | 0.888 V | 297 mV | 0.46 V/ns | 89 mV | 0.141 V/ns |
| tt_rc_high | 0.889 V | 352 mV | 0.55 V/ns | 105 mV | 0.141 V/ns |
| tt_rc_low | 0.956 V | 539 mV | 0.93 V/ns | 152 mV | 0.250 V/ns |
| ff_hot_low | 0.981 V | 568 mV | 0.98 V/ns | 159 mV | 0.272 V/ns |

hp_poly passes 0.28 to 0.30 of ckp - ckn to hp_obuf's inputs at every crossing, so the loss is in
hp_ringbuf's output. tt_rc_high and tt_rc_low have the same transistors, so at tt the passives alone
take a third of the swing: hp_ringbuf's res_high_po and MIM filter sections, and vbuf, which is 67 mV
lower with the resistors high. The same copies with hp_reg replaced by a source on vbuf split the two:

| crossing, vbuf | ckp - ckn amplitude | smallest amplitude at hp_obuf | smallest slope at hp_obuf |
|---|---|---|---|
| tt_rc_high, 0.889 V (its own) | 352 mV | 105 mV | 0.141 V/ns |
| tt_rc_high, 0.956 V (forced) | 405 mV | 119 mV | 0.161 V/ns |
| tt_rc_low, 0.889 V (forced) | 469 mV | 132 mV | 0.213 V/ns |
| tt_rc_low, 0.956 V (its own) | 539 mV | 152 mV | 0.250 V/ns |
| ss_cold, 0.888 V (its own) | 297 mV | 89 mV | 0.141 V/ns |
| ss_cold, 0.956 V (forced) | 362 mV | 110 mV | 0.166 V/ns |

At the same vbuf the passives' corner alone moves the slope by 0.072 to 0.089 V/ns, and vbuf's 67 mV
by 0.020 to 0.037 V/ns, so about three quarters of the loss is hp_ringbuf's filters and the rest
vbuf. With vbuf at 0.956 V, ss_cold and tt_rc_high would meet the row (0.166 and 0.161 V/ns). Why
vbuf is lower with the resistors high was not traced.

## Fix

None yet. The failure note on the lighter filters has the trade between the filters' weight, the slope
and the untrimmed error.

## Runs

Crossings run at commit 7e7953b (`bench/crossings.sh -j 2 --out build/crossings-chain trim_ends obuf
ripple qdet`), schematic; the split from a scratch copy of each crossing's run deck with ckp, ckn and
vbuf written, which read the same figures at hp_obuf's inputs as the run, and the same copies with
vbuf forced.
