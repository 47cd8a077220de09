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
@CP@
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
@REST@
