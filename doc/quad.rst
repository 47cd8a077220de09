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
and the vbuf regulator are the real cells. The trim pins (twelve bank bits and two half-period codes of
sign and 7 bits) sit on DC sources through 1 kOhm, since they hold still while the outputs are read.

Three trims are searched, one axis each: the I pair's half-period code (dtrim_i, detector mode 01), the
Q pair's (dtrim_q, mode 10), and the I/Q code of the banks (mode 00), a sign and six bits from -63 to
+63. ``bench/quad.py`` reads the chain and the detector apart:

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
held at the bench's kept codes. A closed run may take the calibration's length as ``hp_trim_sar``'s
wait tables give it (145 reference cycles at the I/Q code's 7 bits, 169 at a half period's 8) and 30
cycles more, rounded up to ten: 180 and 200 cycles. In CI both run on the nominal devices at tt,
0.25 GHz (``quad_closed_half`` and ``quad_closed``), and each kept code must agree with the bench's
within one step. ``make quad CORNER=...`` runs both for all 18 samples of one corner (signoff/sweeps/quad.toml).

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

Every result below was taken with the 5-bit banks (codes -31 to +31). The bench has not been run on
the 7-bit code yet.

From the CI run of commit 54c81f0 (``.ci/run`` in a clean clone, schematic with hp_poly's extraction),
tabulated by ``python3 bench/quad_table.py build/signoff/hubphase/spec/quad``. By corner and frequency
(``iq_error`` at most 1.0 deg, ``quad_duty`` within 0.15 %, detector null within 0.3 deg, duty-mode
null within 0.1 deg; the pair spacing and pair-mean columns are the largest magnitude over both
directions' worse edge, deg):

=======  ====  =======  ==============  ===============  ====================  ==================  ================  =========================  ====================  =========
corner   GHz   samples  iq_error (deg)  untrimmed (deg)  largest pair spacing  largest pair means  duty diff (%)     detector null (deg)        duty-mode null (deg)  CPU (min)
=======  ====  =======  ==============  ===============  ====================  ==================  ================  =========================  ====================  =========
tt       0.2   6        0.23 to 0.57    1.87 to 8.08     0.41                  0.429               -0.170 to +0.134  -0.181 to +0.140           -0.102 to +0.268      12.0     
tt       0.25  6        0.30 to 0.80    2.35 to 10.55    0.59                  0.664               -0.187 to +0.212  -0.418 to +0.011           -0.121 to +0.289      14.0     
tt       0.3   6        0.28 to 0.89    1.18 to 12.01    0.45                  0.688               -0.248 to +0.247  -0.395 to -0.075           -0.206 to +0.294      14.4     
ss_hot   0.2   6        0.31 to 0.91    2.56 to 11.33    0.46                  0.671               -0.188 to +0.222  -0.296 to +0.014           -0.194 to +0.204      14.8     
ss_hot   0.25  6        0.47 to 1.23    1.49 to 12.64    0.80                  1.050               -0.311 to +0.239  -0.464 to -0.200           -0.299 to +0.221      16.1     
ss_hot   0.3   6        0.25 to 1.30    2.03 to 15.14    0.71                  0.967               -0.334 to +0.276  -0.294 to +0.068 (1 none)  -0.328 to +0.238      16.5     
ff_cold  0.2   6        0.21 to 0.53    0.85 to 7.94     0.44                  0.310               -0.105 to +0.105  -0.183 to -0.038           +0.051 to +0.251      14.0     
ff_cold  0.25  6        0.17 to 0.61    1.82 to 7.87     0.41                  0.405               -0.136 to +0.145  -0.104 to +0.115           +0.056 to +0.305      14.4     
ff_cold  0.3   6        0.23 to 0.60    2.08 to 9.63     0.45                  0.358               -0.171 to +0.168  -0.205 to +0.078           -0.195 to +0.226      13.3     
=======  ====  =======  ==============  ===============  ====================  ==================  ================  =========================  ====================  =========

52 of the 54 samples meet ``iq_error``. The two misses, 1.30 deg at ss_hot, 0.3 GHz, sample 4 and
1.23 deg at ss_hot, 0.25 GHz, sample 4, are I/Q searches clamped at code -31 (cal_fail): with the
extracted hp_poly the I side's reach at ss_hot (``trim_down`` -3.85 deg at 0.25 GHz) falls short of
those samples' error. One more search clamps at tt, 0.3 GHz, sample 4 and still meets at 0.89 deg.
``quad_duty`` misses in 13 samples (-0.334 % at worst), samples 2 and 4 at every corner, the detector's
I/Q null with mismatch in 8 of 53 (-0.464 deg at worst; the clamped sample at ss_hot, 0.3 GHz has none,
its null lying beyond code -31), and the duty mode's null in 50 (0.328 deg at worst); all stand in
``signoff/pending``. Before trim the same samples read 0.9 to 15.1 deg. Both closed runs met their rows:
the I/Q search from reset at tt, 0.25 GHz, nominal devices, kept code 12 as the bench did, and the I
pair's half-period search kept -1 against the bench's 0 (16.8 and 23.6 CPU-minutes).

On the schematic, with its estimated 5 fF wire loads (the CI run of commit 9f6b2f5), 52 of 54 samples
met ``iq_error`` and no search clamped. The two misses there, 1.16 deg at ss_hot, 0.25 GHz, sample 6 and
1.04 deg at tt, 0.3 GHz, sample 6, were each the Q pair's own spacing: Q- lagged Q+ on both edges by
about 0.8 deg (``half_q_skew_deg`` 0.79 and 0.82), a delay of one output that the duty mode cannot see
(DR39, the failure note on the pair's delay skew). ``quad_duty`` was met everywhere (-0.121 to
+0.146 %), the detector's I/Q null missed in 5 samples and the duty mode's in 42.

In the first CI run on the extracted block (commit 69ba8e6) three ss_hot samples stopped without a value
where a threshold lay beyond the trim range; the failure note on thresholds beyond the range has the
cause and the mend, after which the same samples give the figures above.

Each sample (the worse direction's error with its sign, each pair's spacing error, the pair means'
error, both I/Q thresholds in codes, the kept I/Q code with both searches' results, the kept half-period
codes, a clamp, CPU minutes):

=======  ====  ======  ========  =========  =========  ==========  ===========  ===========  ==============  ==========  ========  ===
corner   GHz   sample  iq_error  I spacing  Q spacing  pair means  threshold 0  threshold 1  kept (s1, s2)   dtrim I, Q  cal_fail  CPU
=======  ====  ======  ========  =========  =========  ==========  ===========  ===========  ==============  ==========  ========  ===
tt       0.2   1       +0.32     -0.07      +0.26      +0.158      +6.23        +1.52        4 (6, 1)        62, -29     -         2.0
tt       0.2   2       +0.57     -0.04      +0.41      +0.347      +15.28       +16.58       16 (15, 16)     2, -4       -         2.1
tt       0.2   3       -0.29     -0.16      -0.01      +0.207      +3.10        -1.94        1 (3, -2)       15, -10     -         1.9
tt       0.2   4       +0.57     +0.02      +0.26      -0.429      -7.38        -10.56       -9 (-8, -11)    -11, 34     -         1.9
tt       0.2   5       -0.23     -0.14      +0.21      -0.117      +8.51        +4.38        6 (8, 4)        -2, -42     -         2.4
tt       0.2   6       -0.29     -0.04      +0.23      -0.151      +7.47        +8.57        8 (7, 8)        -2, 1       -         1.8
tt       0.25  1       +0.40     +0.31      +0.20      -0.148      +8.20        +3.19        6 (8, 3)        60, -29     -         1.9
tt       0.25  2       -0.80     +0.03      +0.59      +0.487      +18.10       +17.84       18 (18, 17)     1, -6       -         2.7
tt       0.25  3       +0.35     -0.03      -0.20      -0.241      +2.69        -1.99        0 (2, -2)       16, -9      -         2.0
tt       0.25  4       -0.80     -0.11      +0.15      -0.664      -10.12       -15.09       -13 (-11, -16)  -10, 33     -         2.9
tt       0.25  5       -0.30     -0.03      +0.03      -0.272      +9.55        +5.27        7 (9, 5)        -1, -43     -         2.3
tt       0.25  6       -0.77     -0.24      +0.26      -0.520      +7.58        +8.97        8 (7, 8)        -2, 1       -         2.2
tt       0.3   1       +0.54     +0.17      +0.29      -0.306      +2.54        -0.73        1 (2, -1)       57, -29     -         2.3
tt       0.3   2       +0.66     -0.03      +0.45      -0.467      +12.80       +12.18       12 (12, 12)     -1, -9      -         2.9
tt       0.3   3       +0.62     -0.29      -0.19      -0.381      -7.16        -12.64       -10 (-8, -13)   16, -7      -         2.4
tt       0.3   4       -0.89     -0.24      +0.16      -0.688      -25.96       -31.50       -28 (-26, -31)  -8, 33      IQ        2.9
tt       0.3   5       +0.28     -0.09      -0.01      -0.231      +0.64        -2.78        -1 (0, -3)      -2, -42     -         2.1
tt       0.3   6       -0.89     -0.17      +0.29      -0.666      -1.61        +0.80        -1 (-2, 0)      -4, 1       -         1.9
ss_hot   0.2   1       -0.34     -0.06      +0.46      -0.143      +14.36       +6.22        10 (14, 6)      57, -27     -         2.4
ss_hot   0.2   2       +0.86     -0.13      +0.40      +0.593      +17.79       +20.19       19 (17, 20)     -1, -6      -         3.2
ss_hot   0.2   3       -0.31     +0.08      -0.21      -0.159      +9.92        +4.38        7 (9, 4)        12, -10     -         2.0
ss_hot   0.2   4       -0.91     -0.07      +0.40      -0.671      +1.12        -2.34        -1 (1, -3)      -10, 30     -         2.4
ss_hot   0.2   5       +0.31     -0.11      -0.00      -0.252      +13.04       +7.93        10 (13, 7)      -3, -40     -         2.4
ss_hot   0.2   6       -0.44     -0.25      -0.10      +0.267      +11.49       +12.15       12 (11, 12)     2, 1        -         2.5
ss_hot   0.25  1       -0.53     -0.03      +0.80      -0.409      +0.60        -7.40        -4 (0, -8)      55, -27     -         2.5
ss_hot   0.25  2       +0.79     -0.13      +0.49      +0.483      +2.65        +5.02        4 (2, 5)        -2, -8      -         3.2
ss_hot   0.25  3       +0.84     -0.25      -0.53      -0.456      -9.87        -16.39       -13 (-10, -17)  13, -8      -         2.7
ss_hot   0.25  4       +1.23     -0.23      -0.13      -1.050      -24.50       -31.50       -28 (-25, -31)  -8, 27      IQ        2.8
ss_hot   0.25  5       +0.47     -0.16      -0.01      -0.382      -5.26        -11.26       -9 (-6, -12)    -4, -38     -         2.7
ss_hot   0.25  6       -0.61     -0.29      +0.23      -0.352      -8.54        -7.56        -8 (-9, -8)     0, 0        -         2.2
ss_hot   0.3   1       +0.56     -0.08      +0.71      +0.168      +0.04        -9.44        -5 (0, -10)     54, -27     -         2.5
ss_hot   0.3   2       +0.95     -0.25      +0.53      +0.553      +2.02        +3.64        3 (2, 3)        -3, -12     -         2.3
ss_hot   0.3   3       +0.55     -0.17      -0.40      -0.265      -14.82       -18.78       -17 (-15, -19)  16, -3      -         2.7
ss_hot   0.3   4       +1.30     -0.34      +0.32      +0.967      -31.50       -31.50       -31 (-31, -31)  -7, 28      IQ        3.0
ss_hot   0.3   5       +0.25     -0.18      -0.17      -0.074      -8.31        -13.79       -11 (-9, -14)   -3, -36     -         2.9
ss_hot   0.3   6       -0.88     -0.39      +0.67      -0.348      -16.18       -9.29        -13 (-17, -10)  -1, -3      -         3.0
ff_cold  0.2   1       +0.30     +0.01      +0.44      +0.074      +0.38        -2.44        -1 (0, -3)      65, -30     -         3.0
ff_cold  0.2   2       +0.36     -0.04      -0.18      -0.249      +4.26        +5.97        5 (4, 5)        -3, -4      -         2.0
ff_cold  0.2   3       -0.32     -0.07      +0.05      -0.268      -2.04        -6.36        -5 (-3, -7)     21, -10     -         2.0
ff_cold  0.2   4       -0.53     -0.17      +0.27      -0.310      -11.51       -14.11       -13 (-12, -15)  -13, 38     -         2.4
ff_cold  0.2   5       -0.21     -0.07      +0.20      -0.070      +0.19        -1.89        -1 (0, -2)      2, -46      -         2.5
ff_cold  0.2   6       -0.37     -0.22      +0.06      -0.232      -0.70        -1.80        -1 (-1, -2)     -4, 5       -         2.1
ff_cold  0.25  1       -0.28     +0.03      +0.41      +0.173      +3.64        +0.27        2 (3, 0)        65, -30     -         2.5
ff_cold  0.25  2       +0.61     -0.15      +0.25      +0.405      +12.74       +14.09       13 (12, 14)     1, -6       -         2.9
ff_cold  0.25  3       -0.17     -0.13      -0.11      -0.046      +0.59        -4.20        -2 (0, -5)      18, -9      -         2.1
ff_cold  0.25  4       -0.52     -0.15      +0.37      -0.263      -10.68       -14.04       -13 (-11, -15)  -13, 38     -         2.6
ff_cold  0.25  5       -0.20     +0.08      -0.18      -0.075      +5.16        +1.82        3 (5, 1)        -1, -46     -         2.3
ff_cold  0.25  6       -0.41     -0.12      +0.16      -0.268      +5.23        +5.20        5 (5, 5)        -4, 4       -         2.0
ff_cold  0.3   1       +0.28     -0.07      +0.45      -0.133      +3.85        +0.76        2 (3, 0)        64, -31     -         2.0
ff_cold  0.3   2       +0.50     -0.19      +0.32      -0.358      +14.78       +14.71       14 (14, 14)     0, -8       -         2.4
ff_cold  0.3   3       -0.25     -0.12      -0.09      +0.149      +0.03        -4.46        -2 (0, -5)      19, -8      -         2.1
ff_cold  0.3   4       -0.52     -0.33      -0.16      -0.336      -12.93       -17.35       -15 (-13, -18)  -11, 37     -         2.5
ff_cold  0.3   5       +0.23     -0.18      -0.15      -0.072      +4.76        +1.82        3 (4, 1)        1, -46      -         2.2
ff_cold  0.3   6       -0.60     -0.22      +0.35      -0.315      +4.17        +5.52        5 (4, 5)        -4, 3       -         2.1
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

