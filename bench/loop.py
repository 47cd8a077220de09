#!/usr/bin/env python3
"""Whole loop on transistors at one corner: band pick, start placement and lock run."""

import argparse
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.edges import between, crossings  # noqa: E402
from measure.loop import edge_errors, lock_figures  # noqa: E402
from measure.spectrum import spur_dbc  # noqa: E402
from measure.step import step_figures  # noqa: E402
from measure.wave import column, read_wrdata  # noqa: E402
from spicerun import SPICEINIT, Corner, SimulationError, cpu_minutes  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
COUNT_CYCLES = 64
BANDS = 8

# short runs: reset release, the span of fb edges read, and the deck's time step
T_RESET = 5e-9
T_SETTLE = 16e-9
COUNT_STOP = 56e-9
T_STEP = 40e-12

# start of the lock run: feedback this late on the first reference edge
START_LATE = 3.0e-9
START_EDGE = 2
LOCK_CYCLES = 96
WINDOW = 20

# lock voltage search
SLOPE_DELTA = 0.1
VCTRL_LOW, VCTRL_HIGH = 0.4, 1.3
PRESET_TOLERANCE = 5e-3
PRESET_TRIES = 3

# A run started in lock needs a closer preset, or its own pull-in shows in the step response.
STEP_TOLERANCE = 1e-3
STEP_TRIES = 4

def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def reference_source(vdd, edges, stop):
    """A 50 % reference with 100 ps edges rising at the given times, then two kit inverters as from a pad."""
    if edges is None or len(edges) == 0:
        points = [(0.0, 0.0), (stop, 0.0)]
    else:
        points = [(0.0, 0.0)]
        for rise in edges:
            points += [(rise, 0.0), (rise + 100e-12, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + 100e-12, 0.0)]
    text = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return (f"vrefsrc refsrc 0 pwl({text})\n"
            "xrefa refsrc 0 0 vdrv vdrv refb sky130_fd_sc_hd__inv_2\n"
            "xrefb refb 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2\n")


