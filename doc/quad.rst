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

For example, on the former buffer chain, tt, 0.25 GHz, mismatch sample 1 at its kept code read 0.20 deg
on the pair means, while on the rising edges I+ sat 49 ps early and I- 50 ps late of their places, an I
pair spacing error of +9.0 deg, so ``iq_error`` was 5.0 deg (CI run of commit fbfa99e, schematic).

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
preamplifier's gain. The runs of one trip share an ngspice session in pipe mode, so the models are read
once a trip. There the presets are sources switched onto the four poles until 1 ps after time zero, and
only their values are altered between runs. In hand runs of the bench at tt, 0.25 GHz, sample 1
(schematic, commits 5872529 and 2410c87) the six trips read as with .ic presets to within 0.001 mV,
and took 28 s instead of 49 s.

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

From the CI run of commit 9f6b2f5 (``signoff run signoff/hubphase.toml`` in a clean clone, schematic),
tabulated by ``python3 bench/quad_table.py build/signoff/hubphase/spec/quad``. By corner and frequency
(``iq_error`` at most 1.0 deg, ``quad_duty`` within 0.15 %, detector null within 0.3 deg, duty-mode
null within 0.1 deg; the pair spacing and pair-mean columns are the largest magnitude over both
directions' worse edge, deg):

=======  ====  =======  ==============  ===============  ====================  ==================  ================  ===================  ====================  =========
corner   GHz   samples  iq_error (deg)  untrimmed (deg)  largest pair spacing  largest pair means  duty diff (%)     detector null (deg)  duty-mode null (deg)  CPU (min)
=======  ====  =======  ==============  ===============  ====================  ==================  ================  ===================  ====================  =========
tt       0.2   6        0.22 to 0.49    3.68 to 6.20     0.64                  0.278               -0.066 to +0.082  -0.007 to +0.305     -0.128 to +0.272      15.7     
tt       0.25  6        0.33 to 0.74    4.69 to 8.12     0.51                  0.466               -0.063 to +0.103  -0.147 to +0.250     -0.119 to +0.306      17.1     
tt       0.3   6        0.50 to 1.04    4.89 to 9.70     0.93                  0.514               -0.056 to +0.146  -0.351 to +0.304     -0.185 to +0.409      17.1     
ss_hot   0.2   6        0.35 to 0.85    5.30 to 9.03     0.71                  0.457               -0.064 to +0.124  -0.167 to +0.167     -0.133 to +0.273      17.3     
ss_hot   0.25  6        0.37 to 1.16    4.28 to 8.95     1.01                  0.634               -0.060 to +0.142  -0.418 to +0.172     -0.171 to +0.428      18.5     
ss_hot   0.3   6        0.33 to 0.94    4.22 to 9.67     0.93                  0.442               -0.121 to +0.139  -0.115 to +0.314     -0.314 to +0.423      16.6     
ff_cold  0.2   6        0.17 to 0.52    2.51 to 5.53     0.48                  0.310               -0.051 to +0.053  -0.122 to +0.127     -0.057 to +0.252      16.9     
ff_cold  0.25  6        0.28 to 0.56    2.99 to 5.64     0.51                  0.334               -0.048 to +0.089  -0.101 to +0.255     -0.043 to +0.181      15.5     
ff_cold  0.3   6        0.32 to 0.76    3.39 to 6.74     0.68                  0.370               -0.057 to +0.093  -0.146 to +0.218     -0.123 to +0.235      16.0     
=======  ====  =======  ==============  ===============  ====================  ==================  ================  ===================  ====================  =========

52 of the 54 samples meet ``iq_error``, and no search clamps. The two misses, 1.16 deg at ss_hot,
0.25 GHz, sample 6 and 1.04 deg at tt, 0.3 GHz, sample 6, are each the Q pair's own spacing (+1.01 and
+0.93 deg on the worse edge): in both, Q- lags Q+ on both edges by about 0.8 deg (``half_q_skew_deg``
0.79 and 0.82), a delay of one output that the duty mode cannot see (DR39, the failure note on the
pair's delay skew). ``quad_duty`` is met everywhere (-0.121 to +0.146 %). The detector's I/Q null with
mismatch misses in 5 samples (-0.418 deg at worst) and the duty mode's null in 42 (0.428 deg at worst);
both stand in ``signoff/pending``. Before trim the same samples read 2.5 to 9.7 deg. In that CI run both closed runs stopped after their searches had ended,
on reading the kept code's figures (a window of one period held one rising edge; the failure note on
the closed runs). After the reading was mended (commit 535dc33), ``signoff sim`` of the two benches at
tt, 0.25 GHz, nominal devices, met both rows: the I/Q search from reset kept 12 against the bench's 13,
and the I pair's half-period search kept -1 against 0 (20.2 and 27.7 CPU-minutes).

Each sample (the worse direction's error with its sign, each pair's spacing error, the pair means'
error, both I/Q thresholds in codes, the kept I/Q code with both searches' results, the kept half-period
codes, a clamp, CPU minutes):

