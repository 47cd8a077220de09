#!/usr/bin/env python3
"""Quad bench: hp_ringbuf, hp_poly, both hp_obuf and hp_qdet with mismatch, trimmed by the product's SAR."""

import argparse
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.iq import duty_difference_pct, iq_edge_errors, sampling_error, sampling_instants, worse_edge_deg  # noqa: E402
from measure.quad import (centred_ripple, code_pins, edge_shift, predicted_threshold, read_search_log,  # noqa: E402
                          settled_levels, threshold_code, trip_level, window_mean)
from measure.edges import crossings  # noqa: E402
from measure.wave import column, read_wrdata  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SPICEINIT, SimulationError  # noqa: E402

T_REF = 20e-9
T_REF_FIRST = 2e-9
STEPS_PER_PERIOD = 200
RELTOL = 1e-4
EDGE = 100e-12
OUTPUTS = ("i_p", "i_n", "q_p", "q_n")
AVERAGES = ("fa", "va", "fb", "vb")
OBUF_BIAS = ("nbf", "ncasf")

# Pins that the logic drives, in the order of the SAR's output vector. Each reaches the analog pin
# through a kit buffer, from a pulse source in the step runs or from the SAR in the closed run.
PINS = ["swap", "strobe"] + [f"ti{bit}" for bit in range(4, -1, -1)] + [f"tq{bit}" for bit in range(4, -1, -1)]

# code steps: periods to settle after a code change, then periods read in each swap state
# the chain's own start (the polyphase's coupling capacitors and the obuf's levels) settles with
# about 12 ns, and the detector's averages need about 10 periods after its power-down ends
START_TIME = 50e-9
SETTLE_PERIODS = 3
SWAP_SETTLE_PERIODS = 1
READ_PERIODS = 3
# hp_qdet is held in power-down while the chain starts, because the gates' first edges would kick
# its averages by tens of millivolts
DETECTOR_ON_PERIODS = 2
COARSE_CODES = (0, 16)
COARSE_PLAN = [(0, (0, 1)), (16, (0,))]

# the averages' common level at the start, share of vdd, near where they settle at tt
COMMON_SHARE = 0.39

# trip runs: the strobe reaches the comparator this long after a reference edge, as the SAR's does
STROBE_DELAY = 0.35e-9
TRIP_STROBE = 0.2e-9
TRIP_DECIDE = 1.6e-9
TRIP_SPAN = 0.008
TRIP_CHECK_SPAN = 0.001
TRIP_RESOLUTION = 0.25e-3
TRIP_WIDENINGS = 2
TRIP_MOST_RUNS = 12

CLOSED_CYCLES = 130


class Corner(spicerun.Corner):
    """The corner with the frequency of the run."""

    def __init__(self):
        super().__init__()
        try:
            self.fvco = float(os.environ["SIGNOFF_FVCO_GHZ"]) * 1e9
        except KeyError as error:
            raise SimulationError(f"{error.args[0]} is not set; run through signoff") from None
        except ValueError as error:
            raise SimulationError(f"unreadable corner setting: {error}") from None
        self.period = 1 / self.fvco
        self.n = int(round(T_REF / self.period))
        if abs(self.n * self.period - T_REF) > 1e-3 * T_REF:
            raise SimulationError(f"{self.fvco / 1e9:g} GHz is not a whole multiple of the 50 MHz reference")


def kit_cells(netlist, names, folder):
    """The kit's standard cells that the bench uses and the netlist lacks, copied into one file."""
    present = set()
    for line in pathlib.Path(netlist).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            present.add(words[1])
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    wanted = [name for name in names if name not in present]
    found, keep = {}, None
    for line in library.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in wanted:
            keep = words[1]
            found[keep] = []
        if keep:
            found[keep].append(line)
            if words and words[0].lower() == ".ends":
                keep = None
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SimulationError(f"{library} lacks {', '.join(missing)}")
    path = pathlib.Path(folder) / "kit_cells.spice"
    path.write_text("* from the kit's sky130_fd_sc_hd library\n" + "\n".join("\n".join(found[name]) for name in wanted) + "\n")
    return path


KIT_CELLS = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"]


def start_periods(corner):
    """Whole periods that cover START_TIME, and at least 12."""
    return max(12, int(np.ceil(START_TIME / corner.period - 1e-9)))


