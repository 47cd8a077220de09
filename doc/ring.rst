Ring oscillator and band plan
=============================

hp_ring is a three-stage pseudo-differential ring on vreg. Each side of a stage is an inverter starved
at both ends, by a PMOS tail above and an NMOS tail below, and a weak cross-coupled latch holds the two
sides in antiphase. Every output carries a 3-bit binary bank of MIM units switched to vss by band[2:0],
so band 0 (no units) is the fastest and band 7 the slowest. Starving both edges puts both halves of the
period under the control, where release 0.1's ring starved only its pull-down.

Control stage
-------------

The tail reference is the sum of two currents drawn from node pc:

- MIN with RDEG turns vctrl into about (vctrl - 0.4 V) / 5.9 kOhm. MIN is wide, so near the bottom of
  the window it is close to weak inversion and RDEG sets the slope from about 0.5 V up.
- MFL with RFL is the same structure with its gate on vreg. It is
  the floor, more than half of the reference at vmid as estimated from the two resistors, so the ring
  keeps running with vctrl at vss and the watchdog keeps its clock (band 7 at 0.4 V reads 0.123 GHz at
  tt and 0.112 GHz at ss_hot in the ``osc`` bench). Because both branches are the same device, they
  move together with the NMOS threshold.

MPC carries the sum, and its gate pg drives the six PMOS tails directly. MPM copies it into the NMOS
master, which drives the six NMOS tails. MPC is a diode shifted by MSX, a pfet_01v8_lvt diode in its
own well from pc down to pg, so pc sits about half a volt above pg, stays close to vreg, and MIN keeps
its drain headroom up to about 1.2 V. A plain diode on vreg put pc near 0.4 V at the top of the window
(DC sweep of the control stage at tt, development deck, schematic), which is what flattened release
0.1's curves above 1 V. The shift is a PMOS of the same kind as MPC, so it follows MPC's threshold over
temperature and MPC's copy into the tails holds. An NMOS follower did this shift before, and at 105 C
its Vgs exceeded the falling PMOS threshold, so MPC went into triode and the tails carried several
times the reference (the failure note on the temperature range). MSK sinks MSX's current as a quarter
of the NMOS master's, about 55 uA at vmid at tt, because pg carries the gates of all six PMOS tails and
must follow vctrl within a few nanoseconds to keep a pole away from the loop's crossover (see the
failure note on the reference lag). MSX's current passes through MPC, so the tails carry about 1.8
times the reference. Above 1.2 V the curves bend, which only touches the range figures at 1.3 V. The
reasons for each size are beside the devices in the schematic.

The chain's own noise moves all six stages at once, so it sets most of the ring's share of the random
jitter. To keep it down, every mirror from the references to the tails is 1:1 in size (MPC, MPM and MND are
104/0.7 like the tails) and the chain carries 2.6 times the current of its first sizing, with MIN and
MFL 2.6 times wider and their resistors 2.6 times lower. A diode's noise current then reaches each
tail once instead of 2.6 times, and every device in the chain carries more current for its noise. At
vmid at tt, MIN carries about 52 uA, MFL 87 uA, MSX 54 uA, MPC 193 uA and MND 253 uA (operating point
of the control stage with hp_bias and hp_reg, schematic). The failure note on the control stage's
noise has the attempts and their figures, on the chain before MSX.

The larger chain draws about 0.28 mA more from vreg, which drops vreg by about 15 mV at tt and 20 mV at
ss_hot, and it made the ring about 14 % more sensitive to ripple on vreg at 20 MHz (ss_hot), so
ripple_jitter at ff_cold rose over its 8 ps stretch row. A low-pass on the floor's gate (about 11 kOhm
and 11 pF, a pole near 1.3 MHz) took that back, but the pole sits next to the loop's bandwidth, so the
ring's gain from vctrl at the loop's frequencies was no longer the one the model measures at DC, and
the model's agreement with the transistors fell to 36 % at tt. The floor's gate is therefore on vreg
directly. A pole at 60 kHz was tried before that and dropped, because the floor would still be rising
when band search counts its first band after power-up.

