# hp_bias: vref_reg followed vdd

## What failed

The first bias, simulated in a hand deck at tt with the regulator behind it, moved vref_reg by 0.13 V
per volt of vdd. The rejection from vdd to vreg was only 17.6 dB at low frequency, against 30 dB.

## Cause

Two things added up. MP3, the PMOS that feeds the replica stack, started at W = 8 um, L = 2 um. A long
pfet_01v8 has a threshold near 1.05 V, and even at W = 16 um, L = 4 um MP3 had a vdsat of 0.23 V with
only 0.32 V across it, so it sat at the edge of triode. The core current also moved by about 20 % per volt,
mostly through the output conductance of MN2 (its drain follows vdd through the pb diode) and of MP1.

## Fix

The three PMOS mirror devices (MP1, MP2, MP3) are now W = 10 um, L = 4 um, mult = 16, which brings
vdsat down to about 0.11 V. MP1 has an lvt cascode (MPC) with its gate on pb, and MN2 has an lvt
cascode (MNC). With these the `reg` bench at tt gives dvref_dvdd = 0.0098, dvreg_dvdd = 0.020 and
psrr_worst_db = 33.9.

MP3 still has no room for a cascode. At ss_hot it keeps only about 0.21 V, so the rejection there
stays below 30 dB at low frequency.

## Second look, release 0.2

The `reg` bench at ss_hot still gave psrr_worst_db = 27.2 and the crossings run gave 25.0 dB at ff, 105 C,
1.71 V. The worst point was at low frequency in both, where the gate filter does nothing and vbuf follows
vref_reg. A scratch deck that stepped vdd by 10 mV and read each mirror's drain current showed that the
core currents (MP1, MP2) moved by only 0.3 % per volt, while MP3 moved by 8.4 % per volt at ss_hot and
10 % per volt at ff, 105 C, 1.71 V. MP3 had 0.23 V across it with a vdsat of 0.11 to 0.12 V, so it sat in
the knee of its output curve, and the 37 kOhm that the replica stack shows to it turned that into
dvref_dvdd = 0.033 and 0.045.

| attempt | result (scratch deck, schematic) |
|---|---|
| lvt cascode on MP3, its gate from an lvt diode | MP3 and the cascode share 0.23 V and one of them is always in triode; MP3 moved by 10 to 29 % per volt |
| source resistors of about 11 kOhm on MP1 to MP4 | the 0.11 V they take pushes MP3 into triode; 14 % per volt at ss_hot |
| MP3 at L = 8 um | the mirror ratio to MP2 (L = 4 um) shifts, vref_reg moves, and MP3 moved by 5.6 % per volt |
| follower and replica at 40 % of their density (MF 2500 um, MR 8.5 um) | vref_reg drops 68 mV for the same vreg, MP3 gets 0.29 V, 3.6 % per volt at ss_hot |

We kept the last one and built on it. The larger follower has 2.5 times the gate-drain capacitance, which
cost 2.5 dB at 20 MHz, so CF grew to 33 MIM units (about 60 pF). The follower and its replica then went
to L = 1 um, which halves the follower's drain conductance and gave back 1.3 dB at 20 MHz. MP1 and MP2
went to mult = 32 (MP4 to 8) for a lower vdsat, which bought 0.6 dB, and MVM went to W = 15 um so vmid
stays near 0.84 V at tt.

The larger CF slowed start-up, and the bench showed it only in part: its start-up copy had one
regulator on vref_reg, where the product has two. With both, vbuf did not settle within the bench's
40 us at ss_hot. MP3 now gives 20 uA (mult = 64), and R2, MR and MDV were scaled for the same vref_reg
(R2 about 9.5 kOhm, MR W = 17 um, MDV W = 20 um). RF shrank to about 18 kOhm, because the tail of the
gate filter set the rest of the start-up time. The bench's start-up copy now has both regulators.
The bias draws 216 uW at tt, against 197 uW before.

The `reg` bench (hubphase configuration, schematic) now gives:

| corner | psrr_worst_db | psrr_20mhz_db | headroom_mv | vreg_v | vmid_v | startup_us |
|---|---|---|---|---|---|---|
| tt | 32.6 | 33.9 | 376 | 0.887 | 0.837 | 22.3 |
| ss_hot | 31.9 | 34.9 | 277 | 0.918 | 0.851 | 27.5 |
| ss_hot, -40 C | 32.5 | 34.2 | 266 | 0.855 | 0.816 | 31.8 |
| ff_cold | 31.9 | 32.8 | 464 | 0.866 | 0.830 | 17.5 |

At the crossing of ff, 105 C and 1.71 V it gives 30.2 dB (see Crossings of the ranges). Rejection at
20 MHz is 0.9 dB lower than before at ss_hot, which the failure note on vbuf ripple takes up.
