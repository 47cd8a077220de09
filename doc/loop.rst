Loop
====

The loop is an integer-N charge-pump PLL of type II and third order. At N = 5 and 0.25 GHz the pump,
designed for 50 uA (five times the 10 uA of ib_cp), drives hp_lf (R1 = 11.8 kOhm in series with
C1 = 39.1 pF, and C2 = 1.12 pF across), and the ring's gain at the lock point is 101 MHz/V at tt (86 and
112 MHz/V at the 0.2 and 0.3 GHz lock points, in the osc run named under Band pick). The filter puts the
zero near a sixth of the crossover and the C2 pole near six times it, which leaves room for the pump's
sampling delay and the ring's control pole (the failure note on the filter's control-pole margin). The
model bench gives a crossover of 2.00 to 2.32 MHz at tt, 1.50 to 1.72 MHz at ss_hot and 2.27 to 2.55 MHz
at ff_cold, with 59.8 to 64.3 deg of margin (model, CI run of 0983426). The first cut of 15 kOhm, 20 pF
and 1.4 pF assumed the plan's 80 MHz/V and would have put the crossover near 3.4 MHz.

The loop bench
--------------

The ``loop`` bench is a script, ``bench/loop.py``, that signoff runs once for each corner. It writes
every deck itself, with the corner's models and cells from ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, and the whole of ``spice/hubphase_analog.spice`` as the device under test. Each
deck runs in its own folder under the corner's run folder. Nothing in the script is taken from an
earlier run or typed in from the cells: band, control voltage and start are measured at the corner, in
three steps.

Band pick
~~~~~~~~~

The script does what the logic's band search does. With hold = 1 the pump ties vctrl to vmid, and for
each band that the search visits a short run of the whole deck gives the ring's frequency and checks
that fb divides it by N. The ring's frequency over N, times 64 reference cycles, is the count that the
logic would read, here as a real number rather than a whole one. The search is binary, most significant
bit first, and keeps a bit when the count is 64 or more, because a higher code adds capacitance and
slows the ring. It ends at the slowest band still at or above target. That band and the next slower
one are then compared, and the one whose count is nearer 64 is kept (the faster one on a tie). At tt,
N = 5, the search visits bands 4, 2 and 3 (counts 55.1, 64.3 and 60.4) and keeps band 2, at ss_hot it
visits bands 4, 2 and 1 (52.3, 62.1 and 68.6) and keeps band 2, and at ff_cold bands 4, 2 and 3 (60.5,
69.4 and 65.8) and keeps band 3 (loop bench, CI run of 0983426, schematic).

The ``osc`` bench gives the same pick at tt. Its run at commit 7b1c098, whose cells are those of 0983426
(``signoff sim signoff/hubphase.toml osc --corner tt``, schematic, 1.9 CPU-minutes), puts vmid at
0.836 V and bands 4, 2 and 3 at 0.2145, 0.2507 and 0.2355 GHz there. Over N and 64 reference cycles
that is 54.9, 64.2 and 60.3, so the rule keeps band 2, which is also the band that the osc bench picks
for 0.25 GHz (lock point 0.828 V, 100.9 MHz/V). The tuning curves of that run are in
``doc/plots/tuning_curves_tt.png``.

The runs last 56 ns. The ring is read from 16 ns on, after the regulator and vmid have mostly settled
from the operating point, so a count can be up to about 1 % off the settled one. That only matters when
the two bands compared lie within about 1 % of the same distance from 64. Adjacent bands are 4.8 to
9.8 % apart at vmid at tt (the osc run above).

Preset
~~~~~~

The loop run starts near its lock voltage. With the pump idle (en = 0, hold = 0) vctrl keeps the value
it is given at the operating point, so a short run at a preset voltage gives the ring's frequency there.
The first guess is vmid plus or minus 0.1 V, toward the target, and secant steps from the count at vmid
follow until fb is within 0.5 % of the reference. One or two runs are usually enough.

Start
~~~~~

The last preset run is the loop run's own beginning, because both decks are the same until the PFD is
enabled. Its third fb edge after the divider's reset is where the loop run puts its first reference edge,
3 ns earlier, so the feedback starts 3 ns late. The PFD is enabled 2 ns after the fb edge before
that. A later fb edge gives the ring two reference periods to settle from its forced start.

Lock run
~~~~~~~~

The loop run then lasts 96 reference cycles from the first reference edge, with a time step of at most
40 ps. The last 20 cycles are judged as the locked limits define them, and the spur is read on i_p over
the same 20 cycles. Power is the mean supply current over that window times vdd, at every corner, and the
row holds it at tt.

Step run
~~~~~~~~

``locked_step(folder, n, step_ns)`` in the same script serves the ``compare`` bench. It picks the band
and preset in the same way, but to within 0.1 % of the target, and places the first reference edge on
the third fb edge, so the loop starts in lock. After 12 reference cycles every later reference edge is
delayed by ``step_ns``, and the run goes on for 56 more cycles. It returns each reference edge's time
relative to the first delayed edge and the feedback-minus-reference error there.
``measure/step.py`` turns that into the three figures of the response (peak of the feedback's phase
response, time to that peak, time to settle within 5 % of the step around the final offset), and gives
the relative difference between model and transistors. The final offset is the mean of the last three
edges, because a run started with no phase error still drifts toward its static offset before the step.

