# quad bench: the XOR outputs follow the averages they drive

## What failed

The settled level of each detector read was first taken as the mean of the XOR outputs (ga less gb)
over the read, the value the averages must settle to. At tt, 0.25 GHz, sample 1, the coarse run gave
-254 mV at code 0, -20 mV at +16 and -85 mV at -16, far from monotonic, and the gate means drifted by
30 mV a period while the four outputs held still (schematic, first tries of the bench).

## Cause

Each XOR drives its 20 kOhm first-pole resistor from an output resistance of about 10 kOhm, so the
gate node's mean is pulled towards the pole's voltage while the averages settle. With a pole 0.5 V from
its final level, the gate's mean is off by about a third of that. The mean of the gate node only
equals the settled level once the pole has settled.

## Fix

Per period, the level that a side settles to is g + loading * (g - f), with g the gate's mean and f
its first pole's mean, and loading the ratio of the gate's output resistance to the pole's resistor.
The loading (0.47 to 0.67 in the runs so far) is fitted on the coarse run, one level a read, and used
again on the fine run (``settled_levels`` in measure/quad.py, with tests). In a 54-period run at one code
from a clean start (tt, 0.25 GHz, sample 1, code 1, scratch run, schematic) the estimate reads 4.27 to
4.38 mV from the sixteenth period on, where the averages themselves reach 4.28 mV by the end. After a
change of code and swap the fine reads differ from such runs by up to 1 mV (0.2 code), a residue that
is listed in signoff/pending (quad-threshold-accuracy).