=======  ====  ======  ========  =========  =========  ==========  ===========  ===========  ==============  ==========  ========  ===
corner   GHz   sample  iq_error  I spacing  Q spacing  pair means  threshold 0  threshold 1  kept (s1, s2)   dtrim I, Q  cal_fail  CPU
=======  ====  ======  ========  =========  =========  ==========  ===========  ===========  ==============  ==========  ========  ===
tt       0.2   1       +0.45     -0.36      +0.32      +0.278      +10.01       +5.03        8 (10, 5)       18, 16      -         2.5
tt       0.2   2       -0.37     -0.14      -0.44      -0.156      +4.85        +7.40        6 (4, 7)        9, 33       -         2.8
tt       0.2   3       -0.49     +0.41      +0.40      +0.100      +15.32       +9.54        12 (15, 9)      -20, 41     -         2.3
tt       0.2   4       -0.33     +0.24      +0.09      +0.238      +19.40       +15.28       17 (19, 15)     -13, 26     -         3.1
tt       0.2   5       -0.22     -0.01      -0.42      +0.013      +12.82       +9.88        11 (12, 9)      29, -12     -         2.4
tt       0.2   6       +0.47     -0.03      +0.64      -0.160      +17.33       +14.19       16 (17, 14)     11, -12     -         2.7
tt       0.25  1       -0.41     -0.30      +0.42      +0.068      +11.57       +6.41        9 (11, 6)       15, 17      -         2.6
tt       0.25  2       -0.59     +0.49      -0.06      -0.314      +5.79        +7.00        6 (5, 7)        8, 31       -         2.9
tt       0.25  3       -0.52     +0.46      +0.33      +0.124      +17.76       +12.19       15 (17, 12)     -18, 45     -         2.4
tt       0.25  4       +0.36     -0.13      +0.05      +0.268      +22.03       +17.66       20 (22, 17)     -12, 25     -         3.5
tt       0.25  5       +0.33     -0.09      -0.32      -0.124      +14.53       +12.15       13 (14, 12)     29, -12     -         2.5
tt       0.25  6       -0.74     -0.05      +0.51      -0.466      +17.47       +15.67       16 (17, 15)     11, -13     -         3.1
tt       0.3   1       -0.80     -0.54      +0.45      -0.308      +11.48       +7.50        9 (11, 7)       13, 18      -         2.8
tt       0.3   2       -0.89     +0.53      -0.36      -0.448      +1.87        +2.50        2 (1, 2)        6, 29       -         2.5
tt       0.3   3       +0.86     +0.63      +0.70      -0.195      +15.81       +11.97       13 (15, 11)     -18, 46     -         2.9
tt       0.3   4       +0.50     -0.21      +0.28      +0.252      +22.60       +17.64       20 (22, 17)     -9, 24      -         3.3
tt       0.3   5       +0.75     -0.25      -0.53      -0.355      +10.67       +8.98        9 (10, 8)       28, -11     -         2.8
tt       0.3   6       -1.04     -0.12      +0.93      -0.514      +13.10       +12.52       13 (13, 12)     10, -15     -         2.8
ss_hot   0.2   1       -0.40     -0.17      +0.28      -0.169      +17.11       +9.41        13 (17, 9)      13, 15      -         2.9
ss_hot   0.2   2       -0.41     +0.30      -0.00      -0.263      +12.41       +15.63       14 (12, 15)     4, 30       -         2.4
ss_hot   0.2   3       -0.46     -0.30      -0.36      +0.133      +22.06       +15.69       19 (22, 15)     -17, 43     -         3.1
ss_hot   0.2   4       -0.35     +0.17      +0.13      +0.204      +25.86       +22.09       24 (25, 22)     -10, 22     -         3.2
ss_hot   0.2   5       +0.46     -0.21      -0.36      -0.170      +20.08       +16.21       18 (20, 16)     25, -12     -         2.8
ss_hot   0.2   6       +0.85     +0.07      +0.71      -0.457      +22.24       +18.15       20 (22, 18)     10, -16     -         2.9
ss_hot   0.25  1       -0.63     -0.23      +0.10      -0.463      +7.77        +1.52        4 (7, 1)        11, 16      -         3.1
ss_hot   0.25  2       -0.74     +0.66      -0.15      -0.330      -4.65        +0.58        -2 (-5, 0)      4, 27       -         3.1
ss_hot   0.25  3       +0.61     +0.46      +0.29      -0.239      +9.66        +5.84        7 (9, 5)        -18, 45     -         3.5
ss_hot   0.25  4       -0.37     +0.46      +0.02      +0.133      +15.10       +11.54       13 (15, 11)     -6, 21      -         3.2
ss_hot   0.25  5       -0.42     +0.01      -0.40      -0.217      +4.63        +3.19        4 (4, 3)        23, -11     -         2.8
ss_hot   0.25  6       +1.16     +0.04      +1.01      -0.634      +5.35        +3.52        4 (5, 3)        9, -16      -         2.8
ss_hot   0.3   1       -0.48     -0.23      +0.21      -0.261      +4.45        -3.43        0 (4, -4)       9, 16       -         2.6
ss_hot   0.3   2       -0.90     +0.90      -0.34      -0.285      -14.80       -9.94        -12 (-15, -10)  3, 22       -         2.8
ss_hot   0.3   3       -0.65     -0.73      -0.45      -0.081      +5.79        +1.80        3 (5, 1)        -16, 50     -         3.3
ss_hot   0.3   4       -0.48     +0.15      +0.29      +0.256      +11.93       +6.51        9 (11, 6)       -7, 21      -         2.7
ss_hot   0.3   5       +0.33     -0.14      -0.49      -0.023      +0.15        -1.72        -1 (0, -2)      25, -9      -         2.5
ss_hot   0.3   6       +0.94     +0.05      +0.93      -0.442      -5.58        -5.30        -6 (-6, -6)     8, -17      -         2.8
ff_cold  0.2   1       +0.18     -0.18      +0.14      -0.071      -5.34        -8.36        -7 (-6, -9)     14, 19      -         2.6
ff_cold  0.2   2       -0.49     +0.23      -0.48      -0.310      -12.50       -10.43       -12 (-13, -11)  -2, 35      -         2.8
ff_cold  0.2   3       +0.17     +0.10      +0.17      +0.061      -3.83        -7.59        -6 (-4, -8)     -6, 47      -         2.7
ff_cold  0.2   4       +0.39     +0.10      -0.19      +0.243      -1.33        -2.97        -2 (-2, -3)     -14, 31     -         2.7
ff_cold  0.2   5       +0.44     -0.12      -0.44      -0.198      -4.75        -6.23        -6 (-5, -7)     37, -13     -         2.9
ff_cold  0.2   6       +0.52     +0.08      +0.42      -0.264      -3.65        -5.90        -5 (-4, -6)     8, -9       -         3.2
ff_cold  0.25  1       +0.30     -0.30      +0.21      +0.083      +6.87        +3.38        5 (6, 3)        18, 19      -         2.5
ff_cold  0.25  2       -0.28     -0.07      -0.34      -0.088      +2.14        +4.21        3 (2, 4)        9, 32       -         2.4
ff_cold  0.25  3       -0.47     +0.37      +0.17      +0.206      +12.94       +7.16        10 (12, 7)      -18, 47     -         2.4
ff_cold  0.25  4       -0.32     +0.01      +0.01      +0.314      +14.87       +11.47       13 (14, 11)     -14, 29     -         2.6
ff_cold  0.25  5       +0.33     -0.09      -0.51      -0.034      +9.71        +7.43        8 (9, 7)        33, -13     -         2.7
ff_cold  0.25  6       +0.56     +0.02      +0.44      -0.334      +14.26       +10.85       12 (14, 10)     11, -9      -         2.8
ff_cold  0.3   1       +0.49     -0.42      +0.30      +0.159      +6.23        +3.09        5 (6, 3)        17, 20      -         2.6
ff_cold  0.3   2       -0.54     +0.36      -0.32      -0.199      +1.72        +3.06        2 (1, 3)        9, 30       -         2.6
ff_cold  0.3   3       -0.58     +0.46      +0.34      +0.177      +13.13       +7.36        10 (13, 7)      -18, 48     -         2.8
ff_cold  0.3   4       -0.43     -0.12      -0.11      +0.317      +15.61       +12.19       14 (15, 12)     -13, 29     -         2.5
ff_cold  0.3   5       +0.32     -0.09      -0.35      -0.097      +9.66        +7.73        8 (9, 7)        33, -14     -         2.7
ff_cold  0.3   6       +0.76     +0.11      +0.68      -0.370      +13.59       +11.17       12 (13, 11)     11, -11     -         2.9
=======  ====  ======  ========  =========  =========  ==========  ===========  ===========  ==============  ==========  ========  ===

Earlier runs
------------

On the former buffer chain (a bias cell's levels in hp_obuf, 38 mV at its inputs and no half-period
trim), the CI run of commit fbfa99e read ``iq_error`` 2.69 to 32.19 deg over the 54 samples: the trim
nulled the pair means (at most 0.63 deg at tt), but each pair's own + and - edges sat up to 48 deg from
half a period apart (ss_hot, 0.3 GHz), which neither the banks nor the detector could see. That run is
what the buffer chain's change answers (DR26 to DR31).

Before this bench, the quad sweep ran the product's SAR closed on the transistors with its first
decisions planned, outside CI, and judged the pair means alone (commit c01a090, build/quad-all, 46 of 54
samples, 15 CPU-hours). After trim the worst sample read 0.737 deg at tt, 1.672 deg at ss_hot and 0.866
deg at ff_cold on that figure, where four ss_hot samples missed on the buffers' duty difference. Both
searches from reset reached the planned runs' code at every corner, and 12 fF on Q- (8.62 ps) was
trimmed to 0.070 deg on the pair means (build/quad-skew12, commit 086c006).

