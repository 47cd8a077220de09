# hubphase

hubphase is a four-phase sampling-clock PLL for a four-way time-interleaved 8-bit ADC, on SKY130. It
locks a differential current-starved ring at 0.2, 0.25 or 0.3 GHz to a 50 MHz reference (N = 4, 5, 6).
An RC polyphase filter splits the ring into differential I and Q, and two buffers turn them into the
four CMOS phases I+, Q+, I- and Q- at 90 degree steps. Each polyphase output reaches its load through a
series capacitor with a 5-bit bank, so the I/Q error can be trimmed either way, and a quadrature detector
tells the calibration logic which way to go.

This is release 0.2. Every analog block is a transistor schematic, the loop locks on transistors at every
corner, and synthesisable logic in `rtl/` starts, searches, locks and trims it. A real-number model of
every block in `model/` wraps that logic and gives the loop's bandwidth, margin, lock time and supply
jitter from parameters measured on the transistors at each corner. The drawn polyphase filter comes in
release 0.3, the modes, the logic's flow and the datasheet in release 1.0.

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

The blocks, their ports and levels are in `doc/blocks.rst`, and the review findings with their fixes in
`doc/design_review.rst`. Design failures met on the way, with their causes and fixes, are in
`doc/failures/`.

## Results

Every figure below comes from the CI run of this release (`signoff run signoff/hubphase.toml` in a clean
clone). Figures marked schematic are transistor schematics (xschem netlists with junction areas and
estimated wire loads) simulated in ngspice; figures marked model come from the real-number model on
parameters that the `model` bench measured on those schematics at the same corner. Nothing is extracted
yet. The run is named by its bench; a range covers the frequencies or divide ratios of that bench.

| figure | tt | ss_hot | ff_cold | limit | bench | source |
|---|---|---|---|---|---|---|
| lowest frequency of any band | 0.153 GHz | 0.151 GHz | 0.163 GHz | at most 0.2 GHz | osc | schematic |
| highest frequency of any band | 0.352 GHz | 0.335 GHz | 0.384 GHz | at least 0.3 GHz | osc | schematic |
| least overlap of adjacent bands | 75.3 % | 59.3 % | 83.3 % | at least 10 % | osc | schematic |
| control voltage of the lock points | 0.76 to 0.90 V | 0.82 to 0.89 V | 0.77 to 0.91 V | 0.5 to 1.1 V | osc | schematic |
| frequency pushing, worst lock point | 0.054 %/% | 0.074 %/% | 0.051 %/% | at most 0.1 %/% | supply | schematic |
| phase error at the start of the loop run | 2.86 ns | 2.84 ns | 2.88 ns | at least 2.5 ns | loop | schematic |
| peak phase error held, last 20 reference cycles | 6.1 ps | 15.3 ps | 3.4 ps | at most 50 ps | loop | schematic |
| frequency error in lock | 29.7 ppm | 69.9 ppm | 22.4 ppm | at most 100 ppm | loop | schematic |
| static phase offset (stretch) | 16.8 ps | 0.2 ps | 18.9 ps | at most 30 ps | loop | schematic |
| reference spur at I+ | -63.3 dBc | -61.4 dBc | -64.1 dBc | at most -33 dBc | loop | schematic |
| power, buffers included | 9.42 mW | | | at most 24 mW at tt | loop | schematic |
| trim range, Q side full (worse edge) | 5.16 to 5.84 deg | 5.59 to 5.68 deg | 4.52 to 5.42 deg | at least 4 deg | polyphase | schematic |
| trim range, I side full (worse edge) | -5.26 to -5.82 deg | -5.64 to -6.04 deg | -5.05 to -5.52 deg | at most -4 deg | polyphase | schematic |
| largest trim step (worse edge) | 0.225 deg | 0.228 deg | 0.216 deg | at most 0.3 deg | polyphase | schematic |
| I/Q error at code 0 (worse edge) | -0.99 to 0.12 deg | -0.65 to 0.82 deg | -0.95 to 0.66 deg | within 3 deg | polyphase | schematic |
| I/Q error after trim, with mismatch | not run in CI | not run in CI | not run in CI | at most 1.0 deg | quad sweep | schematic |
| loop bandwidth | 1.72 to 1.95 MHz | 1.38 to 1.62 MHz (not met) | 2.08 to 2.28 MHz | 1.4 to 2.6 MHz | model | model |
| phase margin | 62.0 to 62.8 deg | 63.0 to 64.0 deg | 60.2 to 60.7 deg | at least 50 deg | model | model |
| jitter for 10 mV of 20 MHz on vdd | 3.6 to 4.7 ps | 6.6 to 6.8 ps | 5.4 to 7.0 ps | at most 12 ps pp | model | model |
| lock time after band search | 3.88 to 4.22 us | 3.98 to 5.34 us | 3.84 to 4.18 us | at most 15 us | model | model |
| random jitter, 10 kHz to 25 MHz | not estimated | not estimated | not estimated | at most 10 ps rms | model | estimate |
| model against transistors, 1 ns phase step | 6.7 % | 13.8 % | not finished in 60 minutes | at most 20 % | compare | model and schematic |
| regulator rejection, worst to 20 MHz | 32.6 dB | 31.9 dB | 31.9 dB | at least 30 dB | reg | schematic |
| detector null with mismatch, six samples at 0.25 GHz | -0.33 deg (not met) | | | within 0.3 deg | qdet | schematic |
| ring buffer to output edge error, 10 mV of 20 MHz | 4.16 ps (not met) | 5.27 ps (not met) | 2.71 ps (not met) | at most 2 ps | ripple | schematic |
| logic bench: failures, checks run | 0, 103 | | | 0, at least 20 | logic | model |
| reset test: unknown outputs, bits checked | 0, 34 | | | 0, at least 16 | reset | RTL |

