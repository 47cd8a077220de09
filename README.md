# hubphase

hubphase is a four-phase sampling-clock PLL for a four-way time-interleaved 8-bit ADC, on SKY130. It
locks a differential current-starved ring at 0.2, 0.25 or 0.3 GHz to a 50 MHz reference (N = 4, 5, 6).
An RC polyphase filter splits the ring into differential I and Q, and two buffers turn them into the
four CMOS phases I+, Q+, I- and Q- at 90 degree steps. Each polyphase output reaches its load through a
series capacitor with a 6-bit bank, so the I/Q error can be trimmed either way, and a quadrature detector
tells the calibration logic which way to go.

This is release 0.3, with the polyphase filter drawn. Every analog block is a transistor schematic, the
loop locks on transistors at every corner, and synthesisable logic in `rtl/` starts, searches, locks and
trims it. hp_obuf takes its levels from vref_reg over a res_high_po resistor, the I and Q buffers share
their tail bias, and each has a signed 7-bit half-period trim (dtrim) on its pair, hp_ringbuf and
hp_poly give it about 3.5 times the former signal, and hp_qdet has a duty mode that tells which output
of a pair is high longer. After lock the logic trims the I pair's half period, then the Q pair's, then
the I/Q phase. A real-number model of every block in `model/` wraps that logic and gives the loop's
bandwidth, margin, lock time and supply jitter from parameters measured on the transistors. The
quadrature is judged where the ADC sees it, at the four sampling instants of I+, Q+, I- and Q-, for six
mismatch samples at every corner and frequency in CI. The polyphase filter is drawn in Magic, and every bench that instantiates it simulates its extraction. The modes, the logic's
flow and the datasheet come in release 1.0.

| part | schematic | layout | DRC | LVS | extraction | corner runs |
|---|---|---|---|---|---|---|
| hp_poly | xschem | `layout/hp_poly.tcl` (Magic) | clean | matched | capacitance, in every bench | tt, ss_hot, ff_cold |
| every other cell | xschem | not drawn | | | | tt, ss_hot, ff_cold |
| logic | SystemVerilog | OpenROAD flow not built | | | | Icarus, on the model |

```
 ref ──►┌─────┐ up,dn ┌────┐ vctrl ┌────────┐ 6 phases ┌─────────┐ ckp,ckn ┌───────────┐ ip..qn ┌─────────┐ I±,Q±
   ┌───►│ PFD ├──────►│ CP ├───┬──►│ ring   ├─────────►│ ringbuf ├────────►│ polyphase ├───────►│ obuf ×2 ├──► ADC
   │ fb └──┬──┘       └────┘   │   │8 bands │          │ on vbuf │         │ 2×6b trim │        └────┬────┘
   │       │ wide             LF   └───▲────┘          └─┬──▲────┘         └─────▲─────┘             │
   │  ┌─────────┐   ckdiv (vdd)        │ vreg            │  │ vbuf          trim_i, trim_q     ┌────▼────┐
   └──┤ div 4-6 │◄─────────────────────┼─────────────────┘  │                                 │ qdet    ├──► dec
      └─────────┘        ┌──────┐  ┌───┴──────┐             │                                 └─────────┘
                         │ bias ├─►│ reg ×2   ├─────────────┘
                         └──────┘  └──────────┘
```

The blocks, their ports and levels are in `doc/blocks.rst`, the drawn polyphase in `doc/layout.rst`,
and the review findings with their fixes in `doc/design_review.rst`. Design failures met on the way, with their causes and fixes, are in
`doc/failures/`.

## Results

