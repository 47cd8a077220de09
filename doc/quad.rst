Quadrature bench
================

Each output of hubphase clocks its own track-and-hold, so the ``quad`` bench judges the quadrature
where the ADC sees it: at the four sampling instants. For one edge direction these are the I+, Q+, I-
and Q- crossings of vdd/2. The error of that direction is the largest deviation from 90 deg of the four
spacings between consecutive instants (I+ to Q+, Q+ to I-, I- to Q-, Q- to I+), and ``iq_error`` is the
worse of the rising and the falling direction. The figure holds two things at once. One is the phase
between the I pair and the Q pair, which the trim banks move and the detector sees. The other is the
spacing of each pair's own + and - edges: an input offset in hp_obuf makes I+ early and I- late, the
mean of the two stays put, and neither the banks nor the XOR detector can see it. A consecutive
spacing carries half of each pair's spacing error. ``measure/iq.py`` (``sampling_instants``) computes
the figure, each output's skew from its ideal place (the mean of the four removed) and each pair's
spacing error. The trim rows of the polyphase bench keep the pair means, which is what the banks move.

For example, tt, 0.25 GHz, mismatch sample 1 at its kept code reads 0.20 deg on the pair means, while on
the rising edges I+ sits 49 ps early and I- 50 ps late of their places, an I pair spacing error of
+9.0 deg, so ``iq_error`` is 5.0 deg (CI run of commit fbfa99e, schematic).

The bench
---------

hp_ringbuf is driven by six ring phases 60 degrees apart, each a 0 to 0.9 V pulse through 1 kOhm for
the ring stage's output resistance. It drives hp_poly, whose outputs go through both hp_obuf into the
four CMOS phases, each loaded by 50 fF for the ADC's clock input and 2.5 fF for hp_qdet's input. hp_bias
and the vbuf regulator are the real cells. The trim pins (ten bank bits and two half-period codes of
sign and 7 bits) sit on DC sources through 1 kOhm, since they hold still while the outputs are read.

Three trims are searched, one axis each: the I pair's half-period code (dtrim_i, detector mode 01), the
Q pair's (dtrim_q, mode 10), and the I/Q code of the banks (mode 00). ``bench/quad.py`` reads the chain
and the detector apart:

* The chain runs in one transient for the whole sample, driven through ngspice's pipe mode
  (``ChainSession``). The run pauses at each planned time, the code sources are altered, and it
  resumes, so the chain starts and finds its operating point once. The first 50 ns are not read (the
  polyphase's coupling capacitors and the buffers' levels settle with about 12 ns); after that each
  code settles for three periods and is read for one, and the kept codes, which the product then holds,
  settle for twelve. A pair's spacing settles with a tail: at ss_hot, 0.3 GHz, sample 6 it sat 0.06 deg
  from its end two periods after a code change, 0.035 after three and 0.013 after five, and reading the
  kept codes after twelve periods in place of two took that sample's ``iq_error`` from 1.05 to 0.93 deg
  (runs by hand, schematic, commit 1124977). A read gives the four instants, the pair means, the
  duty difference and the outputs' edge pattern: where each output crosses vdd/2 in the period and how
  long a full-swing ramp with its 20 % to 80 % slope takes (``measure/replay.py``).
* hp_qdet runs alone, its four inputs driven by ideal sources that replay the chain's edge pattern at a
  code. Between two codes read on the chain, the pattern is interpolated edge by edge. The half-period
  axes are read with the other codes at zero, and the I/Q axis at the kept half-period codes.

