# hubphase

hubphase is a four-phase sampling-clock PLL for a four-way time-interleaved 8-bit ADC, on SKY130. It
locks a differential current-starved ring at 0.2, 0.25 or 0.3 GHz to a 50 MHz reference (N = 4, 5, 6).
An RC polyphase filter splits the ring into differential I and Q, and two buffers turn them into the
four CMOS phases I+, Q+, I- and Q- at 90 degree steps. Each polyphase output reaches its load through a
series capacitor with a 6-bit bank, so the I/Q error can be trimmed either way, and a quadrature detector
tells the calibration logic which way to go.

This is release 0.2 with the buffer chain's change. Every analog block is a transistor schematic, the
loop locks on transistors at every corner, and synthesisable logic in `rtl/` starts, searches, locks and
trims it. hp_obuf takes its levels from vref_reg over a res_high_po resistor, the I and Q buffers share
their tail bias, and each has a signed 7-bit half-period trim (dtrim) on its pair, hp_ringbuf and
hp_poly give it about 3.5 times the former signal, and hp_qdet has a duty mode that tells which output
of a pair is high longer. After lock the logic trims the I pair's half period, then the Q pair's, then
the I/Q phase. A real-number model of every block in `model/` wraps that logic and gives the loop's
bandwidth, margin, lock time and supply jitter from parameters measured on the transistors. The
quadrature is judged where the ADC sees it, at the four sampling instants of I+, Q+, I- and Q-, for six
mismatch samples at every corner and frequency in CI. The polyphase filter is drawn in Magic (release
0.3, under way), and every bench that instantiates it simulates its extraction. The modes, the logic's
flow and the datasheet come in release 1.0.

| part | schematic | layout | DRC | LVS | extraction | corner runs |
|---|---|---|---|---|---|---|
| hp_poly | xschem | `layout/hp_poly.tcl` (Magic) | clean | matched | capacitance, in every bench | tt, ss_hot, ff_cold |
| every other cell | xschem | not drawn | | | | tt, ss_hot, ff_cold |
| logic | SystemVerilog | OpenROAD flow not built | | | | Icarus, on the model |