Every figure below comes from the CI run of this release (`.ci/run`, which calls `signoff run` on
`signoff/hp_poly.toml` and `signoff/hubphase.toml`, in a clean clone of commit 3802e36). hp_poly's configuration ended SIGNOFF PASS and hubphase's SIGNOFF OPEN, with every failing row on the pending list.
Figures marked schematic are transistor schematics (xschem netlists with junction areas) simulated in
ngspice, with hp_poly's capacitance-only extraction in every bench that instantiates it (the polyphase,
quad, ripple, loop, model and compare benches); figures marked model come from the real-number model on
parameters that the `model` bench measured on those netlists at the same corner. The run is named by its
bench; a range covers the frequencies, divide ratios or mismatch samples of that bench.

| figure | tt | ss_hot | ff_cold | limit | bench | source |
|---|---|---|---|---|---|---|
| lowest frequency of any band | 0.150 GHz | 0.147 GHz | 0.160 GHz | at most 0.2 GHz | osc | schematic |
| highest frequency of any band | 0.340 GHz | 0.321 GHz | 0.374 GHz | at least 0.3 GHz | osc | schematic |
| least overlap of adjacent bands | 75.2 % | 59.0 % | 83.3 % | at least 10 % | osc | schematic |
| control voltage of the lock points | 0.80 to 0.88 V | 0.78 to 0.97 V | 0.78 to 0.89 V | 0.5 to 1.1 V | osc | schematic |
| lowest frequency of any band, at the other temperature ends (tt at -40 and 105 C, ss_hot at -40 C, ff_cold at 105 C) | 0.096, 0.219 GHz (not met at 105 C) | 0.063 GHz | 0.307 GHz (not met) | at most 0.2 GHz | osc | schematic |
| highest frequency of any band, the same | 0.286 (not met at -40 C), 0.398 GHz | 0.217 GHz (not met) | 0.486 GHz | at least 0.3 GHz | osc | schematic |
| control voltage of the lock points, the same | 0.77 to 1.50 V, -0.07 to 0.84 V (not met) | 1.06 to 4.48 V (not met) | -2.36 to 0.22 V (not met) | 0.5 to 1.1 V | osc | schematic |
| frequency pushing, worst lock point | 0.055 %/% | 0.076 %/% | 0.052 %/% | at most 0.1 %/% | supply | schematic |
| pump current at vctrl 0.85 V, UP and DN | 54.6, 54.9 uA | 55.2, 55.0 uA | 55.5, 56.2 uA | 47 to 63 uA | cp | schematic |
| phase error at the start of the loop run | 2.87 ns | 2.84 ns | 2.87 ns | at least 2.5 ns | loop | schematic, hp_poly extracted |
| peak phase error held, last 20 reference cycles | 12.8 ps | 7.0 ps | 5.2 ps | at most 50 ps | loop | schematic, hp_poly extracted |
| frequency error in lock | 60.9 ppm | 44.7 ppm | 10.8 ppm | at most 100 ppm | loop | schematic, hp_poly extracted |
| static phase offset (stretch), cycles 77 to 96 after the start, where it still drifts (200 cycles at ss_hot: 52.4 ps, not met) | 21.3 ps | 13.7 ps | 16.3 ps | at most 30 ps | loop | schematic, hp_poly extracted |
| reference spur at I+ | -60.8 dBc | -62.1 dBc | -65.4 dBc | at most -33 dBc | loop | schematic, hp_poly extracted |
| power, buffers included | 10.42 mW | | | at most 24 mW at tt | loop | schematic, hp_poly extracted |
| trim range, Q side full (worse edge) | 7.60 to 8.06 deg | 6.16 to 7.60 deg | 7.79 to 8.10 deg | at least 4 deg | polyphase | schematic, hp_poly extracted |
| trim range, I side full (worse edge) | -7.09 to -8.23 deg | -6.67 to -7.37 deg | -8.21 to -8.81 deg | at most -4 deg | polyphase | schematic, hp_poly extracted |
| largest trim step (worse edge) | 0.200 deg | 0.184 deg | 0.226 deg | at most 0.3 deg | polyphase | schematic, hp_poly extracted |
| I/Q error at code 0 (worse edge) | -1.87 to -0.71 deg | -1.74 to 0.96 deg | -1.18 to -0.41 deg | within 3 deg | polyphase | schematic, hp_poly extracted |
| slope at hp_obuf's inputs, smallest | 0.149 V/ns (not met) | 0.124 V/ns (not met) | 0.176 V/ns | at least 0.15 V/ns | polyphase | schematic, hp_poly extracted |
| drift after a code change | 0.048 deg (not met) | 0.084 deg (not met) | 0.050 deg (not met) | at most 0.02 deg | polyphase | schematic, hp_poly extracted |
| trim reach of the drawn block alone, the smaller side | 5.61 to 6.49 deg | 4.03 to 6.63 deg | 5.00 to 6.38 deg | at least 4 deg | poly (hp_poly configuration) | extracted |
| I/Q error after trim at the four sampling instants, worse edge, six mismatch samples at each frequency | 0.20 to 1.19 deg (not met) | 0.34 to 1.70 deg (not met) | 0.21 to 0.86 deg | at most 1.0 deg | quad | schematic, hp_poly extracted |
| the same before trim (reported) | 3.62 to 8.39 deg | 2.24 to 7.57 deg | 2.48 to 7.61 deg | | quad | schematic, hp_poly extracted |
| I duty cycle less Q duty cycle at the kept codes | -0.013 to +0.270 % (not met) | -0.020 to +0.398 % (not met) | -0.028 to +0.173 % (not met) | within 0.15 % | quad | schematic, hp_poly extracted |
| detector null with mismatch at its own pins | -0.424 to +0.418 deg (not met) | -0.301 to +0.389 deg (not met) | -0.144 to +0.344 deg (not met) | within 0.3 deg | quad | schematic, hp_poly extracted |
| duty-mode null with mismatch at its own pins | -0.168 to +0.426 deg (not met) | -0.378 to +0.424 deg (not met) | +0.063 to +0.231 deg (not met) | within 0.1 deg | quad | schematic, hp_poly extracted |
| I/Q search from reset on the transistors against the bench's result, nominal, 0.25 GHz | 1 code (14 against 13) | | | at most 1 code | quad_closed | schematic, hp_poly extracted |
| I pair's half-period search from reset on the transistors against the bench's result | 0 codes | | | at most 1 code | quad_closed_half | schematic, hp_poly extracted |
| half-period trim step and reach at 0.3 GHz, on 137 mV of drive (on 75 mV, what the chain gives at ss_hot, the same bench reads 0.445 deg at ss_hot, not met) | 0.223 deg, 24.4 deg | 0.223 deg, 28.0 deg | 0.187 deg, 21.6 deg | at most 0.3 deg, at least 14 deg | obuf bench, 137 mV of drive | schematic |
| output buffer power per instance | 2.85 mW | | | at most 3 mW | ripple | schematic, hp_poly extracted |
| ring buffer to output edge error, 10 mV of 20 MHz | 1.92 ps | 4.99 ps (not met) | 1.44 ps | at most 2 ps | ripple | schematic, hp_poly extracted |
| loop bandwidth | 1.97 to 2.24 MHz | 1.48 to 1.69 MHz | 2.23 to 2.48 MHz | 1.4 to 2.6 MHz | model | model |
| phase margin | 57.9 to 59.4 deg | 60.5 to 61.8 deg | 56.5 to 57.6 deg | at least 50 deg | model | model |
| jitter for 10 mV of 20 MHz on vdd | 5.6 to 7.8 ps | 7.4 to 9.2 ps (stretch 8 ps not met) | 5.4 to 8.2 ps (stretch 8 ps not met) | at most 12 ps pp | model | model |
| lock time after band search, all six searches | 11.24 to 12.06 us | 11.30 to 12.62 us | 11.22 to 11.86 us | at most 15 us | model | model |
| random jitter, 10 kHz to 25 MHz, worst N | 7.11 ps | 8.41 ps | 6.58 ps | at most 10 ps rms | model | estimate |
| model against transistors, 1 ns phase step | 13.0 % | 11.1 % | 10.0 % | at most 20 % | compare | model and schematic, hp_poly extracted |
| regulator rejection, worst to 20 MHz | 32.6 dB | 31.9 dB | 31.9 dB | at least 30 dB | reg | schematic |
| ring's speed in band search's first count after a cold start, off its settled speed | 0.151 % | 0.032 % | 0.152 % | at most 1 % | startup | schematic, vbuf's load a stand-in |
| logic bench: failures, checks run | 0, 148 | | | 0, at least 20 | logic | model |
| reset test: unknown outputs, bits checked | 0, 54 | | | 0, at least 16 | reset | RTL |

