Quadrature bench
================

The ``quad`` bench closes the quadrature trim on transistors. hp_ringbuf is driven by six ring phases
60 degrees apart, each a 0 to 0.9 V pulse through 1 kOhm for the ring stage's output resistance, as in
the polyphase bench. It drives hp_poly, whose outputs go through both hp_obuf into the four CMOS phases,
each loaded by 50 fF for the ADC's clock input and by hp_qdet. hp_bias and the vbuf regulator are the real
cells. The trim codes, swap and strobe come from the product's SAR (rtl/hp_trim_sar.sv), which runs in
Icarus through ngspice's d_cosim and is clocked by a 50 MHz reference with 100 ps edges through two kit
inverters. Its outputs reach the analog pins through kit buffers, and dec reaches it through a kit
buffer, as the logic's own cells would. The reference is a whole number of VCO periods (N = 4, 5, 6).

The bench is a command script, ``bench/quad.py``, that runs several decks for one sample. Every deck of
a sample has the same devices in the same order, so it draws the same mismatch, and only the presets, the
SAR plan and the stop rule change.

Runs of one sample
------------------

===========  ==========================================================================  ==============
run          what it does                                                                 length
===========  ==========================================================================  ==============
preview      SAR held in reset (code 0) for 8 periods, then one step to +16 and one to    20 periods
             -16, 6 periods each
search 1     the first decisions answered at time zero, the rest live, until swap rises   about 11 cycles
search 2     search 1 replayed, the first decisions of search 2 answered at time zero,    about 11 cycles
             the rest live, then 8 periods at the kept code                               and 8 periods
===========  ==========================================================================  ==============

The preview gives the untrimmed error (``quad.iq_error_untrimmed_deg``, the last 3 periods at code 0)
and the mean of the rising-edge and falling-edge errors at codes 0, +16 and -16. A parabola through
those three points gives the planned null, the code where the mean error crosses zero.

The bench wrapper (``bench/quad_sar.sv``) carries the SAR forward on a 4 ps clock at time zero. It
answers the first decisions of a search as a detector with its null at the planned code would, and
hands the SAR to the reference and the real hp_qdet as soon as the SAR has applied the code after the
last planned decision. From then on the SAR waits its own settling cycles and reads the real comparator.
The bench plans as many decisions (at most four of six) as leave the planned null at least 1.5 codes
inside the codes that the live decisions can still reach. With four planned decisions, the last two
decisions of each search are live. If a search ends at either end of what its live decisions could
reach, it is run again with one planned decision fewer.

Search 2 replays search 1 in full: the planned decisions again, then the live decisions read from the
wrapper's log of the search 1 run. Its own planned null is search 1's result. The kept code is checked
against the rounded mean of both searches' results.

Presets
-------

The averaging RC of hp_qdet is preset with ``.ic`` at the code of the hand-over. The common level is
extrapolated from the preview (Aitken's extrapolation of three one-period means of the two averages),
and for search 2 it is taken from the end of search 1. The difference of the two averages is set from
the preview's mean edge error at that code, at vdd/90 a degree (each XOR's average moves by 1/180 of the
swing a degree), and inverted for the swapped read. The ripple offset of each average at a whole period
is taken from the preview. These presets only shorten the approach. The live decisions still come after
the SAR's own waits, which cover a difference of a few millivolts (at tt, 0.25 GHz the difference of the
averages in search 1 settled from 2.7 mV to -2.2 mV within the first live wait).

Figures
-------

=================================  =======================================================================
figure                             meaning
=================================  =======================================================================
``iq_error_deg``                   magnitude of the worse edge's I/Q error at the kept code, last 3 periods
``iq_error_untrimmed_deg``         the same at code 0 in the preview
``iq_error_signed_deg``            the worse edge's error with its sign (Q late is positive)
``duty_difference_pct``            I duty cycle less Q duty cycle at the kept code, share of the period
``kept_code``, ``first_code``,     kept code and the results of both searches
``second_code``
``planned_first``,                 decisions planned in each search
``planned_second``
``cpu_s``                          CPU time of all ngspice runs of the sample
=================================  =======================================================================

The errors are taken on the four CMOS outputs at vdd/2, rising and falling edges apart, with
``measure/iq.py``.

