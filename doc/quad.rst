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

For example, tt, 0.25 GHz, mismatch sample 1 at its kept code reads 0.21 deg on the pair means, while
I+ sits 41 ps early and I- 44 ps late of their places, an I pair spacing error of -7.6 deg, so
``iq_error`` is 4.2 deg (scratch run of the bench at that sample, schematic).

The bench
---------

hp_ringbuf is driven by six ring phases 60 degrees apart, each a 0 to 0.9 V pulse through 1 kOhm for
the ring stage's output resistance. It drives hp_poly, whose outputs go through both hp_obuf into the
four CMOS phases, each loaded by 50 fF for the ADC's clock input and by hp_qdet. hp_bias and the vbuf
regulator are the real cells. Every logic pin (swap, strobe, the ten trim bits) is driven through a
kit buffer, and dec feeds a kit buffer, as the logic's own cells would. The reference is a 50 MHz clock
with 100 ps edges through two kit inverters.

``bench/quad.py`` runs several decks for one mismatch sample. Every deck has the same devices in the
same order, so each draws the same mismatch, and only the sources on the logic pins, the presets and
the length change. The trim codes come from pulse sources in the step runs and from the product's SAR
(rtl/hp_trim_sar.sv) in the closed run, each through the same kit buffers.

Runs of one sample
------------------

=========  ===================================================================================  ===========
run        what it does                                                                         length
=========  ===================================================================================  ===========
bias       code 0, measures how far the chain's first edges kick hp_obuf's filtered tail gates  4 periods
coarse     code 0 with swap low and high, then code +16                                         about 26
trip       short runs at one code with the detector's averages preset, one strobe each          7 to 12 runs
fine       the codes on either side of each predicted threshold, each in its own swap state     about 35
kept       the kept code                                                                        about 16
=========  ===================================================================================  ===========

Every run but the trip runs starts with hp_obuf's tail gates (nbf, ncasf) preset below their operating
point by the kick that the bias run measured, so that the first edges land them where they settle
(DR28). Without it the kick, up to 8 mV on ncasf, decays with about 0.4 us and the pair reads -0.25 % of
duty difference in the first hundred periods. The first 50 ns (12 to 15 periods) of each run are not
read: the polyphase's coupling capacitors and the buffers' levels settle with about 12 ns, and the
spacing of I- to I+ moves by 4 deg over the first ten periods.

hp_qdet has its own power-down pin in the bench, held high for the first two periods of every run but
the trip runs. The chain's outputs start from its operating point at mid-rail, and the XOR gates' first
edges would otherwise kick the averages by up to 60 mV, which then take over 30 periods to decay. The
averages start at 0.39 of vdd, near where they settle.

Each code of a step run settles for 3 periods (the first for 50 ns) and is read for 3 periods, and a
change of swap settles for one period more. A read gives the four instants, the pair means and the duty
difference, and two things about the detector: the level that the averages' difference settles to, and
the ripple of the preamplifier's output at the phase where the SAR's strobe reaches the comparator.

The settled level comes from whole-period means of the XOR outputs (ga, gb) and of the first poles they
drive (fa, fb). An XOR's output resistance is about half the 20 kOhm resistor it drives, so while the
averages settle the gate's mean follows its pole. With that ratio (the loading, about 0.5) the level
that the difference settles to is g + loading * (g - f) in every period of a read
(``measure/quad.py``, ``settled_levels``). The loading is fitted on the coarse run, whose large code
step moves the poles far, and used again on the fine run, whose reads start near the trip. The coarse
reads predict each threshold on a line through codes 0 and +16. Swap high is read at code 0 alone,
because exchanging the gates' inputs turns the slope over, so its line is swap low's mirrored through
its own level at code 0.

Thresholds
----------

The comparator decides on the difference of the averages (va - vb) through its preamplifier. Its trip
is found in each swap state by short runs at the code nearest the predicted threshold, each with all
four averages preset to the settled common level and a trial difference, and one strobe 0.2 ns after the
start, before the gates' first edges reach the second pole. The difference at the strobe is read from
the waveform, dec 1.6 ns later, and a run whose dec has not settled is an error. The bracket starts at
+-8 mV (swap low) or +-1 mV around the first trip (swap high), widens while both ends agree, and halves
until it is 0.25 mV wide, about a sixteenth of a code. The same runs give the preamplifier's gain.