The quad bench judges the I/Q error at the four sampling instants: for one edge direction, the largest
deviation from 90 deg of the spacings I+ to Q+, Q+ to I-, I- to Q- and Q- to I+, the worse direction
judged (`doc/quad.rst`). For each mismatch sample it reads the instants and the detector's levels at a
few trim codes on the transistors, finds the comparator's trip in each mode and swap state, runs the
product's three searches (the I pair's half period, the Q pair's, then the I/Q phase) in Icarus against
the thresholds, and reads the kept codes. With the sixth bank bit (DR43) no search clamps, but 44 of the
54 samples meet 1.0 deg, against 52 with five bits (CI run of 202db29). The ten misses are samples 3
and 4 at tt and ss_hot, 1.70 deg at worst (ss_hot, 0.3 GHz, sample 4). The pair means' error that the
bench reads at neighbouring codes is far from monotonic there, up to 1.9 deg apart where the polyphase
sweep steps by at most 0.16 deg, which we take to be the off bank units' floating plates remembering
the codes before (failure note on the quad's code history, not yet separated by a run). The
detector's nulls with mismatch miss in 7 (I/Q) and 44 (duty mode) of the samples, and the duty
difference in 24.

The ring's range holds at the three corners but not at the other ends of the temperature range,
which the corners never run because each pairs its process with the temperature that cancels it. At
105 C the PMOS reference of the ring's control stage leaves saturation and the tails carry several
times the reference, and at -40 C vreg is below the sum of the inverters' thresholds, so band 0 stops
short of 0.3 GHz at ss. No band reaches 0.2 GHz at tt, 105 C, none reaches 0.3 GHz at tt, -40 C, and at
ff, 105 C none reaches any target. Seven attempts on hp_ring are in the failure note on the temperature
range, and none was kept. The three rows above come from `signoff sim` of the osc bench on the cells of
commit f04a387, and the CI run of 60c5c01 read the same figures as the rows range_low_temp,
range_high_temp and the lock-window rows at both ends of the temperature range.

A cold start waits 30 us after the regulators' ok flags before band search (1500 reference cycles),
because the flags rise with vreg at 79 to 91 % of its level and it then settles with a time constant of
3.3 to 5.7 us; before the wait, band search counted a ring 10 to 28 % slow and kept a band too fast
(failure note on the cold start). Lock from a supply ramp then comes near 60 us (59.8 us at N = 5 in the
logic bench, model), and the lock time after band search is unchanged. The band found is kept until lock
is lost, so a change of temperature after lock can take the target out of its reach; lock then drops,
and the logic searches again and relocks, with the clocks off target in between (`doc/logic.rst`, Lock
and loss of lock). The startup row comes from `signoff sim` of that bench on commit c4467f8 and the
logic bench's row from the logic bench on commit d3ebc4b, not from the CI run above; the CI run of 3a10d4f read the
same figures. The startup bench
runs hp_bias, both regulators and the ring from a 10 ns supply ramp with no initial condition, and reads
the ring in the first count against a run started from the operating point.

The drawn hp_poly with the sixth bit is 34,689 um² and its extraction holds 1,248 fF of wiring
capacitance (the hp_poly configuration in the same CI run). trim_up, trim_down, trim_step and the
drawn block's own trim margin now hold at every point. The sixth bit's load and settling leave the
slope at hp_obuf's inputs and the drift after a code change short (`doc/layout.rst` and the failure
notes on the sixth bit). Random jitter is an estimate from the noise budget (`doc/noise.rst`), which
now holds every state node of the ring at each bias point (DR42) and gives a figure at every corner.
The model's C2 is measured at the control node as the loop loads it (DR45), which brings the model
against the transistors within 13 % on the phase step. Every miss stands in `signoff/pending` with
its best figure and attempts, and CI prints that list. Every project row with its figure is in the
run's `spec/table.md`.