def pin_levels(code, swap=0):
    """Level (0 or 1) of every logic pin for a code and swap state, strobe low."""
    levels = code_pins(code)
    levels.update(swap=swap, strobe=0)
    return levels


def held(code, swap=0):
    """Drive that holds every logic pin at one code and swap state for a whole run."""
    return {pin: [(0.0, level)] for pin, level in pin_levels(code, swap).items()}


def average_presets(common, difference):
    """Presets of both poles of hp_qdet's two averages for a common level and a difference."""
    return {f"xqdet.{node}": common + sign * difference / 2
            for node, sign in (("fa", 1), ("va", 1), ("fb", -1), ("vb", -1))}


def pwl(points, vdd):
    """PWL source text from [(time, level 0 or 1)], each change an EDGE-long ramp."""
    words = ["0", f"{vdd * points[0][1]:.4g}"]
    level = points[0][1]
    for time, new in points[1:]:
        if new == level:
            continue
        words += [f"{time:.9e}", f"{vdd * level:.4g}", f"{time + EDGE:.9e}", f"{vdd * new:.4g}"]
        level = new
    return "pwl(" + " ".join(words) + ")"


def deck(corner, title, drive, ic, stop, probes, skew_f=0.0, detector_on=0.0):
    """One run of a sample. Every run has the same devices in the same order, so the same mismatch;
    only the sources on the logic pins, the presets and the length differ. drive is {pin: pwl points}
    for the step and trip runs, or None for the SAR through d_cosim."""
    vdd, period = corner.vdd, corner.period
    lines = [f"hubphase quad, {title}", f".include {corner.header}", f".include {corner.netlist}",
             f".include {corner.kit_cells}", ""]

    lines += ["* supplies: the IP on vdd, the bench's drivers on vdrv",
              f"vdd vdd 0 {vdd}", f"vdrv vdrv 0 {vdd}", "rpd 0 pd 1k",
              f"vpd_det pd_det_src 0 {pwl([(0.0, 1 if detector_on > 0 else 0), (detector_on, 0)], vdd)}",
              "rpd_det pd_det_src pd_det 1k",
              "xbias vdd 0 pd ib_cp ib_buf ib_det vref_reg vmid hp_bias",
              "xregbuf vdd 0 pd vref_reg vbuf vbuf_ok hp_reg",
              "* ib_cp sinks into hp_cp's bias diode",
              "xdcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2", ""]

    # The phases start 30 deg into the cycle, where ckp and ckn both sit at mid-rail, so the polyphase
    # starts near its mean levels.
    lines.append("* stimulus: six ring phases 60 deg apart, 0 to 0.9 V, through the ring stage's output resistance")
    edge = 80e-12
    phases = {"o3p": (True, 5), "o1n": (False, 1), "o2p": (False, 3), "o3n": (False, 5), "o1p": (True, 1), "o2n": (True, 3)}
    for node, (high_first, twelfths) in phases.items():
        first, second = (0.9, 0) if high_first else (0, 0.9)
        lines += [f"v{node} {node}_src 0 pulse({first} {second} {twelfths * period / 12:.9e} {edge:.3e} {edge:.3e} "
                  f"{period / 2 - edge:.9e} {period:.9e})", f"r{node} {node}_src {node} 1k"]
    lines += ["rbypass 0 bypass 1k", "rrefin 0 refin 1k",
              "xringbuf vdd vbuf 0 bypass refin o1p o1n o2p o2n o3p o3n ckp ckn ckdiv hp_ringbuf",
              "* load: hp_div's clock input", "cdiv ckdiv 0 15f", ""]

    lines += ["* device under test",
              "xpoly 0 ckp ckn vmid ti4 ti3 ti2 ti1 ti0 tq4 tq3 tq2 tq1 tq0 poly_ip poly_in poly_qp poly_qn hp_poly",
              "xobufi vdd 0 pd ib_buf vref_reg poly_ip poly_in 0 0 0 0 0 0 0 0 i_p i_n hp_obuf",
              "xobufq vdd 0 pd ib_buf vref_reg poly_qp poly_qn 0 0 0 0 0 0 0 0 q_p q_n hp_obuf",
              "xqdet vdd 0 pd_det ib_det i_p i_n q_p q_n swap strobe 0 0 dec hp_qdet", ""]
    lines += ["* load: the ADC's clock inputs"] + [f"cadc_{node} {node} 0 50f" for node in OUTPUTS]
    lines += ["* Q- alone delayed by extra load", f"cskew q_n 0 {skew_f:.4e}", ""]

    lines += ["* reference: 50 MHz, 100 ps edges, two kit inverters as from a pad",
              f"vrefsrc refsrc 0 pulse(0 {vdd} {T_REF_FIRST:.3e} 100p 100p {T_REF / 2 - 100e-12:.9e} {T_REF:.9e})",
              "xrefa refsrc 0 0 vdrv vdrv refb sky130_fd_sc_hd__inv_2",
              "xrefb refb 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2", ""]

    lines += ["* logic pins through kit buffers, as the logic's own cells drive them",
              "xdecin dec 0 0 vdd vdd dec_in sky130_fd_sc_hd__buf_1"]
    for pin in PINS:
        strength = "buf_2" if pin in ("swap", "strobe") else "buf_1"
        lines.append(f"xdrv_{pin} {pin}_b 0 0 vdd vdd {pin} sky130_fd_sc_hd__{strength}")
    closed = isinstance(drive, str)
    if closed:
        # Bridges carry the logic levels only; the kit buffers drive the pins.
        digital = " ".join(f"{pin}_d" for pin in PINS)
        bridged = " ".join(f"{pin}_b" for pin in PINS)
        lines += ["* trim SAR, the product's RTL in a bench wrapper, through d_cosim",
                  f".model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
                  f".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p",
                  ".model sar d_cosim simulation=\"ivlng\" sim_args=[\"quad_sar.vvp\"]",
                  "aref [ref] [ref_d] bridge_in",
                  "adec [dec_in] [dec_d] bridge_in",
                  f"asar [ref_d dec_d] [{digital} done_d fail_d] sar",
                  f"aout [{digital} done_d fail_d] [{bridged} done fail] bridge_out",
                  "rdone done 0 1meg", "rfail fail 0 1meg"]
    else:
        lines += [f"v{pin}_b {pin}_b 0 {pwl(drive[pin], vdd)}" for pin in PINS]
    lines.append("")

    if ic:
        lines += ["* presets", ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in ic.items()), ""]

    # 200 steps a period, with the qdet bench's tighter reltol for the averages
    step = f"{period / STEPS_PER_PERIOD:.4e}"
    lines += ["* analysis", f".options method=trap reltol={RELTOL}", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=12"]
    if closed:
        half = f"{vdd / 2:.4f}"
        tail = (start_periods(corner) + READ_PERIODS) * period if drive == "done" else 1e-9
        lines += [f"stop when v({drive}) > {half}", f"tran {step} {stop:.9e} 0 {step}", "delete all",
                  f"let tend = time[length(time)-1] + {tail:.9e}", "stop when time > $&tend", "resume"]
    else:
        lines.append(f"tran {step} {stop:.9e} 0 {step}")
    lines += ["wrdata wave.dat " + " ".join(f"v({probe})" for probe in probes), ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, name, text, files=()):
    """Run one deck in its own folder; return its waves."""
    run = pathlib.Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    (run / "deck.spice").write_text(text)
    for path in files:
        shutil.copy(path, run / pathlib.Path(path).name)
    if (run / "wave.dat").exists():
        (run / "wave.dat").unlink()
    with open(run / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=run, stdout=log, stderr=subprocess.STDOUT).returncode
    output = (run / "ngspice.log").read_text(errors="replace")
    trouble = [line for line in output.splitlines()
               if line.lower().startswith("error") or "aborted" in line.lower() or "timestep too small" in line.lower()
               or "fatal" in line.lower()]
    if status != 0 or trouble:
        raise SimulationError(f"{run}: ngspice exit {status}; {'; '.join(trouble[:3]) or 'see ngspice.log'}")
    try:
        return read_wrdata(run / "wave.dat")
    except MeasureError as error:
        raise SimulationError(str(error)) from None


class Steps:
    """Back-to-back reads in one run, from [(code, swap states)]. Each code settles, then is read in
    each of its swap states in turn, the detector settling for a period after each swap change."""

    def __init__(self, corner, plan):
        period = corner.period
        self.plan = list(plan)
        self.reads = {}
        points = {pin: [] for pin in PINS}
        time = 0.0
        for index, (code, swaps) in enumerate(self.plan):
            levels = pin_levels(code, swaps[0])
            for pin in PINS:
                points[pin].append((time, levels[pin]))
            time += (start_periods(corner) if index == 0 else SETTLE_PERIODS) * period
            for order, swap in enumerate(swaps):
                if order:
                    points["swap"].append((time, swap))
                    time += SWAP_SETTLE_PERIODS * period
                self.reads[code, swap] = (time, time + READ_PERIODS * period)
                time += READ_PERIODS * period
        self.drive = points
        self.stop = time

    def title(self):
        return "; ".join(f"code {code} swap {'/'.join(str(swap) for swap in swaps)}" for code, swaps in self.plan)


class Sample:
    """The runs of one mismatch sample at one corner and frequency."""

    def __init__(self, corner, folder, skew_f=0.0, prefix=""):
        self.corner = corner
        self.folder = pathlib.Path(folder)
        self.skew_f = skew_f
        self.prefix = prefix
        self.bias = {}
        self.runs = 0

    def run(self, name, title, drive, stop, ic=None, probes=(), files=(), detector_on=None):
        presets = dict(self.bias)
        presets.update(ic or {})
        if detector_on is None:
            detector_on = DETECTOR_ON_PERIODS * self.corner.period
        text = deck(self.corner, title, drive, presets, stop, list(OUTPUTS) + list(probes), self.skew_f, detector_on)
        self.runs += 1
        return simulate(self.folder, self.prefix + name, text, files)

    def strobe_times(self, start, stop):
        """Instants in [start, stop) at the phase where the SAR's strobe reaches the comparator."""
        period = self.corner.period
        phase = (T_REF_FIRST + STROBE_DELAY) % period
        first = phase + period * np.ceil((start - phase) / period)
        return np.arange(first, stop - 1e-15, period)

    # obuf bias
    def settle_bias(self):
        """Presets that start the obuf tail bias on its settled level.

        The filtered gates nbf and ncasf settle at their operating point, but the first edges kick
        them by up to 8 mV through the tails' gate capacitance, and the kick decays with a time
        constant of about 0.4 us. A short run at code 0 measures the kick, and every later run starts
        the gates that far below their operating point, so the kick lands them where they settle."""
        period = self.corner.period
        stop = 4 * period
        drive = held(0)
        probes = [f"xobuf{side}.{node}" for side in "iq" for node in OBUF_BIAS]
        waves = self.run("bias", "obuf bias kick at code 0", drive, stop, probes=probes)
        time = waves["time"]
        for probe in probes:
            wave = column(waves, probe)
            kick = window_mean(time, wave, stop - period, stop) - wave[0]
            self.bias[probe] = wave[0] - kick

    # code steps
    def steps(self, name, plan, preset, loading=None):
        """At each code and swap state of the plan: the four instants, the level that the averages'
        difference settles to and the ripple of the preamplifier's output at the strobe's phase.

        The averages start from preset ({"common": V, "difference": V}). Their settled levels come
        from whole-period means of the gates and first poles (settled_levels); the loading of the
        gates by the poles is fitted here unless it is given ({"difference": ratio, "common": ratio})."""
        plan = Steps(self.corner, plan)
        probes = [f"xqdet.{node}" for node in ("ga", "gb", "fa", "fb", "pa", "pb")]
        waves = self.run(name, plan.title(), plan.drive, plan.stop,
                         ic=average_presets(preset["common"], preset["difference"]), probes=probes)
        time = waves["time"]
        period = self.corner.period
        ga, gb = column(waves, "xqdet.ga"), column(waves, "xqdet.gb")
        fa, fb = column(waves, "xqdet.fa"), column(waves, "xqdet.fb")
        preamp = column(waves, "xqdet.pa") - column(waves, "xqdet.pb")

        def period_means(wave, start, stop):
            count = int(round((stop - start) / period))
            return np.array([window_mean(time, wave, start + index * period, start + (index + 1) * period)
                             for index in range(count)])

        keys = list(plan.reads)
        segments = {"difference": [], "common": []}
        for key in keys:
            start, stop = plan.reads[key]
            segments["difference"].append((period_means(ga - gb, start, stop), period_means(fa - fb, start, stop)))
            segments["common"].append((period_means((ga + gb) / 2, start, stop), period_means((fa + fb) / 2, start, stop)))
        levels, loadings = {}, {}
        for part in ("difference", "common"):
            levels[part], loadings[part] = settled_levels(segments[part], None if loading is None else loading[part])

        result = {}
        for index, (code, swap) in enumerate(keys):
            start, stop = plan.reads[code, swap]
            entry = {"settled": levels["difference"][index], "common": levels["common"][index]}
            ripples = [centred_ripple(time, preamp, at, period)
                       for at in self.strobe_times(start + period / 2, stop - period / 2)]
            if not ripples:
                raise SimulationError(f"no strobe instant inside the read of code {code}, swap {swap}")
            entry["preamp_ripple"] = float(np.mean(ripples))
            entry.update(output_figures(waves, start, stop, self.corner.vdd))
            result[code, swap] = entry
        return result, loadings

    # comparator trip
    def trip(self, code, swap, settled, guess, span):
        """Difference of the averages where dec changes, by short runs at one code and swap state with
        the averages preset and one strobe at the start. The strobe comes before the gates' start-up
        reaches the second pole, so the comparator decides on the preset difference. The bracket
        starts at guess +- span and widens while both ends agree, then halves until it is
        TRIP_RESOLUTION wide. Each run also gives the preamplifier's output, whose slope against
        the difference is its gain."""
        drive = held(code, swap)
        drive["strobe"] = [(0.0, 0), (TRIP_STROBE, 1)]
        stop = TRIP_STROBE + TRIP_DECIDE
        probes = ["xqdet.va", "xqdet.vb", "xqdet.pa", "xqdet.pb", "strobe", "dec"]
        points = []

        def read(trial):
            waves = self.run(f"trip{swap}_{len(points)}", f"trip at code {code}, swap {swap}, trial "
                             f"{trial * 1e3:.3f} mV", drive, stop, ic=average_presets(settled["common"], trial),
                             probes=probes, detector_on=0.0)
            time = waves["time"]
            rises = crossings(time, column(waves, "strobe"), self.corner.vdd / 2, "rise")
            if rises.size != 1:
                raise SimulationError(f"the trip run's strobe rose {rises.size} times")
            difference = float(np.interp(rises[0], time, column(waves, "xqdet.va") - column(waves, "xqdet.vb")))
            preamp = float(np.interp(rises[0], time, column(waves, "xqdet.pa") - column(waves, "xqdet.pb")))
            dec = column(waves, "dec")[-1] / self.corner.vdd
            if 0.2 < dec < 0.8:
                raise SimulationError(f"dec sits at {dec:.2f} of vdd {TRIP_DECIDE * 1e9:g} ns after the trip run's strobe")
            points.append((difference, int(dec > 0.5), trial, preamp))
            return points[-1][1]

        low, high = guess - span, guess + span
        low_dec, high_dec = read(low), read(high)
        for _ in range(TRIP_WIDENINGS):
            if low_dec != high_dec:
                break
            # both ends agree: three times the span, and the bracket kept on the side that changed
            inner_low, inner_high, same = low, high, low_dec
            span *= 3
            low, high = guess - span, guess + span
            low_dec, high_dec = read(low), read(high)
            if low_dec != same:
                high, high_dec = inner_low, same
            elif high_dec != same:
                low, low_dec = inner_high, same
        if low_dec == high_dec:
            raise SimulationError(f"dec is {low_dec} from {low * 1e3:.2f} to {high * 1e3:.2f} mV, so no trip was bracketed")
        while high - low > TRIP_RESOLUTION:
            if len(points) >= TRIP_MOST_RUNS:
                raise SimulationError(f"the trip is still {(high - low) * 1e3:.2f} mV wide after {len(points)} runs")
            middle = (low + high) / 2
            if read(middle) == low_dec:
                low = middle
            else:
                high = middle
        trip, polarity, width = trip_level([(difference, dec) for difference, dec, _, _ in points])
        if polarity != high_dec:
            raise SimulationError(f"dec is {high_dec} at the high end but {polarity} above the measured trip")
        gain = float(np.polyfit([point[0] for point in points], [point[3] for point in points], 1)[0])
        if not abs(gain) > 1:
            raise SimulationError(f"the preamplifier's gain reads {gain:.3g}")
        return {"trip": trip, "polarity": polarity, "width": width, "runs": len(points), "gain": gain}

    # searches
    def search(self, thresholds):
        """The product's SAR in Icarus against the measured thresholds; its log."""
        run = self.folder / (self.prefix + "search")
        run.mkdir(parents=True, exist_ok=True)
        arguments = [f"+threshold{swap}={thresholds[swap]:.6f}" for swap in (0, 1)]
        result = subprocess.run(["vvp", "-n", str(self.folder / "quad_search.vvp")] + arguments, cwd=run,
                                capture_output=True, text=True, timeout=120)
        if result.returncode != 0 or "fatal" in result.stdout.lower():
            raise SimulationError(f"quad_search failed: {(result.stdout + result.stderr).strip()[-300:]}")
        try:
            return read_search_log(run / "quad_search.log")
        except MeasureError as error:
            raise SimulationError(str(error)) from None

    def at_code(self, name, code):
        """The outputs at one code after the start's settling: sampling instants, pair means, duty."""
        period = self.corner.period
        stop = (start_periods(self.corner) + READ_PERIODS) * period
        waves = self.run(name, f"code {code}", held(code), stop)
        return output_figures(waves, stop - READ_PERIODS * period, stop, self.corner.vdd)

    def closed(self, searches):
        """Searches from reset on the reference and the real detector through d_cosim: the first
        search alone, ending when swap rises, or both, then the start's settling and a read at the
        kept code."""
        files = [self.folder / "quad_sar.vvp"]
        ending = "swap" if searches == 1 else "done"
        waves = self.run("closed", f"{'the first search' if searches == 1 else 'both searches'} from reset",
                         ending, CLOSED_CYCLES * T_REF, files=files)
        try:
            log = read_search_log(self.folder / (self.prefix + "closed") / "quad_search.log", searches)
        except MeasureError as error:
            raise SimulationError(str(error)) from None
        if searches == 1:
            return log, None
        stop = waves["time"][-1]
        return log, output_figures(waves, stop - READ_PERIODS * self.corner.period, stop, self.corner.vdd)


def output_figures(waves, start, stop, vdd):
    time = waves["time"]
    keep = (time >= start - 1e-15) & (time <= stop + 1e-15)
    outputs = [column(waves, node)[keep] for node in OUTPUTS]
    return {"instants": sampling_instants(time[keep], *outputs, vdd / 2),
            "pair_mean": iq_edge_errors(time[keep], *outputs, vdd / 2),
            "duty": duty_difference_pct(time[keep], *outputs, vdd / 2)}


def note(text):
    print(f"quad: {text}", file=sys.stderr, flush=True)


def fine_plan(thresholds):
    """Reads that bracket each predicted threshold in its own swap state: the codes below and above
    it, and the next one out where the prediction lies within a quarter code of either."""
    wanted = {}
    for swap, value in enumerate(thresholds):
        below = int(np.floor(value))
        codes = {below, below + 1}
        if value - below < 0.25:
            codes.add(below - 1)
        if value - below > 0.75:
            codes.add(below + 2)
        for code in codes:
            if -31 <= code <= 31:
                wanted.setdefault(code, set()).add(swap)
    return [(code, tuple(sorted(wanted[code]))) for code in sorted(wanted)]


def level(read, gain=None):
    """What the comparator sees at a code once the averages have settled, as a difference of the
    averages: their settled difference, and the preamplifier's ripple at the strobe referred back
    through its gain (left out for the first prediction, before the gain is known)."""
    return read["settled"] + (read["preamp_ripple"] / gain if gain else 0.0)


def thresholds_from(reads, trips):
    """Threshold code of each swap state from the reads at the fine codes."""
    result = {}
    for swap in (0, 1):
        codes = sorted(code for code, state in reads if state == swap)
        levels = [level(reads[code, swap], trips[swap]["gain"]) for code in codes]
        result[swap] = threshold_code(codes, levels, trips[swap]["trip"])
    return result


def predictions(coarse, trips=None):
    """Predicted threshold of each swap state from the coarse reads. Swap 1 is read at code 0 alone:
    exchanging the gates' inputs turns the level's slope over, so its curve is swap 0's, mirrored
    through its own level at code 0."""
    gains = {swap: (trips[swap]["gain"] if trips else None) for swap in (0, 1)}
    trip = {swap: (trips[swap]["trip"] if trips else 0.0) for swap in (0, 1)}
    levels = [level(coarse[code, 0], gains[0]) for code in COARSE_CODES]
    swapped = level(coarse[0, 1], gains[1])
    return [predicted_threshold(COARSE_CODES, levels, trip[0]),
            predicted_threshold(COARSE_CODES, levels, levels[0] + swapped - trip[1])]


def run_sample(corner, folder, skew_f):
    """Every run of one sample; what the figures need."""
    sample = Sample(corner, folder, skew_f)
    sample.settle_bias()

    # coarse codes and the predicted thresholds for a comparator with no offset
    start = {"common": COMMON_SHARE * corner.vdd, "difference": 0.0}
    coarse, loading = sample.steps("coarse", COARSE_PLAN, start)
    predicted = predictions(coarse)

    # the comparator's trip in each swap state, at the code nearest its predicted threshold
    trips = {}
    for swap in (0, 1):
        code = int(np.clip(round(predicted[swap]), -31, 31))
        if swap == 0:
            trips[0] = sample.trip(code, 0, coarse[0, 0], 0.0, TRIP_SPAN)
        else:
            trips[1] = sample.trip(code, 1, coarse[0, 1], trips[0]["trip"], TRIP_CHECK_SPAN)

    # Fine codes around each threshold, with the averages started near the trip so that the gates
    # barely follow the poles; two more codes out where a threshold falls outside them.
    rough = predictions(coarse, trips)
    near = {"common": coarse[0, 0]["common"], "difference": trips[0]["trip"]}
    reads, _ = sample.steps("fine", fine_plan(rough), near, loading)
    try:
        thresholds = thresholds_from(reads, trips)
    except MeasureError:
        more = []
        for swap in (0, 1):
            codes = sorted(code for code, state in reads if state == swap)
            more += [(code, (swap,)) for code in (codes[0] - 2, codes[0] - 1, codes[-1] + 1, codes[-1] + 2)
                     if -31 <= code <= 31]
        wider, _ = sample.steps("wider", sorted(more), near, loading)
        reads.update(wider)
        thresholds = thresholds_from(reads, trips)
    note(f"loading {loading}, trips {[round(trips[swap]['trip'] * 1e3, 3) for swap in (0, 1)]} mV, gains "
         f"{[round(trips[swap]['gain'], 2) for swap in (0, 1)]}, predicted {rough}, read {sorted(reads)}, "
         f"thresholds {thresholds}")

    # the product's searches against them, and the kept code on the transistors
    log = sample.search(thresholds)
    kept = sample.at_code("kept", log["kept"])
    return sample, {"coarse": coarse, "reads": reads, "trips": trips, "thresholds": thresholds, "log": log,
                    "kept": kept, "loading": loading}


def interpolated(reads, code, key):
    """A figure of the outputs between the read codes, by a line between the two neighbours. The
    detector's loads are the same in both swap states, so a read in either serves."""
    codes = sorted({read_code for read_code, _ in reads})
    values = [key(reads[read_code, 0] if (read_code, 0) in reads else reads[read_code, 1]) for read_code in codes]
    if not codes[0] <= code <= codes[-1]:
        raise SimulationError(f"code {code:.2f} lies outside the codes read ({codes[0]} to {codes[-1]})")
    return float(np.interp(code, codes, values))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def instant_figures(prefix, result, period):
    """The sampling-instant figures of one read, worse direction, with each phase's skew in ps."""
    edge, error = sampling_error(result["instants"])
    worse = result["instants"][edge]
    figures = {f"{prefix}iq_error_deg": abs(error), f"{prefix}iq_error_signed_deg": error,
               f"{prefix}worse_edge_falling": int(edge == "fall")}
    for name, skew in worse["skew"].items():
        figures[f"{prefix}skew_{name}_ps"] = skew / 360 * period * 1e12
    figures[f"{prefix}pair_spacing_i_deg"] = worse["pair"]["i"]
    figures[f"{prefix}pair_spacing_q_deg"] = worse["pair"]["q"]
    figures[f"{prefix}pair_mean_error_deg"] = worse_edge_deg(result["pair_mean"])
    figures[f"{prefix}duty_difference_pct"] = result["duty"]
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--skew-ff", type=float, default=0.0, help="extra load on Q-, fF")
    parser.add_argument("--closed", type=int, choices=(1, 2),
                        help="also run the first search (1) or both (2) from reset on the transistors and "
                             "compare the result with the bench's")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()

    try:
        corner = Corner()
        folder = pathlib.Path(arguments.folder)
        folder.mkdir(parents=True, exist_ok=True)
        for name, top in (("quad_search", "quad_search.sv"), ("quad_sar", "quad_sar.sv")):
            build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / f"{name}.vvp"), str(ROOT / "bench" / top),
                                    str(ROOT / "bench" / "quad_trim.sv"), str(ROOT / "rtl" / "hp_trim_sar.sv")],
                                   capture_output=True, text=True)
            if build.returncode != 0:
                raise SimulationError(f"iverilog failed on {top}: {build.stderr.strip()[:300]}")
        corner.kit_cells = kit_cells(corner.netlist, KIT_CELLS, folder)

        sample, result = run_sample(corner, folder, arguments.skew_ff * 1e-15)
        reads, thresholds, log = result["reads"], result["thresholds"], result["log"]
        figures = instant_figures("", result["kept"], corner.period)
        untrimmed = instant_figures("untrimmed_", result["coarse"][0, 0], corner.period)
        figures["iq_error_untrimmed_deg"] = untrimmed.pop("untrimmed_iq_error_deg")
        figures.update(untrimmed)

        # the detector against the error at its own pins: the pair means at the mean of its thresholds
        middle = (thresholds[0] + thresholds[1]) / 2
        reads.update({key: value for key, value in result["coarse"].items() if key not in reads})
        figures["detector_null_deg"] = interpolated(
            reads, middle, lambda read: (read["pair_mean"]["rise"] + read["pair_mean"]["fall"]) / 2)
        margins = [abs(code - thresholds[search - 1]) for search, code, _ in log["trials"]]
        figures.update({"threshold0_code": thresholds[0], "threshold1_code": thresholds[1],
                        "trip0_mv": result["trips"][0]["trip"] * 1e3, "trip1_mv": result["trips"][1]["trip"] * 1e3,
                        "trip_width_mv": max(trip["width"] for trip in result["trips"].values()) * 1e3,
                        "first_code": log["results"][1], "second_code": log["results"][2],
                        "kept_code": log["kept"], "cal_fail": log["fail"],
                        "decision_margin_codes": min(margins)})

        if arguments.closed == 1:
            closed_log, _ = sample.closed(1)
            figures["closed_first_code"] = closed_log["results"][1]
            figures["code_difference"] = abs(closed_log["results"][1] - log["results"][1])
        elif arguments.closed == 2:
            closed_log, closed = sample.closed(2)
            figures["closed_first_code"] = closed_log["results"][1]
            figures["closed_second_code"] = closed_log["results"][2]
            figures["closed_kept_code"] = closed_log["kept"]
            figures["code_difference"] = abs(closed_log["kept"] - log["kept"])
            figures["closed_cal_fail"] = closed_log["fail"]
            closed_figures = instant_figures("closed_", closed, corner.period)
            figures["closed_iq_error_deg"] = closed_figures["closed_iq_error_deg"]
            figures["closed_pair_mean_error_deg"] = closed_figures["closed_pair_mean_error_deg"]

        if arguments.skew_ff:
            # the kept code's read again without the extra load, to show how far it moves Q-
            plain = Sample(corner, folder, 0.0, prefix="plain_")
            plain.bias = dict(sample.bias)
            # not part of the row: a separate run pair at code 0
            stop = (start_periods(corner) + READ_PERIODS) * corner.period
            drive = held(0)
            plain_waves = plain.run("code0", "code 0 without the extra load", drive, stop)
            skew_waves = sample.run("code0", "code 0 with the extra load", drive, stop)
            figures["qn_added_ps"] = 1e12 * edge_shift(plain_waves["time"], column(plain_waves, "q_n"),
                                                       skew_waves["time"], column(skew_waves, "q_n"),
                                                       corner.vdd / 2, stop - READ_PERIODS * corner.period, stop)
        figures["runs"] = sample.runs
    except (SimulationError, MeasureError) as error:
        print(f"quad: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    print(f"cpu_minutes = {spicerun.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