```
 ref ──►┌─────┐ up,dn ┌────┐ vctrl ┌────────┐ 6 phases ┌─────────┐ ckp,ckn ┌───────────┐ ip..qn ┌─────────┐ I±,Q±
   ┌───►│ PFD ├──────►│ CP ├───┬──►│ ring   ├─────────►│ ringbuf ├────────►│ polyphase ├───────►│ obuf ×2 ├──► ADC
   │ fb └──┬──┘       └────┘   │   │8 bands │          │ on vbuf │         │ 2×5b trim │        └────┬────┘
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
`signoff/hp_poly.toml` and `signoff/hubphase.toml`, in a clean clone of commit 54c81f0). Both configurations ended SIGNOFF OPEN: every failing row is on the pending list.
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
| frequency pushing, worst lock point | 0.055 %/% | 0.075 %/% | 0.053 %/% | at most 0.1 %/% | supply | schematic |
| pump current at vctrl 0.85 V, UP and DN | 54.6, 54.9 uA | 55.2, 55.0 uA | 55.5, 56.2 uA | 47 to 63 uA | cp | schematic |
| phase error at the start of the loop run | 2.87 ns | 2.84 ns | 2.87 ns | at least 2.5 ns | loop | schematic, hp_poly extracted |
| peak phase error held, last 20 reference cycles | 14.0 ps | 7.0 ps | 3.2 ps | at most 50 ps | loop | schematic, hp_poly extracted |
| frequency error in lock | 67.2 ppm | 44.4 ppm | 15.4 ppm | at most 100 ppm | loop | schematic, hp_poly extracted |
| static phase offset (stretch) | 18.6 ps | 13.7 ps | 17.7 ps | at most 30 ps | loop | schematic, hp_poly extracted |
| reference spur at I+ | -60.6 dBc | -62.3 dBc | -65.4 dBc | at most -33 dBc | loop | schematic, hp_poly extracted |
| power, buffers included | 10.42 mW | | | at most 24 mW at tt | loop | schematic, hp_poly extracted |
| trim range, Q side full (worse edge) | 4.56 to 4.64 deg | 3.52 to 4.44 deg (not met) | 4.40 to 4.68 deg | at least 4 deg | polyphase | schematic, hp_poly extracted |
| trim range, I side full (worse edge) | -4.21 to -4.76 deg | -3.85 to -4.40 deg (not met) | -4.69 to -5.37 deg | at most -4 deg | polyphase | schematic, hp_poly extracted |
| largest trim step (worse edge) | 0.219 deg | 0.188 deg | 0.266 deg | at most 0.3 deg | polyphase | schematic, hp_poly extracted |
| I/Q error at code 0 (worse edge) | -2.01 to -1.08 deg | -2.10 to 0.82 deg | -1.25 to -0.19 deg | within 3 deg | polyphase | schematic, hp_poly extracted |
| slope at hp_obuf's inputs, smallest | 0.160 V/ns | 0.137 V/ns (not met) | 0.169 V/ns | at least 0.15 V/ns | polyphase | schematic, hp_poly extracted |
| drift after a code change | 0.032 deg (not met) | 0.020 deg (not met) | 0.045 deg (not met) | at most 0.02 deg | polyphase | schematic, hp_poly extracted |
| trim reach of the drawn block alone, the smaller side | 2.09 to 3.08 deg (not met) | 1.91 to 3.47 deg (not met) | 1.44 to 3.56 deg (not met) | at least 4 deg | poly (hp_poly configuration) | extracted |
| I/Q error after trim at the four sampling instants, worse edge, six mismatch samples at each frequency | 0.23 to 0.89 deg | 0.25 to 1.30 deg (not met) | 0.17 to 0.61 deg | at most 1.0 deg | quad | schematic, hp_poly extracted |
| the same before trim (reported) | 1.18 to 12.01 deg | 1.49 to 15.14 deg | 0.86 to 9.63 deg | | quad | schematic, hp_poly extracted |
| I duty cycle less Q duty cycle at the kept codes | -0.248 to +0.247 % (not met) | -0.334 to +0.276 % (not met) | -0.171 to +0.168 % (not met) | within 0.15 % | quad | schematic, hp_poly extracted |
| detector null with mismatch at its own pins | -0.418 to +0.140 deg (not met) | -0.464 to +0.068 deg (not met) | -0.205 to +0.115 deg | within 0.3 deg | quad | schematic, hp_poly extracted |
| duty-mode null with mismatch at its own pins | -0.206 to +0.294 deg (not met) | -0.328 to +0.238 deg (not met) | -0.195 to +0.305 deg (not met) | within 0.1 deg | quad | schematic, hp_poly extracted |
| I/Q search from reset on the transistors against the bench's result, nominal, 0.25 GHz | 0 codes (12 against 12) | | | at most 1 code | quad_closed | schematic, hp_poly extracted |
| I pair's half-period search from reset on the transistors against the bench's result | 1 code (-1 against 0) | | | at most 1 code | quad_closed_half | schematic, hp_poly extracted |
| half-period trim step and reach at 0.3 GHz | 0.223 deg, 24.4 deg | 0.223 deg, 28.0 deg | 0.187 deg, 21.6 deg | at most 0.3 deg, at least 14 deg | obuf | schematic |
| output buffer power per instance | 2.85 mW | | | at most 3 mW | ripple | schematic, hp_poly extracted |
| ring buffer to output edge error, 10 mV of 20 MHz | 2.13 ps (not met) | 5.13 ps (not met) | 1.35 ps | at most 2 ps | ripple | schematic, hp_poly extracted |
| loop bandwidth | 2.01 to 2.30 MHz | 1.50 to 1.72 MHz | 2.27 to 2.53 MHz | 1.4 to 2.6 MHz | model | model |
| phase margin | 61.2 to 62.5 deg | 63.3 to 64.3 deg | 59.8 to 60.6 deg | at least 50 deg | model | model |
| jitter for 10 mV of 20 MHz on vdd | 5.8 to 8.0 ps | 7.5 to 9.1 ps (stretch 8 ps not met) | 5.6 to 8.4 ps (stretch 8 ps not met) | at most 12 ps pp | model | model |
| lock time after band search, all six searches | 10.66 to 11.48 us | 10.74 to 12.02 us | 10.62 to 11.26 us | at most 15 us | model | model |
| random jitter, 10 kHz to 25 MHz, worst N | 6.15 ps | not estimated (not met) | 5.52 ps | at most 10 ps rms | model | estimate |
| model against transistors, 1 ns phase step | 22.7 % (not met) | 7.7 % | 0.6 % | at most 20 % | compare | model and schematic, hp_poly extracted |
| regulator rejection, worst to 20 MHz | 32.6 dB | 31.9 dB | 31.9 dB | at least 30 dB | reg | schematic |
| logic bench: failures, checks run | 0, 141 | | | 0, at least 20 | logic | model |
| reset test: unknown outputs, bits checked | 0, 52 | | | 0, at least 16 | reset | RTL |

The quad bench judges the I/Q error at the four sampling instants: for one edge direction, the largest
deviation from 90 deg of the spacings I+ to Q+, Q+ to I-, I- to Q- and Q- to I+, the worse direction
judged (`doc/quad.rst`). For each mismatch sample it reads the instants and the detector's levels at a
few trim codes on the transistors, finds the comparator's trip in each mode and swap state, runs the
product's three searches (the I pair's half period, the Q pair's, then the I/Q phase) in Icarus against
the thresholds, and reads the kept codes. 52 of the 54 samples meet 1.0 deg.
The two misses, 1.30 and 1.23 deg at ss_hot, 0.3 and 0.25 GHz, sample 4, are I/Q searches clamped at
code -31: the trim's reach at ss_hot on the extracted block falls short of that sample's error (one
more clamp at tt, 0.3 GHz, sample 4 still meets at 0.89 deg). On the schematic, in the CI run of
commit 2372c4f, 52 of 54 met and no search clamped, and the two misses there (1.16 and 1.04 deg) were a
delay of one output of the Q pair on both edges, which the duty mode cannot see (DR39 in
`doc/design_review.rst`). The detector's nulls with mismatch miss in 8 (I/Q) and 50 (duty mode) of the
samples, and the duty difference in 13.

With hp_poly drawn, the extracted block carries 19 to 27 fF on each polyphase node (extraction at commit
17fb8dc) against the 5 fF
that the schematic estimated, which takes 12 to 14 % of the swing at hp_obuf's inputs and about 0.2 deg
of each side's trim reach at ss_hot. That is where trim_down, the slope, the drift and the duty
difference now miss (`doc/layout.rst` has the rows of the schematic and of the extracted block side by
side, and the failure note on the extracted polyphase the attempt on the layout's load). The drawn
block alone misses its trim margin at every point, as the schematic does in the same bench, because
the polyphase's own error at code 0 takes its share of the reach. The model's settling on the phase
step moved one reference cycle with the parameters measured on the extracted chain, which takes the
model against transistors figure over 20 % at tt. Random jitter is an estimate from the noise budget
(`doc/noise.rst`): at ss_hot, N = 6, the budget's own check of the ring's gain fails, so that corner has
none. Every miss stands in `signoff/pending` with its best figure and attempts, and CI prints that list.
Every project row with its figure is in the run's `spec/table.md`.

Outside CI, the reference-loss run (`make refloss`, ff_cold, schematic, with the real logic through
d_cosim) drops `locked` 413 ns after the last reference edge, keeps at least 37 output edges in every
100 ns of the 2 us gap, and locks again 4.54 us after the reference returns with the trim unchanged
(`doc/loop.rst`, run on the former buffer chain). The crossings of the ranges are in
`doc/crossings.rst`, rerun on the new chain for its benches.

The two plots below are `make doc-plots` at commit 695149d (the loop and osc benches at tt, schematic),
and the phase noise by source in `doc/noise.rst` is the noise budget at tt, N = 4, in the CI run of
commit 0983426 on the former chain (estimate, model).

![lock transient at tt](doc/plots/lock_transient_tt.png)
![tuning curves at tt](doc/plots/tuning_curves_tt.png)

## Time

Time of each bench in the CI run of commit 54c81f0 on 8 cores (`bench/run_times.py`, which reads the
time each run printed of itself: ngspice's own time for a deck, the CPU of the script and its simulators
for a command bench), and the whole run:

| bench | runs | minutes |
|---|---|---|
| compare | 3 | 29.2 |
| cp | 3 | 0.8 |
| div | 4 | 6.1 |
| logic | 1 | 0.9 |
| loop | 3 | 33.1 |
| loop_behavioural | 3 | 0.1 |
| model | 3 | 19.9 |
| obuf | 12 | 5.5 |
| osc | 3 | 6.2 |
| pfd | 3 | 3.3 |
| polyphase | 9 | 28.8 |
| qdet | 9 | 29.4 |
| quad | 54 | 129.5 |
| quad_closed | 1 | 16.8 |
| quad_closed_half | 1 | 23.6 |
| reg | 5 | 0.2 |
| reset | 1 | 0.0 |
| ripple | 3 | 5.7 |
| supply | 3 | 4.2 |
| all benches, the closed runs included, faults not counted | | 343.3 |
| the whole `.ci/run`, both configurations and faults included | | 355 CPU-minutes, 58 minutes of wall time |

The hp_poly configuration (DRC, LVS, extraction, its fault and the poly bench, 0.9 CPU-minutes) ran
first, in under a minute.

The run is within the 90 minutes of wall time on 8 cores, with 32 to spare, and 1.8 times the aim of
200 CPU-minutes, so a 2-core machine would need about three hours, past CI's 120 minutes. The quad bench sets it: 54
samples at 1.8 to 3.2 CPU-minutes each (three searches, about 120 periods of the chain, hp_qdet's reads
and six trips of 5 to 10 short runs a sample). Each trip's runs now share one ngspice session, and the
pump-mirror fault is caught by the pump bench's current rows instead of three runs of the model bench,
which took the quad bench from 192 to 129.5 CPU-minutes and the faults from 16 to 5 minutes of
wall time against the CI run of 9f6b2f5 (500 CPU-minutes, 85 minutes); the machine's speed has moved
such totals by up to a fifth between runs of one commit. The samples are fixed by the
specification's six mismatch samples at three corners and three frequencies. The two closed searches
are single runs that start late, because signoff starts the runs in the order of the rows and the
locked rows come first. The reference-loss run (56 CPU-minutes) is kept out of CI.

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
committed file was measured at commit efbdc52, on this release's cells). `make layout` draws hp_poly into `build/layout/hp_poly.gds`, and `make layout-plot` redraws its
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