Outside CI, the reference-loss run (`make refloss`, ff_cold, schematic, with the real logic through
d_cosim) drops `locked` 413 ns after the last reference edge, keeps at least 37 output edges in every
100 ns of the 2 us gap, and locks again 4.54 us after the reference returns with the trim unchanged
(`doc/loop.rst`, run on the former buffer chain). That run sets the band override, so band search is
skipped after the loss. In the normal sequence the logic searches the band again after a loss of lock,
and the logic bench's near-loss case relocks 10.51 us after the reference returns (model, the logic
bench on commit d3ebc4b). The crossings of the ranges are in `doc/crossings.rst`, rerun on the new chain
for its benches.

The two plots below are `make doc-plots` at commit 695149d (the loop and osc benches at tt, schematic),
and the phase noise by source in `doc/noise.rst` is the noise budget at tt, N = 4, in the CI run of
commit 0983426 on the former chain (estimate, model).

![lock transient at tt](doc/plots/lock_transient_tt.png)
![tuning curves at tt](doc/plots/tuning_curves_tt.png)

## Time

Time of each bench in the CI run of commit 3a10d4f on 8 cores (`bench/run_times.py`, which reads the
time each run printed of itself: ngspice's own time for a deck, the CPU of the script and its simulators
for a command bench), and the whole run; the run of 60c5c01 is beside it:

