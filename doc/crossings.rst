Crossings of the ranges
=======================

The three corners of sign-off put every slow thing together (ss_hot) and every fast thing together
(ff_cold). A block can still fail where the ranges cross the other way, so each block's shortest bench
was run once, outside CI, at four crossings:

==========  =======  ======  ======  ==============  ==================================
crossing    process  vdd     temp    res and cap     what it stresses
==========  =======  ======  ======  ==============  ==================================
ss_cold     ss       1.71 V  -40 C   high            slow devices with cold thresholds
ff_hot_low  ff       1.71 V  105 C   low             fast devices at the low supply, hot
tt_rc_high  tt       1.8 V   27 C    high            passives slow against the transistors
tt_rc_low   tt       1.8 V   27 C    low             passives fast against the transistors
==========  =======  ======  ======  ==============  ==================================

``bench/crossings.sh`` runs them. It takes a snapshot of the committed tree into ``build/crossings/``,
writes the configuration ``signoff/dev-crossings.toml`` there (git-ignored, with the four corners above
and the rows listed below), and runs ``signoff sim`` for one bench at one crossing at a time. The
polyphase bench is cut to codes -31, 0 and +31 at 0.25 GHz (``trim_ends``), which gives the trim reach
both ways and the untrimmed error in about 40 s instead of 15 minutes. The detector runs at 0.25 GHz
without mismatch. The loop is not run here, because its runs at the three sign-off corners already
cost 8 to 27 minutes each.

Which cells were run
--------------------

The run started on the cells of release 0.1 as they were at the start of release 0.2 (commit d22bb6e),
so every figure below is from those schematics, except where a row says otherwise. hp_bias and hp_reg
were changed during the run to mend the regulator's supply rejection, and the ``reg`` and ``cp`` benches
were run again at the four crossings on the new cells.

Results
-------

Every figure is from the schematic (xschem netlists with junction areas and estimated wire loads),
configuration ``dev-crossings``, bench as named. A figure outside its limit is marked with an asterisk.

.. list-table::
   :header-rows: 1
   :widths: 10 12 24 10 11 11 11 11

   * - block
     - bench
     - row (figure)
     - limit
     - ss_cold
     - ff_hot_low
     - tt_rc_high
     - tt_rc_low
   * - hp_bias, hp_reg
     - ``reg``, release 0.1 cells
     - reg_psrr (psrr_worst_db)
     - >= 30 dB
     - 31.5
     - 25.0 *
     - 34.8
     - 32.0
   * -
     - ``reg``, new cells
     - reg_psrr (psrr_worst_db)
     - >= 30 dB
     - 32.5
     - 30.2
     - 33.2
     - 31.7
   * -
     - ``reg``, new cells
     - reg_psrr_20mhz (psrr_20mhz_db)
     - >= 30 dB
     - 34.2
     - 33.0
     - 34.7
     - 33.1
   * -
     - ``reg``, new cells
     - reg_headroom (headroom_mv)
     - >= 150 mV
     - 266
     - 266
     - 408
     - 331
   * -
     - ``reg``, new cells
     - reg_startup (startup_us, within 40 us)
     - settles
     - 31.8
     - 15.9
     - 27.9
     - 17.2
   * - hp_cp
     - ``cp``, pump current from hp_bias, new cells
     - cp_match (mismatch_max_pct)
     - <= 4 %
     - 1.67
     - 4.83 *
     - 1.48
     - 1.87
   * -
     - ``cp``, release 0.1 bench (resistor for ib_cp)
     - cp_match (mismatch_max_pct)
     - <= 4 %
     - 1.63
     - 2.39
     - 1.47
     - 1.44
   * - hp_ring
     - ``osc``
     - range_low (fmin_ghz)
     - <= 0.2 GHz
     - 0.078
     - 0.320 *
     - 0.145
     - 0.230 *
   * -
     - ``osc``
     - range_high (fmax_ghz)
     - >= 0.3 GHz
     - 0.429
     - 0.759
     - 0.563
     - 0.672
   * -
     - ``osc``
     - band_overlap (overlap_min_pct)
     - >= 10 %
     - 62.8
     - -7.2 *
     - 27.8
     - 36.5
   * -
     - ``osc``
     - lock_window_low, _high (vctrl_lock_min_v, _max_v)
     - 0.5 to 1.1 V
     - 0.87, 0.98
     - no lock point *
     - 0.84, 0.91
     - no lock point * at 0.2 GHz, 0.91
   * - hp_poly, hp_obuf
     - ``trim_ends``, 0.25 GHz
     - trim_up (trim_up_deg)
     - >= 4 deg
     - 5.76
     - 4.84
     - 6.13
     - 4.24
   * -
     - ``trim_ends``, 0.25 GHz
     - trim_down (trim_down_deg)
     - <= -4 deg
     - -5.94
     - -6.57
     - -6.01
     - -4.77
   * -
     - ``trim_ends``, 0.25 GHz
     - poly_error_untrimmed (iq_error_code0_deg)
     - -3 to 3 deg
     - -0.71
     - 3.11 *
     - -1.67
     - -0.95
   * - hp_ringbuf, hp_poly, hp_obuf
     - ``ripple``
     - chain_ripple (tie_pp_ps)
     - <= 2 ps
     - no output edges *
     - 3.39 *
     - 1.52
     - 3.51 *
   * - hp_qdet
     - ``qdet``, 0.25 GHz
     - qdet_null (null_deg)
     - -0.3 to 0.3 deg
     - -0.001
     - -0.023
     - -0.017
     - -0.012
   * -
     - ``qdet``, 0.25 GHz
     - qdet_settle (settle_cycles)
     - <= 10
     - 8.98
     - 5.18
     - 7.78
     - 5.18
   * - hp_pfd
     - ``pfd``
     - pfd_reset (reset_path_ns)
     - <= 1 ns
     - 0.549
     - 0.368
     - 0.402
     - 0.402
   * -
     - ``pfd``
     - pfd_wide_lock, pfd_wide_error (flags in 10 cycles)
     - 0 in lock, >= 1 at 2 ns
     - 0, 10
     - 0, 10
     - 0, 10
     - 0, 10
   * - hp_div
     - ``div``
     - div_n4, div_n5, div_n6 (ratio)
     - 4, 5, 6
     - 4, 5, 6
     - 4, 5, 6
     - 4, 5, 6
     - 4, 5, 6
   * -
     - ``div``
     - div_spread (ratio_spread)
     - <= 0.05
     - 0.012
     - 0.00002
     - 0.00008
     - 0.00002