One step run of 1 ns at tt (schematic, release 0.1's ring and filter, ``locked_step`` through
``signoff sim`` on the loaded machine) gave a peak of 1.25 ns, 280 ns to the peak and 640 ns to settle,
in 23.9 minutes of CPU. Before the step the error drifted from -138 ps to +12 ps, and after it settled at
+75 ps.

Bring-up
--------

The loop was first closed on behavioural blocks, and the blocks were then swapped for their transistors
in two steps. Each run starts with the feedback edge about 3 ns behind the reference and runs a fixed
number of reference cycles.

========================================  ==========================================================  =============================
run (tt, schematic where it has cells)    blocks on transistors                                        result
========================================  ==========================================================  =============================
``loop_behavioural`` bench                 hp_lf                                                        locks, hold 0.5 ps
swap 1 (development deck)                  hp_pfd, hp_cp, hp_lf; behavioural oscillator and divider    locks, hold 0.3 ps, offset 44 ps, spur -85 dBc
swap 2 (development deck)                  all but hp_bias and hp_reg, which were stand-ins             locks slowly, 120 ppm after 2.2 us
``loop`` bench, first run                  every block                                                  no lock: preset band 18 % fast
``loop`` bench, fixed preset               every block                                                  locks at tt and ff_cold, not at ss_hot
``loop`` script, 64 cycles                  every block                                                  tt, ss_hot: 139, 213 ppm
``loop`` script, 96 cycles                  every block                                                  locks, see below
========================================  ==========================================================  =============================

The development decks are not kept, because the ``loop`` and ``loop_behavioural`` benches cover both ends.
The failure notes on the loop's preset band and start timing describe the fixed preset's misses, and the
note on the 64-cycle run the first runs of the script.

Results at the corners
----------------------

Every figure here is from the ``loop`` bench at N = 5 on the schematics (xschem netlists with junction
areas and estimated wire loads), in the run of ``.ci/run`` on a clean clone of commit 0983426: the
ring with its control chain at 2.6 times the first current, the latched output buffer, hp_cp with RM
at 30 kOhm and hp_lf at 11.8 kOhm, 39.1 pF and 1.12 pF. The limits are the specification's.

====================================  =========  =========  =========  =================
figure                                tt         ss_hot     ff_cold    limit
====================================  =========  =========  =========  =================
counts at vmid, bands visited         2: 64.3    1: 68.6    2: 69.4
                                      3: 60.4    2: 62.1    3: 65.8
                                      4: 55.1    4: 52.3    4: 60.5
band kept                             2          2          3
vctrl preset (V)                      0.817      0.941      0.776
phase error at the start (ns)         2.86       2.84       2.88       at least 2.5
peak phase error held (ps)            13.9       8.00       1.22       at most 50
frequency error (ppm)                 56.5       54.1       1.30       at most 100
static phase offset (ps, stretch)     26.0       17.7       18.3       at most 30
reference spur at i_p (dBc)           -61.8      -62.0      -67.6      at most -33
power (mW)                            10.28      9.62       11.20      at most 24 at tt
CPU (minutes, ``cpu_minutes``)        12.7       11.2       13.8
====================================  =========  =========  =========  =================

The static phase offset is the mean edge error over the run's last 20 cycles, 77 to 96 after the start,
where the error still moves with the loop's slow tail. The same bench at ss_hot run to 200 cycles
(``signoff sim`` of the loop bench on a copy of ``bench/loop.py`` with 200 lock cycles, commit c4467f8,
schematic, hp_poly extracted, outside CI) reads 13.7 ps over cycles 77 to 96, as CI does, then 45.6 ps
over the 20 cycles before 3 us and 52.2 ps before 4 us, still rising by 0.12 ps a cycle, so at ss_hot
the 30 ps stretch goal is not met on a longer run; the lock rows hold there (1.0 ps held, 9.4 ppm over
the last 20 cycles).

The CPU figures are with seven other runs on the machine; the loop run at ss_hot took 7.4 CPU-minutes
alone. The decks run with KLU and end half a step past their stop (the failure note on the loop decks'
time).

N = 4 and 6 at ss_hot (DR4)
---------------------------