| bench | runs | minutes | in the run of 60c5c01 |
|---|---|---|---|
| compare | 3 | 87.3 | 42.6 |
| cp | 3 | 1.2 | 0.9 |
| div | 4 | 8.5 | 6.3 |
| logic | 1 | 1.8 | 1.0 |
| loop | 3 | 61.8 | 43.1 |
| loop_behavioural | 3 | 0.1 | 0.1 |
| model | 3 | 77.9 | 52.6 |
| obuf | 12 | 8.3 | 6.4 |
| osc | 9 | 29.8 | 22.2 |
| pfd | 3 | 6.7 | 4.2 |
| polyphase | 9 | 117.1 | 75.3 |
| qdet | 9 | 35.3 | 32.8 |
| quad | 54 | 184.4 | 157.0 |
| quad_closed | 1 | 32.7 | 24.5 |
| quad_closed_half | 1 | 39.6 | 30.2 |
| reg | 5 | 0.3 | 0.3 |
| reset | 1 | 0.0 | 0.0 |
| ripple | 3 | 10.6 | 7.7 |
| startup | 3 | 23.9 | not in that run |
| supply | 3 | 9.4 | 5.7 |
| all benches, the closed runs included, faults not counted | | 736.7 | 513.1 |
| the whole `.ci/run`, both configurations and faults included | | 754 CPU-minutes, 112 minutes of wall time | 527 CPU-minutes, 79 minutes |

The hp_poly configuration (DRC, LVS, extraction, its fault and the poly and poly_ac benches, 2.0 CPU-
minutes) ran first. One loop run outside CI shared the machine for the run's first 8 minutes; nothing
else did.