The loop (``loop``), the divider at 0.65 GHz and the detector with mismatch were not run at the
crossings. The whole ``polyphase`` sweep, with its step figure, was not run either.

What fails and why
------------------

hp_div, hp_pfd and hp_qdet hold every row at all four crossings. The rest is below.

**Regulator rejection at ff, 105 C, 1.71 V (mended).** On the release 0.1 cells, psrr_worst_db fell to
25.0 dB. The bias current is highest there (15 uA), so the mirror into vref_reg (MP3 in hp_bias) had a
vdsat of 0.12 V with only 0.23 V across it, which is the same cause as at ss_hot. The follower and its
replica now run at 40 % of their old current density, which lowers vref_reg by about 70 mV for the
same vreg, and the figure is 30.2 dB. This case is kept as the row ``reg_psrr_ff_hot`` of the
``reg`` bench, at the ff_cold corner with 105 C and 1.71 V. The failure note on the bias supply
dependence has the attempts.

**Pump mismatch at ff, 105 C, 1.71 V (listed).** With ib_cp from the real hp_bias, the pump gives
77 uA there and UP and DN differ by 4.83 % over the lock points. With the 105 kOhm stand-in of release
0.1 the pump gave 60 uA and 2.39 %. The bias current is set by a delta-Vgs over a res_high_po, so it
rises with temperature and with the resistor corner low. hp_cp has to hold 4 % at that current, or the
bias has to spread less. Neither was changed here.

**No band reaches 0.2 GHz at ff, 105 C, 1.71 V and with passives low (listed).** The lowest band
starts at 0.320 GHz at ff_hot_low and at 0.230 GHz at tt_rc_low, so N = 4 cannot lock there, and at
ff_hot_low the band overlap is -7.2 %. Both are hp_ring's band plan against a spread larger than
ff_cold shows. The ring was run as it stood at the start of release 0.2.

**Untrimmed I/Q error of 3.11 deg at ff, 105 C, 1.71 V (listed).** The trim still reaches 4.84 deg and
-6.57 deg from there, so a trim would still find the null, but the row asks for the untrimmed error
to stay within 3 deg.

**Buffer chain stops at ss, -40 C (listed).** No output edge was found after 100 ns. A scratch copy of
the ``ripple`` bench at ss_cold (new bias and regulator cells, hp_ringbuf, hp_poly and hp_obuf as in
release 0.1) shows ckp and ckn swinging 0.40 V peak-to-peak on a vbuf of 0.88 V, the polyphase output
81 mV peak-to-peak differential, and I+ sitting at 1.72 V with 45 mV of swing. hp_ringbuf does not reach
full swing at 0.25 GHz there, and hp_obuf does not resolve what is left.

**Chain ripple (listed).** chain_ripple is met only at tt_rc_high (1.52 ps), less than half of the
3.51 ps at tt_rc_low. Since only the passives differ between the two, this points at the res_high_po
loads that set hp_obuf's gate drives (ha and hb, referred to vdd), where the failure note on the output
buffer's supply puts the remaining error. It was not traced further here. The vbuf share is in the
failure note on vbuf ripple.

CPU time
--------

One run of each bench at one crossing, from ``/usr/bin/time`` around ``signoff sim`` (user time). The
machine was shared with other simulations, so wall time ran up to 50 % longer.

===========  ======================  =========  ============  ============  ===========
bench        cells                   ss_cold    ff_hot_low    tt_rc_high    tt_rc_low
===========  ======================  =========  ============  ============  ===========
reg          release 0.1 cells       5.9 s      6.1 s         7.4 s         7.9 s
reg          new cells               6.9 s      5.8 s         6.3 s         7.3 s
cp           release 0.1 bench       21 s       6.8 s         6.7 s         6.9 s
cp           new bench and cells     41 s       70 s          46 s          41 s
osc          release 0.1 cells       232 s      360 s         326 s         240 s
trim_ends    release 0.1 cells       40 s       37 s          44 s          46 s
ripple       release 0.1 cells       218 s      239 s         215 s         235 s
qdet         release 0.1 cells       284 s      441 s         423 s         348 s
pfd          release 0.1 cells       442 s      452 s         471 s         462 s
div          release 0.1 cells       311 s      250 s         263 s         318 s
===========  ======================  =========  ============  ============  ===========