The I/Q error after trim needs the quad bench with the product's SAR at six mismatch samples for every
corner and frequency. A sample costs about 15 CPU-minutes on the schematic, so the sweep (about 14
CPU-hours) is `make quad`, outside CI, and its one run so far (0.375 deg at tt, 0.25 GHz, no mismatch, on
release 0.1's buffers) is in `doc/quad.rst`. The noise budget's own check of the ring's gain fails on the
redesigned ring, so random jitter is not estimated in this release (the failure note on the noise budget
and the new ring has the details, and `doc/noise.rst` the estimate on release 0.1's ring). Every miss
stands in `signoff/pending` with its best figure and attempts, and CI prints that list. Every project row
with its figure is in the run's `spec/table.md`.

![lock transient at tt](doc/plots/lock_transient_tt.png)
![tuning curves at tt](doc/plots/tuning_curves_tt.png)

## Time

Time spent in each bench of the CI run of this release on 8 cores (`bench/run_times.py`: wall time of
each run folder with one run per core, which stands for its CPU time), and the whole run:

| bench | runs | minutes |
|---|---|---|
| loop | 3 | 200.5 |
| compare | 3 | 122.8 |
| qdet | 15 | 104.8 |
| polyphase | 9 | 80.9 |
| div | 4 | 24.4 |
| osc | 3 | 18.1 |
| model | 3 | 16.3 |
| ripple | 3 | 15.5 |
| supply | 3 | 13.3 |
| pfd | 3 | 11.3 |
| cp, obuf, logic, reg, loop_behavioural, reset | 22 | 9.8 |
| all benches, faults not counted | | 617.8 |
| the whole `.ci/run` | | 103 minutes of wall time |

This is over both aims, 200 CPU-minutes and 90 minutes of wall time on 8 cores, though within CI's 120
minutes on this machine. The whole-deck transistor runs set it: a loop run at one corner costs 58 to 72
minutes on the loaded machine (96 reference cycles, which its settling needs) and a compare run about
as much, and the ff_cold compare run did not finish within its 60 minutes. A 2-core machine would not
finish this run in 120 minutes. The quad sweep is kept out of CI for the same reason.

## Use

From a fresh machine with the tools below, in a clone of this repository:

```
make          # installs the Python packages it needs, netlists every cell, runs the loop at tt and plots it
make test     # the unit tests, then signoff run on every configuration in signoff/
```

`make loop CORNER=ss_hot` runs the loop at another corner, and `make quad CORNER=tt` the quadrature sweep
at one corner. `.ci/run` is what CI runs: it installs what is missing and calls `make test`.

The project needs these tools: `signoff`, the sign-off command (the project's sign-off, of which only
`SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means that everything still failing is on
the pending list), ngspice, xschem, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, GNU make and
Python 3 with NumPy. The plots need matplotlib, which `make` installs.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | the leaf cells, xschem schematics |
| spice/ | the level above, `hubphase_analog.spice` |
| rtl/ | the logic, synthesisable SystemVerilog (`doc/logic.rst`) |
| model/ | the real-number model of every block, its testbenches and nominal parameters, and the noise budget (`doc/model.rst`, `doc/noise.rst`) |
| bench/ | ngspice testbenches and bench scripts, the logic and reset benches, with the scripts that compute their figures |
| measure/ | the measurement code those scripts use (edges, lock figures, spectra, bands, I/Q, TIE, steps, noise) |
| signoff/ | the sign-off configuration, the locked limits, the pending list, and the quadrature sweep's configuration in `sweeps/` |
| tests/ | unit tests of the measurement code, their cases, and the planted faults |
| doc/ | block notes, the design review, the crossings run, failure notes and plots |