The loop was run once more at ss_hot for N = 4 and N = 6, outside CI (``bench/loop.py --n 4`` and
``--n 6`` as the loop bench's command under ``signoff sim``, schematic, the cells of the table above):

====================================  =========  =========  =================
figure                                N = 4      N = 6      limit
====================================  =========  =========  =================
bands visited, count at vmid          4: 67.5    0: 64.7
                                      5: 63.5    1: 59.3
                                      6: 59.0    2: 53.6
                                                 4: 45.0
band kept                             5          0
vctrl preset (V)                      0.872      0.805
phase error at the start (ns)         2.84       2.84       at least 2.5
peak phase error held (ps)            9.15       15.7       at most 50
frequency error (ppm)                 54.9       63.6       at most 100
static phase offset (ps, stretch)     15.7       6.6        at most 30
reference spur at i_p (dBc)           -65.6      -59.2      at most -33
power (mW)                            8.66       9.10
CPU (minutes, ``cpu_minutes``)        12.3       12.7
====================================  =========  =========  =================

Both lock, and the static offset stays within its stretch limit, so the offset that DR4 feared does not
appear at the other divide ratios either.

Reference loss (DR8)
--------------------

When the reference stops, the PFD's DN stays on, vctrl falls and the ring drops to its floor. The
fb-clocked watchdog must then hold the loop and clear ``locked`` within 0.5 us, the four outputs must
keep toggling, and when the reference returns ``locked`` must come back within 15 us with the same trim.
The ``refloss`` bench checks this once on transistors at ff_cold. It is a script, ``bench/refloss.py``,
that builds its deck with the loop bench's deck builder and closes the product's logic
(``rtl/hp_logic.sv`` in a bench wrapper, ``bench/refloss_logic.sv``) around the whole analog top through
d_cosim. The logic runs in Icarus and sees the analog pins through a kit buffer each, and its outputs
drive the analog pins through kit buffers, as in the quad bench. It runs outside CI with ``make refloss``
(``signoff/sweeps/refloss.toml``).

The run starts as near to lock as the logic allows, so that it does not pay for a cold start:

* The band and the lock point's control voltage are measured at the corner as the loop bench does
  (band pick from the counts at vmid, then secant steps to within 0.5 %), and vctrl is preset there.
* N is the logic's reset value, 5. A write of N would restart band search, so none is made.
* The logic's reset is released at 5 ns. On the first two reference edges after the reference domain
  leaves reset, the register port writes the band to BAND_SET and sets the band override. That is
  before the sequencer leaves WAIT_SUPPLY, so band search is skipped, at the start and again after the
  loss.
* The trim is not overridden. The SAR runs on the real detector once the loop first shows phase lock,
  and again after the relock, so the trim check compares two real searches.

Everything else follows the logic. The sequencer holds vctrl toward vmid for the six cycles of
WAIT_SUPPLY, BAND and CLOSE, and realigns the divider before it closes the loop, so the loop still pulls
in for about 0.8 us from the preset. The wrapper makes the 50 MHz reference itself, on a 20 ns grid, and
it passes two kit inverters as from a pad. Ten cycles after ``locked`` first rises, 100 reference edges
are left out (2 us), and the reference returns on the same grid. The run ends four cycles after
``locked`` rises again. It fails with no figure if ``locked`` does not rise within 500 cycles of the
start, or within 800 cycles (16 us) of the reference's return, and so does any figure that can't be
measured.

The deck sets ``.options xtrtol=7``. ngspice lowers trtol to 1 where XSPICE devices are present, which
about doubles the time steps, and xtrtol keeps the default of 7 that the loop bench's decks use.

All figures come from one run, ``signoff sim signoff/sweeps/refloss.toml refloss --corner ff_cold``,
on the schematics (xschem netlists with junction areas and estimated wire loads) and the RTL of this
release. The run took 56.2 CPU-minutes (``cpu_minutes``, bring-up included) on a machine shared with
other runs, for 11.4 us of simulated time.

================================================  ================  ============
figure                                            ff_cold           limit
================================================  ================  ============
band (override), vctrl preset                     4, 0.894 V
first ``locked`` after the start                  4.51 us
trim at the first lock (trim_i, trim_q)           0, 6
``locked`` falls after the last reference edge    413 ns            at most 500
``hold`` rises after the last reference edge      413 ns
lowest vctrl in the gap                           0.071 V
lowest output frequency in the gap                181 MHz
fewest edges of any output in 100 ns of the gap   37                at least 2
``locked`` rising in the gap                      none
``locked`` back after the reference returns       4.54 us           at most 15
trim after the relock (trim_i, trim_q)            0, 6              unchanged
================================================  ================  ============

Here is how the run goes. The loop closes at 131 ns, shows 64 quiet cycles at 2.19 us, and the two
searches end at s = +6 (trim_q = 6), which sets ``locked`` at 4.51 us. The last reference edge is at
4.71 us. DN then pulls vctrl down to 0.07 V in the 413 ns that the watchdog takes to count 16 fb cycles
of the slowing ring, and the trip raises ``hold``, clears ``locked`` and resets the sequencer at once.
vctrl returns toward vmid (0.83 V when the reference returns), and at the floor the outputs never ran
slower than 181 MHz. The reference returns at 6.73 us. ``lost`` is released five cycles later, the
sequencer passes WAIT_SUPPLY and BAND (band override) and closes the loop at 6.89 us, shows phase lock
after the same 103 cycles as at the start, and the searches end at s = +6 again, so ``locked`` returns at
11.27 us. Before the loss and after the relock the outputs run at 250.00 MHz with fb 33 ps behind the
reference.

Trim-frozen mode belongs to release 1.0, whose modes are not built, so its half of the DR8 test has not
been run. Only ff_cold was run. The watchdog's 16 fb cycles take longer where the ring's floor is slower,
so the 87 ns of margin here says nothing about the other corners.