The threshold of a swap state is the code where the level (the settled difference plus the
preamplifier's ripple referred to its input) crosses that trip, interpolated between the two fine
reads that bracket it. A trip outside the fine reads adds a run of two more codes each way. The
detector's null with mismatch (``detector_null_deg``) is the I/Q error of the pair means at the mean of
the two thresholds, which is the error at the detector's own pins that its two reads would leave with
no quantisation (DR36).

Searches and the kept code
--------------------------

The product's SAR (rtl/hp_trim_sar.sv) runs in Icarus (``bench/quad_search.sv``) against a detector that
reads late at a trial code above the threshold of the swap state, and inverted with swap high, as the
exchanged detector gives it. It logs every decision, both results and the kept code
(``bench/quad_log.sv``). The last run holds the kept code and gives ``iq_error``, the skews, the pair
spacing errors and the duty difference. ``iq_error_untrimmed`` is the coarse run's read at code 0.

The closed run
--------------

``bench/quad.py --closed 1`` goes on to run the first I/Q search from reset on the transistors: the SAR
in Icarus through d_cosim (``bench/quad_sar.sv``) on the reference, the averages from their operating
point, until swap rises. In CI (``quad_closed``) it runs on the nominal devices at tt, 0.25 GHz, and
``quad_closed_code`` asks its result to agree with the bench's first search within one step.
``--closed 2`` runs both searches and holds the kept code for a read; ``make quad CORNER=...`` runs it
for all 18 samples of one corner (signoff/sweeps/quad.toml). Both searches cost about 20 CPU-minutes at
0.25 GHz, the bench's own runs about 2.

At tt, 0.25 GHz, mismatch sample 1, both searches from reset on the transistors made the same twelve
decisions as the SAR against the bench's thresholds (1.24 and -3.77): results 1 and -4, kept code -1,
code difference 0, 22.6 CPU-minutes for the sample (scratch run of ``--closed 2``, schematic, on an
earlier state of the bench with coarse codes 0, +16 and -16, a 12-period start and dec read 2.5 ns
after the strobe). The old closed sweep of commit c01a090 kept -1 from searches 1 and -4 on the same
sample.

Accuracy of the thresholds
--------------------------

The levels that place a threshold are estimates, so the threshold is only as good as they are. At tt,
0.25 GHz, sample 1, code 1 with swap low, a run of 54 periods from a clean start settles the averages'
difference at 4.28 mV, and the estimate from its own periods reads 4.27 to 4.38 mV from the sixteenth
period on. In the bench's fine run, where that read follows three codes with swap high, the estimate was
5.11 mV, and the other fine reads of the sample were 0.3 to 1.0 mV off single-code runs of 54 to 160
periods (scratch runs, schematic). 1 mV is about 0.2 code, so a tenth of a step is not shown, and the
item stands in signoff/pending. The closed runs are the check that matters for the kept code: the one
above agrees exactly, and in CI the closed first search on the nominal devices at tt ends one code
above the bench's result, whose threshold (3.95) lay 0.05 code below that code.


Figures
-------

===================================  ================================================================
figure                               meaning
===================================  ================================================================
``iq_error_deg``                     worse direction's error at the sampling instants, kept code
``iq_error_untrimmed_deg``           the same at code 0
``skew_i_p_ps`` .. ``skew_q_n_ps``   each output's distance from its ideal place, worse direction
``pair_spacing_i_deg``, ``_q_deg``   each pair's - edge against half a period after its + edge
``pair_mean_error_deg``              the pair means' I/Q error, worse direction, as the trim rows take it
``duty_difference_pct``             I duty cycle less Q duty cycle, share of the period
``detector_null_deg``                pair means' error at the mean of the two thresholds
``threshold0_code``, ``1_code``      threshold of each swap state, in codes
``trip0_mv``, ``trip1_mv``           comparator trip in each swap state, difference of the averages
``first_code``, ``second_code``      results of the two searches
``kept_code``, ``cal_fail``          the kept code and the clamp flag
``decision_margin_codes``            the least distance of a trial code from its threshold
``cpu_minutes``                      CPU of the script and every simulator it ran
===================================  ================================================================

The same figures with the prefix ``untrimmed_`` are those of code 0. ``--closed 1`` adds
``closed_first_code`` and ``code_difference``, and ``--closed 2`` the kept code, ``cal_fail`` and
``iq_error`` of the closed run as well.