Band plan
---------

The switched unit is a 3.6 um MIM square of about 28 fF, so band 7 runs at about half of band 0 at
vmid (0.156 against 0.317 GHz at tt), and adjacent bands are 6 to 16 % apart over the three corners. The steps are not quite
even, and the widest are where a higher bit turns on. The bank spans more than the temperature moves
the ring (band 3 at 0.85 V moves 1.33 times from -40 to 105 C at tt), so the bands nearest each target
at vmid keep every lock point inside 0.5 to 1.1 V at the three corners, and the window's ends reach
every target at both ends of the temperature range but one (see Temperature below). Every figure
below is from the schematic, ``signoff sim`` of the ``osc`` bench on the cells of commit ef72774.

=====================================  ==========  ==========  ==========  ================
figure (``osc`` bench, schematic)      tt          ss_hot      ff_cold     limit
=====================================  ==========  ==========  ==========  ================
vmid read from the run                 0.835 V     0.849 V     0.829 V
lowest frequency, band 7 at 0.4 V      0.123 GHz   0.112 GHz   0.140 GHz   at most 0.2 GHz
highest frequency, band 0 at 1.3 V     0.360 GHz   0.331 GHz   0.405 GHz   at least 0.3 GHz
least overlap of adjacent bands        65.8 %      51.8 %      75.0 %      at least 10 %
lowest lock point                      0.724 V     0.764 V     0.776 V     at least 0.5 V
highest lock point                     0.904 V     0.876 V     0.898 V     at most 1.1 V
ring current from vreg, worst point    0.92 mA     0.90 mA     0.98 mA
=====================================  ==========  ==========  ==========  ================

Temperature
-----------

The ``osc`` bench also runs each corner at -40 and 105 C, which the corners alone never reach, because
each pairs its process with the temperature that cancels it. At tt, band 3 at 0.85 V runs 1.33 times
faster at 105 C than at -40 C (1.70 times with the NMOS follower that MSX replaced). At ss at -40 C the
range stops short of 0.3 GHz. There vreg (0.93 V) is below the sum of the inverters' two thresholds, so
the inverters rather than the tails set the speed, and band 0 stops at 0.24 GHz whatever the control.
The failure note on the temperature range has the runs and the attempts. The table is from the same
runs as the one above, and a figure outside its limit is marked with an asterisk.

=======================================  ===========  ===========  ===============  ================
figure (``osc`` bench, schematic)        tt, -40 C    tt, 105 C    ss_hot at -40 C  ff_cold at 105 C
=======================================  ===========  ===========  ===============  ================
lowest frequency, band 7 at 0.4 V        0.098 GHz    0.147 GHz    0.068 GHz        0.194 GHz
highest frequency, band 0 at 1.3 V       0.321 GHz    0.387 GHz    0.241 GHz *      0.452 GHz
least overlap of adjacent bands          70.0 %       60.2 %       58.4 %           66.5 %
lowest lock point                        0.770 V      0.753 V      0.733 V          0.470 V *
highest lock point                       1.047 V      0.992 V      2.786 V *        1.052 V
=======================================  ===========  ===========  ===============  ================

A lock point beyond the ends of its band is extrapolated from the band's last segment, so the figures
far outside the window mean that no band reaches that target. Band search keeps its band until lock
is lost. A change of temperature after lock can take the target out of that band's reach, and the
logic then searches again.

Gain at the lock points
-----------------------

The loop filter is sized from these. Each lock point is in the band that search picks at that
corner, and the gain is the slope of the band's curve over the 50 mV step that holds the lock point.