The run passed the 90 minutes of wall time on 8 cores (112) and is 3.8 times the aim of 200 CPU-minutes,
so a 2-core machine would need over six hours, past CI's 120 minutes. Most benches took 1.2 to 2.0 times
their time in the run of 60c5c01 (reg and qdet 1.0 and 1.1 times); the logic bench's cold starts now run
40 us longer, and the startup bench is new (23.9 CPU-minutes; 11.7, 11.3 and 13.2 at tt, ss_hot and
ff_cold in its `signoff sim` runs on commit c4467f8, and about six times that with hp_ringbuf, hp_poly
and hp_div themselves as its loads). The rest was not traced: the machine's speed against the earlier
run's was not measured, and the tools notes say that machines here differ by up to a third. The sixth
bank bit doubled the polyphase sweep to 127 codes and added a decision to every I/Q search of the quad
bench, and the noise budget's held tail nodes doubled its runs. The compare bench keeps its runs without
the step out of CI (its second transistor run would add about 30 CPU-minutes). No other bench repeats
another's measurement: the compare bench's ring, pump, divider and ripple runs feed the model that it
compares. The quad samples are fixed by the specification's six mismatch samples at three corners and
three frequencies. The two closed searches are single runs of 33 and 40 CPU-minutes that start last,
because signoff starts the runs in the order of the rows and the locked rows come first, and they set
the wall time. The run's length stands in `signoff/pending` (`ci-time`). The reference-loss run (56 CPU-
minutes) is kept out of CI.

## Use

From a fresh machine with the tools below, in a clone of this repository:

```
make            # installs the Python packages it needs, netlists every cell, runs the loop and the osc bench at tt, plots both in build/plots/
make doc-plots  # the same runs, with the plots written over the committed ones in doc/plots/
make test       # the unit tests, then signoff run on every configuration in signoff/
```

Everything that `make` writes goes under `build/`, so the work tree stays clean. In a fresh clone of
commit d5ab795 on a shared 8-core machine, `make` took 9 minutes 23 seconds of wall time on one core:
netlists, the loop at tt (7.4 CPU-minutes) and the osc bench at tt (about 2), then the two plots, and
`git status` was clean afterwards.

`make loop CORNER=ss_hot` runs the loop at another corner, and `make quad CORNER=tt` runs the I pair's
half-period search and the I/Q search from reset, each closed on the transistors, for the 18 samples of
one corner (outside CI). `make model-params` runs the model bench at tt and rewrites `model/params/tt.txt`,
the parameters that the logic bench runs on, which is committed with the cells it was measured on (the
committed file was measured at commit c4467f8, on this release's cells). `make layout` draws hp_poly into `build/layout/hp_poly.gds`, and `make layout-plot` redraws its
committed picture. `.ci/run` is what CI runs: it installs what is missing and calls `make test`.

The project needs these tools: `signoff`, the sign-off command (the project's sign-off, of which only
`SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means that everything still failing is on
the pending list), ngspice, xschem, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, GNU make and
Python 3 with NumPy, Magic (the layout) and KLayout's Python module (the layout's picture). The plots
need matplotlib, which `make` installs.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | the leaf cells, xschem schematics |
| spice/ | the level above, `hubphase_analog.spice` |
| rtl/ | the logic, synthesisable SystemVerilog (`doc/logic.rst`) |
| model/ | the real-number model of every block, its testbenches, its starting parameters and those measured at tt (generated by `make model-params`), and the noise budget (`doc/model.rst`, `doc/noise.rst`) |
| bench/ | ngspice testbenches and bench scripts, the logic and reset benches, with the scripts that compute their figures |
| measure/ | the measurement code those scripts use (edges, lock figures, spectra, bands, I/Q, TIE, steps, noise) |
| spicerun/ | what the bench scripts share: ngspice's start-up file, the corner from signoff's environment and CPU time |
| signoff/ | the sign-off configuration, the locked limits, the pending list, and the closed quadrature sweep's and reference-loss run's configurations in `sweeps/` |
| layout/ | the Magic script that draws hp_poly (`make layout`, `doc/layout.rst`) |
| tests/ | unit tests of the measurement code, their cases, and the planted faults |
| doc/ | block notes, the design review, the crossings run, failure notes and plots |
