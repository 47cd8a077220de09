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

Every figure below comes from a transistor schematic (xschem netlists with junction areas and
estimated wire loads) simulated in ngspice through `signoff`. Nothing is extracted yet and nothing is
from a model. The run is named as configuration, bench and corner.

| figure | value | limit | run | source |
|---|---|---|---|---|
| phase error at the start of the loop run | 3.28 ns | at least 2.5 ns | hubphase, loop, tt | schematic |
| peak phase error held, last 20 reference cycles | 10.0 ps | at most 50 ps | hubphase, loop, tt | schematic |
| frequency error in lock | 41.7 ppm | at most 100 ppm | hubphase, loop, tt | schematic |
| static phase offset (stretch) | 52.6 ps (not met) | at most 30 ps | hubphase, loop, tt | schematic |
| reference spur at I+ | -70.5 dBc | at most -33 dBc | hubphase, loop, tt | schematic |
| power, buffers included | 9.15 mW | at most 24 mW | hubphase, loop, tt | schematic |
| trim range, Q side full, 0.2 / 0.25 / 0.3 GHz | 4.08 / 5.06 / 6.02 deg | at least 4 deg | hubphase, polyphase, tt | schematic |
| trim range, I side full, 0.2 / 0.25 / 0.3 GHz | -4.58 / -5.00 / -5.95 deg | at most -4 deg | hubphase, polyphase, tt | schematic |
| largest trim step, 0.2 / 0.25 / 0.3 GHz | 0.172 / 0.195 / 0.231 deg | at most 0.3 deg | hubphase, polyphase, tt | schematic |
| output range, lowest / highest band edge | 0.180 / 0.608 GHz | at most 0.2 / at least 0.3 GHz | hubphase, osc, tt | schematic |
| least overlap of adjacent bands | 32.7 % | at least 10 % | hubphase, osc, tt | schematic |

The same run covers the block benches (bias and regulators, divider, PFD and pump, detector, supply
ripple), and every project row with its figure is in the run's `spec/table.md`. The figures at ss_hot and
ff_cold, and every row not met yet, are in `signoff/pending`, which CI prints. In short: the loop locks
at ff_cold but not at ss_hot from the typical corner's preset, the bands miss their overlap at ss_hot,
and the trim range, the regulator's supply rejection, the buffer chain's ripple and the detector's null
with mismatch each miss at one corner or more.

![lock transient at tt](doc/plots/lock_transient_tt.png)
![tuning curves at tt](doc/plots/tuning_curves_tt.png)

| CPU time | value | plan |
|---|---|---|
| one loop run at tt (`make loop`) | 7.9 minutes of CPU | 15 minutes |
| the whole CI run (`.ci/run`, 8 cores) | 19.8 minutes wall, 133 minutes of CPU | 30 minutes |

## Use

From a fresh machine with the tools below, in a clone of this repository:

```
make          # netlists every cell into build/, runs the loop at tt and plots it
make test     # the measurement tests, then signoff run on every configuration in signoff/
```

`make loop CORNER=ss_hot` runs the loop at another corner. `.ci/run` is what CI runs: it installs what
is missing and calls `make test`.

The project needs these tools: `signoff`, the sign-off command (the project's sign-off, of which only
`SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means that everything still failing is on
the pending list), ngspice, xschem, the SKY130 PDK under `$PDK_ROOT`, GNU make and Python 3 with NumPy.
The plots need matplotlib.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | the leaf cells, xschem schematics |
| spice/ | the level above, `hubphase_analog.spice` |
| bench/ | ngspice testbenches, with the scripts that compute their figures |
| measure/ | the measurement code those scripts use (edges, lock figures, spectra, bands, I/Q, TIE) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, their cases, and the planted faults |
| doc/ | block notes, the design review, failure notes and plots |
