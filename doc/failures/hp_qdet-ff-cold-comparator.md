# hp_qdet: comparator leaned to its stored decision at ff_cold

## What failed

The `qdet` bench at ff_cold gave null_deg = 0.306 at 0.2 GHz and 0.379 at 0.3 GHz (limit 0.3), with
both reads equal to within 0.001 deg, so the swap removed nothing. At tt and ss_hot the null stayed
within 0.05 deg.

## Cause

Two faults added up. The preamplifier's NMOS pair at ff_cold, -40 C needed so much gate drive that
the tail node sat at 36 mV with the inputs near 0.71 V, the tail device fell into triode, each side
carried about 3 uA and the gain dropped to 2.7. The latch then resolved against 17 mV at its inputs
and followed 26 mV. Read 0 flipped at +6.9 mV of averages and read 1 at -6.9 mV, so the bias changed
sign with the stored decision rather than staying with the circuit. That fits the set-reset latch of
NAND gates that o1 and o2 drove directly, since each NAND input loads its node differently with the
stored state. A bias that follows the decision is not cancelled by inverting the decision in read 1.

## Fix

The input pair is now nfet_01v8_lvt and the tail and its diode are W = 8 um, L = 1 um. Each latch
output drives its own inverter, and the decision is held in a latch of NOR gates behind them, so o1
and o2 see equal loads in either state. The same run at ff_cold, 0.3 GHz then gave null_deg = -0.021
with reads of -0.021 and -0.020.