Every deck of a sample starts with hp_bias, so the chain's and the detector's decks draw the same bias
devices. The chain's devices are drawn in the chain's deck and the detector's in its own, so a sample is
one draw of every device, although the two never share a deck. What the detector's input stage would
feed back to hp_obuf's outputs is left out, and so is the mismatch of its input capacitance, which the
stand-in replaces. At nominal devices, tt, 0.25 GHz, the replayed detector's I/Q thresholds sat 0.38 and
0.13 code above those of the previous bench, which ran the detector on the chain itself (4.33 and 4.01
against 3.95 and 3.88; scratch runs of both benches, schematic, on commit 0da6743's cells). The closed
runs below check the result on the transistors.

Runs of one sample
------------------

=============== =============================================================================== ==============
run             what it does                                                                    length
=============== =============================================================================== ==============
bias            code 0, measures how far the first edges kick hp_obuf's filtered bias nodes      4 periods
chain           the chain's one transient: coarse codes, fine codes, kept codes                  about 80 periods
detector_coarse each search's mode at codes 0 (both swap states) and one coarse step             about 40 periods
trip            short runs in each mode and swap state, the averages preset, one strobe each     5 to 12 runs each
detector_half   the two half-period searches' fine codes                                         about 30 periods
detector_iq     the I/Q search's fine codes, at the kept half-period codes                       about 20 periods
=============== =============================================================================== ==============

The chain's transient reads code 0 and one coarse step on each axis (+32 on the half-period axes, +16 on
the I/Q axis), then the codes around the half-period thresholds, then the I/Q codes 0 and +16 and the
codes around the I/Q thresholds at the kept half-period codes. The chain's run
starts with hp_obuf's filtered bias nodes preset away from their operating point by the kick that the
bias run measured, so that the first edges land them where they settle (DR28). hp_qdet is held in
power-down for the first two periods of its runs, and its averages start at 0.39 of vdd.

In the detector's runs each code settles for one period (the replayed inputs change at once) and is read
for two. A read gives the level that the averages' difference settles to and the ripple of the
preamplifier's output at the phase where the SAR's strobe reaches the comparator. The settled level
comes from whole-period means of the gates that feed the averages (ga, gb) and of the first poles they
drive (fa, fb): while the averages settle the gate's mean follows its pole, and with the ratio of the
gate's output resistance to the pole's resistor (the loading, fitted for each mode) the level is
g + loading * (g - f) in every period of a read (``measure/quad.py``, ``settled_levels``). The coarse
reads predict each threshold on a line through code 0 and the coarse step. Swap high is read at code 0
alone, because exchanging the detector's inputs turns the slope over, so its line is swap low's mirrored
through its own level at code 0.

Thresholds
----------

The comparator decides on the difference of the averages (va - vb) through its preamplifier. Its trip
is found in each mode and swap state by short runs at the read code nearest the predicted threshold,
each with all four averages preset to that mode's settled common level and a trial difference, and one
strobe 0.2 ns after the start, before the gates' first edges reach the second pole. The difference at
the strobe is read from the waveform, dec 1.6 ns later, and a run whose dec has not settled is an
error. The first bracket (I/Q mode, swap low) starts at +-8 mV, the others at +-2 mV around the first
trip; each widens while both ends agree and halves until it is 0.5 mV wide. The same runs give the
preamplifier's gain.

The threshold of a search and swap state is the code where the level (the settled difference plus the
preamplifier's ripple referred to its input) crosses that trip, interpolated between the two fine reads
that bracket it. A step back in the level away from the crossing (a bank's carry, or two reads taken a
few periods apart) leaves the threshold as it is; where the level crosses the trip more than once, the
threshold is where a least-squares line through that state's reads crosses it, and the log says so. A
trip outside the fine reads of the I/Q search adds two more codes each way, and one outside the fine
reads of a half-period search up to two more reads where a line through its reads puts it. Before it
is used, each threshold's sense is checked against the SAR's: with swap low dec must be 1 above the
threshold and with swap high below it, or the product's search would run away from the null, and the
bench stops with that message. The detector's null with mismatch (``detector_null_deg``) is the I/Q error
of the pair means at the mean of the two I/Q thresholds, and ``half_null_deg`` is the worse pair's
duty error at the mean of its two duty-mode thresholds, half the difference of its rising and falling
spacing errors: the errors at the detector's own pins that its two reads would leave with no
quantisation. Half the sum of a pair's rising and falling spacing errors there (``half_i_skew_deg``,
``half_q_skew_deg``) is a delay of one output against the other on both edges. The duty mode cannot see
it, and it stays in the rising-edge spacing that ``iq_error`` judges.