def deck(corner, title, *, n, band, hold, stop, vctrl=None, enable=None, ref_edges=None,
         probes=("ref", "fb", "vctrl", "xdut.ckdiv"), power_from=None, reference=None, controls=None,
         stop_when=None):
    """The whole analog deck with its codes, start and reference; writes wave.dat.

    reference and controls, where given, are netlist lines that replace the reference source and the
    tied controls and codes (a bench that closes the logic around the deck drives them itself), and
    stop_when is an ngspice stop condition that may end the run early.
    """
    vdd = corner.vdd
    lines = [f"hubphase loop, {title}", f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'spice' / 'hubphase_analog.spice'}", ""]

    lines += ["* supplies: the IP on vdd, the bench's own drivers on vdrv",
              f"vdd vdd 0 {vdd}", f"vdrv vdrv 0 {vdd}", f"vhi hi 0 {vdd}", ""]

    lines += ["* reference", reference_source(vdd, ref_edges, stop) if reference is None else reference]

    if controls is not None:
        lines += list(controls) + [""]
    else:
        lines += tied_controls(vdd, n, band, hold, enable)

    lines += ["* device under test",
              "xdut vdd 0 pd en rst_n hold bypass ref n2 n1 n0 b2 b1 b0 ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0",
              "+ di7 di6 di5 di4 di3 di2 di1 di0 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 md1 md0",
              "+ swap strobe i_p q_p i_n q_n fb up dn wide dec vreg_ok vbuf_ok vctrl hubphase_analog", ""]
    lines += ["* load: the ADC's clock inputs"] + [f"cload_{node} {node} 0 50f" for node in ("i_p", "q_p", "i_n", "q_n")]
    lines.append("")

    # The ring's first stage is forced apart so it runs from the first step.
    preset = "v(xdut.o1p)=0 v(xdut.o1n)=0.9"
    if vctrl is not None:
        preset = f"v(vctrl)={vctrl:.6f} " + preset
    # KLU with the default truncation tolerance halves the time of these decks (KLU alone saves about a
    # fifth). The run ends half a step past the stop: ending on a whole number of steps, the band search
    # decks at ss_hot fail on their last time point with a time step too small.
    lines += ["* start", f".ic {preset}", "", ".options klu", f".tran {T_STEP:.3e} {stop + T_STEP / 2:.6e}", ""]

    # Only the probes are kept, which saves the memory and time of every node over a microsecond.
    saved = " ".join(f"v({probe})" for probe in probes) + (" i(vdd)" if power_from is not None else "")
    lines += [".control", f"save {saved}", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    if stop_when is not None:
        lines.append(f"stop when {stop_when}")
    lines.append("run")
    if power_from is not None:
        lines += [f"meas tran idd avg i(vdd) from={power_from:.6e} to={stop:.6e}",
                  f"let power_mw = -1000 * idd * {vdd}", "print power_mw"]
    lines += ["wrdata wave.dat " + " ".join(f"v({probe})" for probe in probes), ".endc", ".end", ""]
    return "\n".join(lines)


def tied_controls(vdd, n, band, hold, enable):
    """The controls and codes, each through 1 kOhm, with the PFD enabled at enable (never if None)."""
    lines = ["* controls and codes"]
    if enable is None:
        lines.append("ren 0 en 1k")
    else:
        lines += [f"venable ensrc 0 pwl(0 0 {enable:.6e} 0 {enable + 100e-12:.6e} {vdd})", "ren ensrc en 1k"]
    lines += [f"vrst rstsrc 0 pwl(0 0 {T_RESET:.6e} 0 {T_RESET + 100e-12:.6e} {vdd})", "rrst rstsrc rst_n 1k"]
    ties = {"pd": 0, "hold": hold, "bypass": 0, "swap": 0, "strobe": 0}
    ties.update({f"n{bit}": level for bit, level in zip((2, 1, 0), bits(n, 3))})
    ties.update({f"b{bit}": level for bit, level in zip((2, 1, 0), bits(band, 3))})
    ties.update({f"ti{bit}": 0 for bit in range(6)})
    ties.update({f"{pair}{bit}": 0 for pair in ("di", "dq") for bit in range(8)})
    ties.update(md1=0, md0=0)
    ties.update({f"tq{bit}": 0 for bit in range(6)})
    for node, level in ties.items():
        lines.append(f"r{node} {'hi' if level else '0'} {node} 1k")
    return lines + [""]


def simulate(folder, name, text, stop):
    """Run one deck in its own folder; return its waves and log. Any error or short result raises."""
    run = pathlib.Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    (run / "deck.spice").write_text(text)
    wave = run / "wave.dat"
    if wave.exists():
        wave.unlink()
    with open(run / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=run, stdout=log, stderr=subprocess.STDOUT).returncode
    output = (run / "ngspice.log").read_text(errors="replace")
    trouble = [line for line in output.splitlines()
               if line.lower().startswith("error") or "aborted" in line.lower() or "timestep too small" in line.lower()]
    if status != 0 or trouble:
        raise SimulationError(f"{run}: ngspice exit {status}; {'; '.join(trouble[:3]) or 'see ngspice.log'}")
    try:
        waves = read_wrdata(wave)
    except MeasureError as error:
        raise SimulationError(str(error)) from None
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{run}: stopped at {waves['time'][-1]:.4g} s of {stop:.4g} s")
    return waves, output


def printed(output, name):
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise SimulationError(f"ngspice printed no {name}")


def rising(waves, name, vdd, after=0.0):
    return between(crossings(waves["time"], column(waves, name), vdd / 2), after)


def fb_frequency(waves, vdd, n):
    """fb frequency: the divider's input after the start transient, over N, once fb is seen to divide by N."""
    ring = rising(waves, "xdut.ckdiv", vdd, T_SETTLE)
    fb = rising(waves, "fb", vdd, T_RESET)
    if ring.size < 5 or fb.size < 2:
        raise SimulationError(f"{ring.size} ring and {fb.size} fb edges: the ring or divider is not running")
    f_ring = (ring.size - 1) / (ring[-1] - ring[0])
    ratio = (fb[-1] - fb[0]) / (fb.size - 1) * f_ring
    if abs(ratio - n) > 0.02 * n:
        raise SimulationError(f"fb divides the ring by {ratio:.3f}, not {n}")
    return f_ring / n


class Loop:
    """The measurements that bring the loop up at one corner and divide ratio."""

    def __init__(self, corner, folder, n):
        self.corner = corner
        self.folder = pathlib.Path(folder)
        self.n = n
        self.counts = {}
        self.vmid = {}

    def count(self, band):
        """fb edges in 64 reference cycles at vmid (hold = 1), from a shorter run scaled to 64 cycles."""
        if band not in self.counts:
            text = deck(self.corner, f"count of band {band} at vmid", n=self.n, band=band, hold=1, stop=COUNT_STOP)
            waves, _ = simulate(self.folder / "search", f"band{band}", text, COUNT_STOP)
            self.counts[band] = fb_frequency(waves, self.corner.vdd, self.n) * COUNT_CYCLES * T_REF
            self.vmid[band] = float(np.mean(between_values(waves, "vctrl", T_SETTLE)))
        return self.counts[band]

    def pick_band(self):
        """The logic's band search on these counts.

        Binary over the three bits, keeping a bit when the count is 64 or more (a higher code is slower),
        which ends at the slowest band still at or above target. That band and the next slower one are
        counted, and the one nearest 64 is kept, the faster one on a tie.
        """
        prefix = 0
        for bit in reversed(range(3)):
            trial = prefix | (1 << bit)
            if self.count(trial) >= COUNT_CYCLES:
                prefix = trial
        candidates = [prefix] + ([prefix + 1] if prefix < BANDS - 1 else [])
        distance = {band: abs(self.count(band) - COUNT_CYCLES) for band in candidates}
        return min(candidates, key=lambda band: (distance[band], band))

    def preset(self, band, tolerance=PRESET_TOLERANCE, tries=PRESET_TRIES):
        """Control voltage for N times the reference, by secant steps from the count at vmid.

        The pump is idle (en = 0, hold = 0), so vctrl stays where it is preset. Returns the voltage and the
        waves of the run at that voltage, whose fb edges place the reference.
        """
        target = F_REF
        points = [(self.vmid[band], self.counts[band] / (COUNT_CYCLES * T_REF))]
        voltage = points[0][0] + (SLOPE_DELTA if points[0][1] < target else -SLOPE_DELTA)
        for attempt in range(tries + 1):
            text = deck(self.corner, f"band {band} free at vctrl {voltage:.3f} V", n=self.n, band=band, hold=0,
                        stop=COUNT_STOP, vctrl=voltage)
            waves, _ = simulate(self.folder / "search", f"preset{attempt}", text, COUNT_STOP)
            points.append((voltage, fb_frequency(waves, self.corner.vdd, self.n)))
            if abs(points[-1][1] / target - 1) < tolerance:
                return voltage, waves
            (v1, f1), (v2, f2) = points[-2], points[-1]
            if f2 == f1:
                raise SimulationError(f"band {band}: fb does not move with vctrl ({v1:.3f} V, {v2:.3f} V)")
            voltage = v2 + (target - f2) * (v2 - v1) / (f2 - f1)
            if not VCTRL_LOW - 0.2 <= voltage <= VCTRL_HIGH + 0.2:
                raise SimulationError(f"band {band}: the lock point {voltage:.3f} V is far outside the control window")
        raise SimulationError(f"band {band}: no preset within {tolerance:.2%} after {tries} secant steps")

    def bring_up(self, tolerance=PRESET_TOLERANCE, tries=PRESET_TRIES):
        """Band, control voltage and the fb edges of the free run there."""
        band = self.pick_band()
        vctrl, waves = self.preset(band, tolerance, tries)
        edges = rising(waves, "fb", self.corner.vdd)
        if edges.size < START_EDGE + 1:
            raise SimulationError(f"only {edges.size} fb edges in the preset run")
        self.band, self.vctrl, self.fb_edges = band, vctrl, edges
        return band, vctrl, edges

    def closed(self, name, ref_edges, stop, probes, power_from=None):
        """The loop closed on the bring-up's band and preset, the PFD enabled 2 ns after the fb edge before the first reference."""
        first = ref_edges[0]
        before = self.fb_edges[self.fb_edges < first - 2e-9]
        if before.size == 0:
            raise SimulationError("no fb edge before the first reference edge to enable the PFD after")
        text = deck(self.corner, f"{name}, N = {self.n}, band {self.band}", n=self.n, band=self.band, hold=0,
                    stop=stop, vctrl=self.vctrl, enable=before[-1] + 2e-9, ref_edges=ref_edges, probes=probes,
                    power_from=power_from)
        return simulate(self.folder, name, text, stop)


def between_values(waves, name, after):
    keep = waves["time"] >= after
    return column(waves, name)[keep]


def lock_run(loop):
    """The loop from the start error, LOCK_CYCLES reference cycles; returns the loop rows."""
    first = loop.fb_edges[START_EDGE] - START_LATE
    stop = first + LOCK_CYCLES * T_REF
    ref_edges = first + np.arange(LOCK_CYCLES + 1) * T_REF
    ref_edges = ref_edges[ref_edges < stop - 1e-9]
    waves, output = loop.closed("lock", ref_edges, stop, ("ref", "fb", "i_p", "vctrl", "up", "dn"),
                                power_from=stop - WINDOW * T_REF)

    vdd = loop.corner.vdd
    time = waves["time"]
    ref = crossings(time, column(waves, "ref"), vdd / 2)
    fb = crossings(time, column(waves, "fb"), vdd / 2)
    out = crossings(time, column(waves, "i_p"), vdd / 2)
    figures = lock_figures(ref, fb, out, loop.n, F_REF, WINDOW)
    figures["spur_dbc"] = spur_dbc(time, column(waves, "i_p"), loop.n * F_REF, F_REF, ref[-1], WINDOW)
    figures["power_mw"] = printed(output, "power_mw")
    return figures


def locked_step(folder, n, step_ns, cycles_before=12, cycles_after=56):
    """The whole deck started in lock, the reference delayed by step_ns from one edge on.

    Returns (time, error): each reference edge's time in s, relative to the first stepped edge, and the
    feedback-minus-reference edge error there in s.
    """
    loop = Loop(Corner(), pathlib.Path(folder) / f"step_n{n}", n)
    loop.bring_up(STEP_TOLERANCE, STEP_TRIES)
    first = loop.fb_edges[START_EDGE]
    total = cycles_before + cycles_after
    ref_edges = first + np.arange(total) * T_REF
    ref_edges[cycles_before:] += step_ns * 1e-9
    stop = ref_edges[-1] + T_REF / 2
    waves, _ = loop.closed("step", ref_edges, stop, ("ref", "fb", "vctrl"))

    vdd = loop.corner.vdd
    ref = crossings(waves["time"], column(waves, "ref"), vdd / 2)
    fb = crossings(waves["time"], column(waves, "fb"), vdd / 2)
    if ref.size != total:
        raise SimulationError(f"{ref.size} reference edges in the step run, {total} placed")
    error = edge_errors(ref, fb)
    return ref - ref[cycles_before], error


def step_main(arguments):
    """The step run alone, with its figures; the compare bench calls locked_step itself."""
    try:
        time, error = locked_step(arguments.folder, arguments.n, arguments.step_ns)
        figures = step_figures(time, error)
    except (SimulationError, MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for when, value in zip(time, error):
        print(f"# edge {when * 1e9:9.2f} ns  error {value * 1e12:9.2f} ps")
    for name, value in figures.items():
        print(f"step_{name.replace('_s', '_ns')} = {value * 1e9:.5g}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--n", type=int, default=int(os.environ.get("SIGNOFF_N", "5")))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--step-ns", type=float, help="run locked_step with this reference step instead")
    arguments = parser.parse_args()

    if arguments.step_ns is not None:
        return step_main(arguments)
    try:
        loop = Loop(Corner(), arguments.folder, arguments.n)
        band, vctrl, _ = loop.bring_up()
        figures = lock_run(loop)
    except (SimulationError, MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    for visited, count in sorted(loop.counts.items()):
        print(f"count_band{visited} = {count:.3f}")
    print(f"band = {band}")
    print(f"vctrl_start_v = {vctrl:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