``quad_full`` runs at each corner at 0.25 GHz. After the preset runs it runs the same sample again
with nothing planned: the SAR starts from reset on the reference, makes all twelve decisions after its
own waits, and the averages start from the operating point. It checks that this reaches the kept code
of the preset runs within one step (``code_difference``) and that the error after that search is
within the limit, so the presets change neither the result nor the waits that the logic relies on.
``quad_skew`` adds 12 fF on Q- alone, and prints the delay that it adds (``qn_added_ps``, from a
preview without it) and the error after trim. 7 fF added only 5.0 ps on the latched output buffer
(build/quad-skew, tt), under the 8 ps that the case asks for, so the load was raised to 12 fF.

Results
-------

All figures are from the schematic, through ``signoff sim`` with the configuration named.

============================  ===========  ===========  ==========  ==========  ========  =========
run                           untrimmed    after trim   duty diff   kept code   planned   CPU
============================  ===========  ===========  ==========  ==========  ========  =========
quad, tt, 0.25 GHz, nominal   -1.89 deg    +0.375 deg   0.151 %     10          4 and 4   15.3 min
quad, tt, 0.2 GHz, sample 1   -0.184 deg   +0.145 deg   -0.042 %    0           0 and 0   30.6 min
quad, tt, 0.2 GHz, sample 2   +1.021 deg   -0.556 deg   -0.137 %    -6          3 and 3   6.1 min
quad, tt, 0.2 GHz, sample 3   +0.750 deg   -0.124 deg   -0.020 %    -4          3 and 3   6.1 min
quad, tt, 0.2 GHz, sample 4   -2.922 deg   +0.118 deg   -0.021 %    16          1 and 1   23.2 min
quad, tt, 0.2 GHz, sample 5   -0.219 deg   -0.252 deg   +0.100 %    0           0 and 0   28.8 min
quad, tt, 0.2 GHz, sample 6   -1.799 deg   +0.388 deg   -0.016 %    11          4 and 3   8.8 min
============================  ===========  ===========  ==========  ==========  ========  =========

At the nominal run at 0.25 GHz the planned null was 9.38. Search 1 read late at code 10 and not late at
code 9 (result 9), search 2 read not late at 10 and late at 11 (result 10), and the kept code is 10. The
live decisions agree with the error measured on the edges, which checks the SAR's decision polarity
against hp_qdet on transistors: dec = 1 when Q lags I by more than 90 degrees, with swap low.

The six samples at 0.2 GHz are one ``signoff sim signoff/sweeps/quad.toml quad --corner tt --at
fvco_ghz=0.2`` run with the buffer's output latch (the failure note on the duty difference under
mismatch). The planned counts are those of the search runs that were kept. In samples 1 and 5 the two
searches ended 7 and 14 codes apart (3 and -4, 7 and -7), and the kept code is their mean.

The same run on the buffer before the latch (commit 0ccf5f4, run folder build/quad-tt) gave 1.93, 0.14,
1.00, 1.07, 0.22 and 0.81 deg after trim, with I/Q duty differences of -0.92, +0.05, -0.41, +0.51,
+0.10 and +0.41 %, so four of six samples missed the 1 deg row on the duty difference alone. Its
untrimmed errors were 3.56, 0.33, 1.33, 3.63, 1.50 and 2.60 deg in magnitude. The nominal run at
0.25 GHz in the table is older still, on release 0.1's buffers.

At ss_hot, 0.2 GHz, the same run on the latched buffer (run folder build/quad-ss02, commit 2499f39)
had finished three of its six samples when it was stopped: samples 3, 4 and 6 read 1.44, 0.35 and
0.78 deg after trim, with duty differences of -0.63, +0.13 and -0.12 %, untrimmed 2.11, 1.66 and 0.76
deg, and 7.4 to 11.8 CPU-minutes each. Sample 3 misses the 1 deg row on its duty difference, as the
obuf bench's spread at ss_hot foretold. Samples 1, 2 and 5 did not finish.

The ``quad_full`` and ``quad_skew`` benches, ff_cold, the rest of ss_hot and the mismatch samples at 0.25 and
0.3 GHz were not run yet.