Searches and the kept codes
---------------------------

The product's SAR (rtl/hp_trim_sar.sv) runs in Icarus (``bench/quad_search.sv``, with ``HALF=1`` for a
half-period search) against a detector that reads late at a trial code above the threshold of the swap
state, and inverted with swap high. It logs its decision count, every decision, both results and the
kept code (``bench/quad_trim.sv``). The searches run in the product's order: the I pair, the Q pair,
then the I/Q trim at the kept half-period codes. The chain's last reads hold the kept codes and give
``iq_error``, the skews, the pair spacing errors and the duty difference. ``iq_error_untrimmed`` is the
chain's read at code 0 on every axis. An earlier form of the bench read the I/Q axis at half-period
codes 0 and added the half-period trims' moves to it, but at tt, 0.25 GHz, sample 1 an edge at the kept
codes then sat 5.6 ps from where the sum placed it (scratch run, schematic), so the I/Q axis is read
where the I/Q search runs.

The closed runs
---------------

``bench/quad.py --closed i`` goes on to run the I pair's half-period search from reset on the
transistors: the chain and the detector in one deck, the SAR in Icarus through d_cosim
(``bench/quad_sar.sv``) on the reference, the averages from their operating point, until done rises,
and a read at the kept code. ``--closed iq`` runs the I/Q search the same way with the half-period codes
held at the bench's kept codes. In CI both run on the nominal devices at tt, 0.25 GHz
(``quad_closed_half`` and ``quad_closed``), and each kept code must agree with the bench's within one
step. ``make quad CORNER=...`` runs both for all 18 samples of one corner (signoff/sweeps/quad.toml).

Figures
-------

===================================== ========================================================================
figure                                meaning
===================================== ========================================================================
``iq_error_deg``                      worse direction's error at the sampling instants, kept codes
``iq_error_untrimmed_deg``            the same at code 0
``skew_i_p_ps`` .. ``skew_q_n_ps``    each output's distance from its ideal place, worse direction
``pair_spacing_i_deg``, ``_q_deg``    each pair's - edge against half a period after its + edge
``pair_mean_error_deg``               the pair means' I/Q error, worse direction, as the trim rows take it
``duty_difference_pct``               I duty cycle less Q duty cycle, share of the period
``detector_null_deg``                 pair means' error at the mean of the two I/Q thresholds
``half_null_deg``                     the worse pair's duty error at the mean of its duty-mode thresholds
``half_i_skew_deg``, ``_q_skew_deg``  each pair's delay of - against + on both edges there
``threshold0_code``, ``1_code``       threshold of each swap state of the I/Q search, in codes
``trip0_mv``, ``trip1_mv``            comparator trip in each swap state, difference of the averages
``first_code``, ``second_code``       results of the two reads of the I/Q search
``kept_code``, ``cal_fail``           the kept code and the clamp flag
``decision_margin_codes``             the least distance of a trial code from its threshold
``cpu_minutes``                       CPU of the script and every simulator it ran
===================================== ========================================================================

The same figures of the half-period searches carry the prefixes ``half_i_`` and ``half_q_``, and those
of code 0 the prefix ``untrimmed_``. ``--closed`` adds ``closed_first_code``, ``closed_kept_code``,
``closed_cal_fail``, ``closed_iq_error_deg`` and ``code_difference``.

Results
-------