=========  ==========  ====  =========  =============  ===============
corner     target      band  vctrl      K_vco          K_vco / N
=========  ==========  ====  =========  =============  ===============
tt         0.20 GHz    4     0.892 V    83.8 MHz/V     21.0 MHz/V
tt         0.25 GHz    2     0.904 V    95.5 MHz/V     19.1 MHz/V
tt         0.30 GHz    0     0.724 V    139.6 MHz/V    23.3 MHz/V
ss_hot     0.20 GHz    3     0.856 V    69.4 MHz/V     17.4 MHz/V
ss_hot     0.25 GHz    1     0.764 V    92.0 MHz/V     18.4 MHz/V
ss_hot     0.30 GHz    0     0.876 V    93.6 MHz/V     15.6 MHz/V
ff_cold    0.20 GHz    6     0.898 V    99.9 MHz/V     25.0 MHz/V
ff_cold    0.25 GHz    3     0.818 V    131.1 MHz/V    26.2 MHz/V
ff_cold    0.30 GHz    1     0.776 V    162.4 MHz/V    27.1 MHz/V
=========  ==========  ====  =========  =============  ===============

K_vco / N stays within 22 % over N at every corner, because each band's gain is nearly a fixed
fraction of its frequency. Between corners it moves by 1.74 times, from 15.6 MHz/V at ss_hot to
27.1 MHz/V at ff_cold, inside the bandwidth window's span of 1.86. With the NMOS follower before MSX
it moved 2.4 times, because at 105 C MPC's copy into the tails grew and flattened the ring's response
to vctrl. The
``model`` bench puts the bandwidth inside the window at every corner (see Model, Results). Within band
0 the gain is 98 to 147 MHz/V from 0.6 to 1.1 V at tt, 76 to 112 at ss_hot and 129 to 192 at ff_cold.
The full curves of every band are in ``osc_points.txt`` of each run.

Supply pushing
--------------

The ``supply`` bench runs hp_bias, both hp_reg instances and the ring with hp_ringbuf, hp_poly and the
divider's input as its load. At its corner it first counts every band at vmid, picks the band nearest
each target as the logic does, finds the control voltage for the target from the band's slope, and then
starts the ring from the operating point at 1 % above and 1 % below the corner's supply. Each run
settles 100 ns before 12 cycles are timed, so the regulator has recovered from the ring's start.
With release 0.1's regulator the row was not met at ss_hot (0.113 to 0.125 %/%), where that regulator
passed about twice as much of vdd to vreg as at tt. With the regulator's rejection raised at ss_hot it
is met there. The failure note on pushing at ss_hot has the cause and the attempts. The table is
the ``supply`` bench with MSX and the larger band units (``signoff sim`` on the cells of commit
ef72774, schematic). With the NMOS follower and the former units the same bench read 0.055,
0.076 and 0.052 %/% at worst at tt, ss_hot and ff_cold (the CI run of commit 3802e36).

==========  ==========  ==========  ==========  ============
corner      0.20 GHz    0.25 GHz    0.30 GHz    limit
==========  ==========  ==========  ==========  ============
tt          0.057 %/%   0.058 %/%   0.061 %/%   at most 0.1
ss_hot      0.072 %/%   0.076 %/%   0.079 %/%   at most 0.1
ff_cold     0.060 %/%   0.060 %/%   0.061 %/%   at most 0.1
==========  ==========  ==========  ==========  ============

How the osc bench measures
--------------------------

The bench feeds vctrl through 1 kOhm into hp_lf and ramps the source from 0.34 to 1.45 V in 435 ns,
one transient for each band. Every ring cycle is read as one point, its frequency against the mean
vctrl over that cycle, so the lag of vctrl behind the source does not matter. The points are then
resampled every 50 mV from 0.4 to 1.3 V with a straight line through the cycles within 30 mV, or within
60 or 120 mV for the slowest bands at -40 C, which give one cycle in 60 mV of the ramp. The ramp
moves vctrl by about 15 mV a cycle. Run downwards instead (bands 0 and 7, tt, development deck,
schematic), the same ramp reads 0.7 to 0.8 % higher on average, so the rising ramp reads about 0.4 %
below a static sweep. Band search in ``post_osc.py`` uses vmid as hp_bias gives it in the same run.

One ``osc`` run costs 4.4 to 6.2 CPU-minutes, and one ``supply`` run 3.3 to 3.9 CPU-minutes (tt,
ss_hot and ff_cold, while other simulations shared the machine).