From the CI run of commit fbfa99e (``signoff run signoff/hubphase.toml`` in a clean clone, schematic),
tabulated by ``python3 bench/quad_table.py build/signoff/hubphase/spec/quad``. By corner and frequency
(``iq_error`` at most 1.0 deg, ``quad_duty`` within 0.15 %, detector null within 0.3 deg; the pair
spacing and pair-mean columns are the largest magnitude over both directions' worse edge):

=======  ====  =======  ==============  ===============  ===================  =================  ================  ===================  =========
corner   GHz   samples  iq_error (deg)  untrimmed (deg)  pair spacing, |max|  pair means, |max|  duty diff (%)     detector null (deg)  CPU (min)
=======  ====  =======  ==============  ===============  ===================  =================  ================  ===================  =========
tt       0.2   6        3.53 to 16.62   4.04 to 17.99    25.57                0.395              -0.142 to +0.104  -0.100 to +0.065     16.2     
tt       0.25  6        4.57 to 19.66   5.17 to 20.37    29.79                0.541              -0.190 to +0.099  -0.126 to +0.154     17.1     
tt       0.3   6        5.33 to 22.77   6.31 to 22.71    34.05                0.632              -0.220 to +0.148  -0.111 to +0.159     16.8     
ss_hot   0.2   6        5.42 to 20.01   5.72 to 20.67    29.55                1.405              -0.745 to +0.085  -0.003 to +0.310     19.6     
ss_hot   0.25  6        6.14 to 24.28   6.45 to 24.48    36.37                1.148              -0.623 to +0.178  -0.109 to +0.222     16.0     
ss_hot   0.3   6        7.64 to 32.19   8.51 to 31.99    48.16                1.439              -0.738 to +0.186  -0.104 to +0.191     16.0     
ff_cold  0.2   6        2.69 to 17.19   5.83 to 17.90    25.45                0.639              -0.046 to +0.202  -0.214 to +0.146     22.3     
ff_cold  0.25  6        2.85 to 17.92   5.29 to 18.28    26.69                0.854              -0.049 to +0.266  -0.277 to +0.208     16.5     
ff_cold  0.3   6        3.37 to 20.26   6.06 to 20.65    30.05                0.934              -0.050 to +0.304  -0.297 to +0.253     17.6     
=======  ====  =======  ==============  ===============  ===================  =================  ================  ===================  =========

Every sample misses ``iq_error``, and each miss is its pairs' own spacing: the pair means after trim
read at most 0.63 deg at tt, but I- or Q- sit up to 34 deg from half a period after their + output there
and up to 48 deg at ss_hot, 0.3 GHz. The untrimmed figure is as large, since the trim moves only the
pair means. The nominal devices read 0.22 deg after trim at tt, 0.25 GHz (``quad_closed``). At ss_hot
the pair means after trim still reach 1.44 deg on the worse edge, half of a duty difference of up to
-0.745 %, which the trim cannot null either (DR28). No sample set ``cal_fail``. The detector null with
mismatch misses only in ss_hot, 0.2 GHz, sample 3 (0.310 deg). ``quad_closed_code`` is met with one
code of difference: the closed first search on the nominal devices ended at 4, the bench's at 3, with
the bench's threshold at 3.95.

Each sample (the worse direction's error with its sign, each pair's spacing error, the pair means'
error, both thresholds in codes, the kept code with both searches' results, CPU minutes):

=======  ====  ======  ========  =========  =========  ==========  ===========  ===========  ==============  ===
corner   GHz   sample  iq_error  I spacing  Q spacing  pair means  threshold 0  threshold 1  kept (s1, s2)   CPU
=======  ====  ======  ========  =========  =========  ==========  ===========  ===========  ==============  ===
tt       0.2   1       +4.31     +7.83      +0.60      -0.094      +2.72        -2.58        0 (2, -3)       2.1
tt       0.2   2       -3.58     -1.78      +4.64      -0.366      -2.92        -7.15        -5 (-3, -8)     2.8
tt       0.2   3       -3.53     +0.08      +6.76      +0.108      -2.96        -3.34        -3 (-3, -4)     2.7
tt       0.2   4       +11.03    +19.51     -2.46      +0.043      +17.33       +13.79       15 (17, 13)     3.0
tt       0.2   5       +5.46     +2.40      +7.73      -0.395      +7.31        -6.13        0 (7, -7)       2.3
tt       0.2   6       -16.62    +25.57     +7.54      +0.066      +3.79        +12.02       8 (3, 12)       3.2
tt       0.25  1       +5.00     +8.97      +0.79      +0.196      +1.26        -3.75        -1 (1, -4)      2.4
tt       0.25  2       -4.64     -2.21      +6.00      -0.541      -5.13        -9.48        -8 (-6, -10)    2.8
tt       0.25  3       +4.57     -0.05      +8.98      -0.106      -5.12        -6.00        -6 (-6, -7)     2.7
tt       0.25  4       +13.30    +23.15     -3.03      +0.209      +16.20       +11.95       14 (16, 11)     3.0
tt       0.25  5       +6.87     +2.79      +10.26     -0.343      +3.83        -9.50        -3 (3, -10)     3.3
tt       0.25  6       -19.66    +29.79     +9.44      +0.048      -0.33        +8.05        4 (-1, 8)       2.9
tt       0.3   1       +5.61     +9.67      +0.88      -0.338      -3.02        -7.55        -6 (-4, -8)     3.1
tt       0.3   2       -5.33     -2.40      +7.22      -0.525      -10.72       -14.90       -13 (-11, -15)  2.6
tt       0.3   3       -5.80     -0.27      +11.30     -0.086      -6.74        -8.34        -8 (-7, -9)     2.2
tt       0.3   4       +15.40    +27.08     -3.53      +0.094      +15.60       +9.83        12 (15, 9)      2.6
tt       0.3   5       +8.71     +3.24      +12.91     -0.632      -1.58        -17.05       -10 (-2, -18)   3.3
tt       0.3   6       +22.77    +34.05     +11.21     -0.164      -4.11        +3.43        -1 (-5, 3)      3.1
ss_hot   0.2   1       -5.42     +9.35      -0.20      +0.809      -0.08        -5.52        -3 (-1, -6)     4.3
ss_hot   0.2   2       -5.96     -2.52      +6.84      +1.405      +2.60        -3.52        -1 (2, -4)      3.2
ss_hot   0.2   3       -5.88     +0.46      +8.89      +1.208      -3.43        -2.02        -3 (-4, -3)     2.9
ss_hot   0.2   4       +13.22    -22.65     +3.32      +0.239      +8.49        +4.02        6 (8, 4)        3.2
ss_hot   0.2   5       +7.18     -3.05      -10.48     -0.418      +7.50        -5.17        1 (7, -6)       2.7
ss_hot   0.2   6       +20.01    -29.55     -10.06     +0.429      -1.97        +7.36        3 (-2, 7)       3.3
ss_hot   0.25  1       -6.14     +10.95     -0.56      -0.381      -1.10        -6.18        -4 (-2, -7)     2.5
ss_hot   0.25  2       -6.65     -2.87      +8.13      -1.148      +0.74        -5.68        -3 (0, -6)      2.8
ss_hot   0.25  3       -6.32     +0.91      +10.51     +0.614      -3.16        -1.37        -3 (-4, -2)     2.1
ss_hot   0.25  4       +16.19    -27.81     +3.75      +0.410      +8.10        +2.48        5 (8, 2)        2.7
ss_hot   0.25  5       +8.99     +4.30      +13.08     -0.300      +4.59        -9.28        -3 (4, -10)     3.3
ss_hot   0.25  6       +24.28    -36.37     -11.51     -0.337      -3.11        +6.04        1 (-4, 6)       2.6
ss_hot   0.3   1       -7.64     +13.43     -0.63      -0.613      -4.33        -9.14        -7 (-5, -10)    2.4
ss_hot   0.3   2       -8.44     -3.37      +10.63     -1.439      -2.76        -10.10       -7 (-3, -11)    2.4
ss_hot   0.3   3       -8.81     +0.81      +15.30     +0.757      -5.13        -3.80        -5 (-6, -4)     2.1
ss_hot   0.3   4       +20.86    -36.36     +4.51      +0.424      +10.16       +2.14        6 (10, 2)       2.4
ss_hot   0.3   5       +12.25    -5.91      -17.89     -0.353      +1.23        -12.59       -6 (1, -13)     3.2
ss_hot   0.3   6       +32.19    -48.16     -15.32     -0.452      -5.19        +4.51        -1 (-6, 4)      3.6
ff_cold  0.2   1       +4.31     +7.01      +1.22      -0.224      -10.83       -16.03       -14 (-11, -17)  4.2
ff_cold  0.2   2       -2.69     +0.74      -4.43      -0.173      -20.57       -25.20       -23 (-21, -26)  4.1
ff_cold  0.2   3       +4.10     +0.28      +7.56      -0.177      -10.50       -12.39       -12 (-11, -13)  3.9
ff_cold  0.2   4       +11.34    +20.30     -1.80      +0.288      +14.39       +11.07       13 (14, 11)     2.4
ff_cold  0.2   5       +5.43     +2.93      +6.66      -0.639      -8.46        -21.21       -15 (-9, -22)   3.8
ff_cold  0.2   6       +17.19    +25.45     +8.60      -0.163      -7.76        -0.03        -4 (-8, -1)     4.0
ff_cold  0.25  1       +4.37     +7.27      +1.28      -0.157      -3.37        -8.36        -6 (-4, -9)     2.9
ff_cold  0.25  2       -2.85     +0.84      -4.62      -0.184      -16.75       -21.61       -19 (-17, -22)  2.9
ff_cold  0.25  3       -4.02     -0.17      +7.54      -0.159      -8.35        -10.91       -10 (-9, -11)   2.5
ff_cold  0.25  4       +11.34    +20.19     -1.97      +0.254      +26.80       +22.05       24 (26, 22)     3.3
ff_cold  0.25  5       +5.53     +2.33      +7.02      -0.854      -0.87        -14.92       -8 (-1, -15)    2.5
ff_cold  0.25  6       +17.92    -26.69     -8.85      -0.279      -2.04        +7.42        2 (-3, 7)       2.4
ff_cold  0.3   1       +4.99     +8.15      +1.58      -0.140      -4.20        -9.39        -7 (-5, -10)    2.9
ff_cold  0.3   2       -3.37     +1.00      -5.56      -0.218      -20.57       -25.57       -23 (-21, -26)  3.8
ff_cold  0.3   3       -4.88     -0.35      +9.28      +0.125      -11.46       -14.60       -13 (-12, -15)  2.7
ff_cold  0.3   4       +13.13    +23.19     -2.32      +0.375      +29.52       +24.27       27 (29, 24)     3.2
ff_cold  0.3   5       +6.50     +2.41      +8.72      -0.934      -3.39        -17.90       -11 (-4, -18)   2.7
ff_cold  0.3   6       +20.26    -30.05     -10.33     -0.260      -2.41        +7.20        2 (-3, 7)       2.4
=======  ====  ======  ========  =========  =========  ==========  ===========  ===========  ==============  ===

Earlier runs
------------

Before this bench, the quad sweep ran the product's SAR closed on the transistors with its first
decisions planned, outside CI, and judged the pair means alone (commit c01a090, build/quad-all, 46 of 54
samples, 15 CPU-hours). After trim the worst sample read 0.737 deg at tt, 1.672 deg at ss_hot and 0.866
deg at ff_cold on that figure, where four ss_hot samples missed on the buffers' duty difference. Both
searches from reset reached the planned runs' code at every corner, and 12 fF on Q- (8.62 ps) was
trimmed to 0.070 deg on the pair means (build/quad-skew12, commit 086c006).

