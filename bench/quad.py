#!/usr/bin/env python3
"""Quad bench: hp_ringbuf, hp_poly, both hp_obuf and hp_qdet with mismatch, trimmed by the product's SARs."""

import argparse
import collections
import os
import pathlib
import shutil
import subprocess
import sys
from time import sleep

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.iq import duty_difference_pct, iq_edge_errors, sampling_error, sampling_instants, worse_edge_deg  # noqa: E402
from measure.quad import (CODE_MAX, DTRIM_MAX, centred_ripple, code_pins, dtrim_pins,  # noqa: E402
                          predicted_threshold, read_search_log, search_cycles, settled_levels, threshold_code,
                          trip_level, window_mean, fitted_threshold, beyond_end, runaway_end, SeveralCrossings)
from measure.replay import edge_pattern, interpolate, pattern_waves, replay_points  # noqa: E402
from measure.wave import column, read_wrdata  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SPICEINIT, SimulationError  # noqa: E402

T_REF = 20e-9
T_REF_FIRST = 2e-9
STEPS_PER_PERIOD = 200
RELTOL = 1e-4
# The chain alone runs at the default reltol: its edges move by at most 0.35 ps against each other from
# 1e-4 (tt, 0.25 GHz, sample 1), for a sixth less time.
CHAIN_RELTOL = 1e-3
EDGE = 100e-12
OUTPUTS = ("i_p", "i_n", "q_p", "q_n")
# hp_obuf's filtered bias nodes: nbf and ncasf shared by both buffers, vf and pg each its own
OBUF_BIAS = ["obuf_nbf", "obuf_ncasf"] + [f"xobuf{side}.{node}" for side in "iq" for node in ("vf", "pg")]

# The trims, one axis each: the I/Q code (sign and 6 bits on the banks) and the half-period codes of
# the I and Q buffers (sign and 7 bits). The detector's mode pins (md1, md0) for each search, the code
# read at the coarse step, the code's limit, and the SAR wrapper that searches it.
Codes = collections.namedtuple("Codes", "iq di dq")
Search = collections.namedtuple("Search", "axis mode coarse limit wrapper decisions")
SEARCHES = {"i": Search("di", (0, 1), 32, DTRIM_MAX, "quad_search_half", 8),
            "q": Search("dq", (1, 0), 32, DTRIM_MAX, "quad_search_half", 8),
            "iq": Search("iq", (0, 0), 16, CODE_MAX, "quad_search", 7)}
ORDER = ("i", "q", "iq")
ZERO = Codes(0, 0, 0)

CHAIN_PINS = ([f"ti{bit}" for bit in range(5, -1, -1)] + [f"tq{bit}" for bit in range(5, -1, -1)]
              + [f"di{bit}" for bit in range(7, -1, -1)] + [f"dq{bit}" for bit in range(7, -1, -1)])
DETECTOR_PINS = ["swap", "strobe", "md1", "md0"]

# chain runs: the chain's own start (the polyphase's coupling capacitors and the obuf's levels) settles
# within about 12 ns; after a code change three periods settle, then one is read. A pair's spacing
# settles with a tail: at ss_hot, 0.3 GHz it was 0.06 deg from its end after two periods, 0.035 after
# three and 0.013 after five. The kept codes, which the product then holds, are read after twelve.
START_TIME = 50e-9
SETTLE_PERIODS = 3
KEPT_SETTLE_PERIODS = 12
READ_PERIODS = 1
# share of a period that a read's window reaches past the read at each end
READ_MARGIN = 0.02
# the most periods that a sample's reads take after the start
SESSION_PERIODS = 300

# detector runs: the replayed outputs change at once, so a period settles the gates, then two are
# read; hp_qdet is held in power-down for the first two periods
DETECTOR_SETTLE_PERIODS = 1
DETECTOR_READ_PERIODS = 2
DETECTOR_ON_PERIODS = 2

# the averages' common level at the start, share of vdd, near where they settle at tt
COMMON_SHARE = 0.39

# trip runs: the strobe reaches the comparator this long after a reference edge, as the SAR's does
STROBE_DELAY = 0.35e-9
TRIP_STROBE = 0.2e-9
TRIP_DECIDE = 1.6e-9
TRIP_SPAN = 0.008
TRIP_CHECK_SPAN = 0.002
TRIP_RESOLUTION = 0.5e-3
TRIP_WIDENINGS = 2
TRIP_MOST_RUNS = 12

# more reads where the fine codes miss a half-period threshold
WIDENINGS = 2


def closed_cycles(search):
    """Reference cycles that a closed run may take: the calibration's two searches with hp_trim_sar's
    own waits (145 cycles at the I/Q trim's 7 bits, 169 at a half-period trim's 8) and 30 more for the
    start, rounded up to ten. A run stops soon after done rises."""
    text = (ROOT / "rtl" / "hp_trim_sar.sv").read_text()
    return 10 * -(-(search_cycles(text, SEARCHES[search].decisions) + 30) // 10)


CLOSED_CYCLES = {"iq": closed_cycles("iq"), "i": closed_cycles("i")}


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


class Session:
    """A deck loaded once into ngspice's pipe mode, so that its runs share one parse of the models."""

    def __init__(self, folder, text):
        self.run = pathlib.Path(folder)
        self.run.mkdir(parents=True, exist_ok=True)
        (self.run / ".spiceinit").write_text(SPICEINIT)
        (self.run / "deck.spice").write_text(text)
        self.log = open(self.run / "ngspice.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.run, stdin=subprocess.PIPE, stdout=self.log,
                                        stderr=subprocess.STDOUT, text=True)
        self.syncs = 0
        self.command("source deck.spice", "set wr_singlescale", "set wr_vecnames", "option numdgt=12")

    def command(self, *lines):
        """Send lines and wait until ngspice has carried them out."""
        self.syncs += 1
        marker = self.run / f"sync{self.syncs}.txt"
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho done > {marker.name}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.run}: ngspice has exited; see ngspice.log") from None
        while not marker.exists():
            if self.process.poll() is not None:
                raise SimulationError(f"{self.run}: ngspice exited with {self.process.returncode}; see ngspice.log")
            sleep(0.02)
        marker.unlink()
        output = (self.run / "ngspice.log").read_text(errors="replace")
        trouble = [line for line in output.splitlines()
                   if line.lower().startswith("error") or "aborted" in line.lower() or "timestep too small" in line.lower()
                   or "fatal" in line.lower()]
        if trouble:
            raise SimulationError(f"{self.run}: {'; '.join(trouble[:3])}")

    def waves(self, name, probes):
        self.command(f"wrdata {name}.dat " + " ".join(f"v({probe})" for probe in probes))
        try:
            return read_wrdata(self.run / f"{name}.dat")
        except MeasureError as error:
            raise SimulationError(str(error)) from None

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()


class ChainSession(Session):
    """One transient of the chain for a whole sample: the run pauses at each planned time, the code
    pins' sources are altered, and it resumes. The chain starts and finds its operating point once,
    and every read after the first needs only the periods that settle a code change."""

    def __init__(self, folder, text, stop):
        super().__init__(folder, text)
        self.stop = stop
        self.now = 0.0
        self.started = False

    def advance(self, until, levels=None):
        """Set the code pins (volts by source name) and run to until."""
        if until > self.stop:
            raise SimulationError(f"the chain's run would pass its planned {self.stop * 1e9:.0f} ns")
        lines = ["delete all"] + [f"alter {source} dc = {volts:.4g}" for source, volts in (levels or {}).items()]
        lines.append(f"stop when time > {until:.9e}")
        lines.append(self.first_run() if not self.started else "resume")
        self.started = True
        self.command(*lines)
        self.now = until

    def first_run(self):
        step = f"{self.step:.4e}"
        return f"tran {step} {self.stop:.9e} 0 {step}"


class TripSession(Session):
    """Short detector runs in one mode, swap state and code, each from its own preset of the averages.
    The presets are sources switched onto the poles until just after time zero, so that a run needs
    only an alter of their values and no new parse."""

    def __init__(self, folder, text, step, stop):
        super().__init__(folder, text)
        self.analysis = f"tran {step:.4e} {stop:.9e} 0 {step:.4e}"
        self.trials = 0

    def read(self, presets, probes):
        self.trials += 1
        self.command(*[f"alter {source} dc = {volts:.6f}" for source, volts in presets.items()], self.analysis)
        return self.waves(f"trial{self.trials}", probes)


def note(text):
    print(f"quad: {text}", file=sys.stderr, flush=True)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


KIT_CELLS = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"]


def start_periods(corner):
    """Whole periods that cover START_TIME, and at least 12."""
    return max(12, int(np.ceil(START_TIME / corner.period - 1e-9)))


def chain_levels(codes):
    """Level (0 or 1) of every code pin of the chain."""
    levels = code_pins(codes.iq)
    levels.update(dtrim_pins(codes.di, "di"))
    levels.update(dtrim_pins(codes.dq, "dq"))
    return levels


def detector_levels(search, swap):
    """Level of the detector's pins in a search's mode and swap state, strobe low."""
    mode1, mode0 = SEARCHES[search].mode
    return {"swap": swap, "strobe": 0, "md1": mode1, "md0": mode0}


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


def pwl_volts(points):
    """PWL source text from [(time, volts)]."""
    return "pwl(" + " ".join(f"{time:.9e} {volts:.5g}" for time, volts in points) + ")"


def header(corner, title):
    return [f"hubphase quad, {title}", f".include {corner.header}", f".include {corner.netlist}",
            f".include {corner.kit_cells}", "",
            "* supplies: the IP on vdd, the bench's drivers on vdrv",
            f"vdd vdd 0 {corner.vdd}", f"vdrv vdrv 0 {corner.vdd}", "rpd 0 pd 1k",
            "xbias vdd 0 pd ib_cp ib_buf ib_det vref_reg vmid hp_bias"]


def analysis(corner, stop, probes):
    step = f"{corner.period / STEPS_PER_PERIOD:.4e}"
    return ["* analysis", f".options method=trap reltol={RELTOL} klu", ".control", "set wr_singlescale",
            "set wr_vecnames", "option numdgt=12", f"tran {step} {stop:.9e} 0 {step}",
            "wrdata wave.dat " + " ".join(f"v({probe})" for probe in probes), ".endc", ".end", ""]


def pin_drivers(pins, drive, vdd):
    """Logic pins through kit buffers, as the logic's own cells drive them."""
    lines = ["* logic pins through kit buffers"]
    for pin in pins:
        strength = "buf_2" if pin in ("swap", "strobe") else "buf_1"
        lines += [f"v{pin}_b {pin}_b 0 {pwl(drive[pin], vdd)}",
                  f"xdrv_{pin} {pin}_b 0 0 vdd vdd {pin} sky130_fd_sc_hd__{strength}"]
    return lines + [""]


def chain_lines(corner, skew_f):
    """hp_ringbuf, hp_poly and both hp_obuf on six ideal ring phases, with the ADC's loads and a
    stand-in for the detector's inputs."""
    period = corner.period
    lines = ["xregbuf vdd 0 pd vref_reg vbuf vbuf_ok hp_reg",
             "* ib_cp and ib_det sink into hp_cp's and hp_qdet's bias diodes",
             "xdcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2",
             "xddet ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1", ""]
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
    dtrim_i = " ".join(f"di{bit}" for bit in range(7, -1, -1))
    dtrim_q = " ".join(f"dq{bit}" for bit in range(7, -1, -1))
    lines += ["* device under test",
              "xpoly 0 ckp ckn vmid ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 poly_ip poly_in poly_qp poly_qn hp_poly",
              f"xobufi vdd 0 pd ib_buf vref_reg poly_ip poly_in {dtrim_i} i_p i_n obuf_nbf obuf_ncasf hp_obuf",
              f"xobufq vdd 0 pd ib_buf vref_reg poly_qp poly_qn {dtrim_q} q_p q_n obuf_nbf obuf_ncasf hp_obuf", ""]
    lines += ["* load: the ADC's clock inputs"] + [f"cadc_{node} {node} 0 50f" for node in OUTPUTS]
    lines += ["* Q- alone delayed by extra load", f"cskew q_n 0 {skew_f:.4e}", ""]
    return lines


def detector_lines(corner, detector_on):
    """hp_qdet with the reference's strobe timing; its power-down ends at detector_on."""
    vdd = corner.vdd
    return ["* ib_cp and ib_buf sink into hp_cp's and hp_obuf's bias diodes",
            "xdcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2",
            "xdbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2",
            f"vpd_det pd_det_src 0 {pwl([(0.0, 1 if detector_on > 0 else 0), (detector_on, 0)], vdd)}",
            "rpd_det pd_det_src pd_det 1k",
            "xqdet vdd 0 pd_det ib_det i_p i_n q_p q_n swap strobe md1 md0 dec hp_qdet",
            "* load: the logic's input on dec", "xdecin dec 0 0 vdd vdd dec_in sky130_fd_sc_hd__buf_1", ""]


def chain_deck(corner, title, levels, ic, stop, probes, skew_f=0.0):
    """A run of the chain alone. hp_bias comes first in every deck of a sample, so both decks draw
    the same bias devices; the chain's devices follow it here, the detector's in the detector deck.
    The code pins sit on DC sources through 1 kOhm (levels is {pin: 0 or 1}), since they hold still
    while the outputs are read. With stop None the deck has no analysis, for a ChainSession to run
    and to alter the sources."""
    lines = header(corner, title) + chain_lines(corner, skew_f)
    lines.append("* code pins")
    for pin in CHAIN_PINS:
        lines += [f"v{pin}_b {pin}_b 0 dc {corner.vdd * levels[pin]:.4g}", f"r{pin} {pin}_b {pin} 1k"]
    lines.append("")
    if ic:
        lines += ["* presets", ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in ic.items()), ""]
    if stop is None:
        return "\n".join(lines + ["* analysis, run by the session", f".options method=trap reltol={CHAIN_RELTOL} klu",
                                   ".save " + " ".join(f"v({probe})" for probe in list(OUTPUTS) + list(probes)),
                                   ".end", ""])
    return "\n".join(lines + analysis(corner, stop, list(OUTPUTS) + list(probes)))


def detector_deck(corner, title, replay, drive, ic, stop, probes, detector_on):
    """A run of the detector alone, its four inputs replaying the chain's outputs as ideal sources with
    the chain's own edge slopes (replay is {output: [(time, volts)]})."""
    lines = header(corner, title) + detector_lines(corner, detector_on)
    lines += ["* stimulus: the chain's outputs replayed"] + [f"v{node} {node} 0 {pwl_volts(replay[node])}" for node in OUTPUTS]
    lines += ["* load: the ADC's clock inputs"] + [f"cadc_{node} {node} 0 50f" for node in OUTPUTS] + [""]
    lines += pin_drivers(DETECTOR_PINS, drive, corner.vdd)
    if ic and stop is None:
        lines += ["* presets, switched off just after time zero"] + [
            f"v{preset_source(node)} {preset_source(node)} 0 dc {value:.6f}" for node, value in ic.items()]
        lines += ["vpreset_hold preset_hold 0 pwl(0 1 1p 0)", ".model preset_switch sw vt=0.5 vh=0 ron=1 roff=1e13"]
        lines += [f"s{preset_source(node)} {node} {preset_source(node)} preset_hold 0 preset_switch" for node in ic] + [""]
        return "\n".join(lines + ["* analysis, run by the session", f".options method=trap reltol={RELTOL} klu",
                                   ".save " + " ".join(f"v({probe})" for probe in probes), ".end", ""])
    if ic:
        lines += ["* presets", ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in ic.items()), ""]
    return "\n".join(lines + analysis(corner, stop, list(probes)))


def preset_source(node):
    return "preset_" + node.split(".")[-1]


# the closed runs' SAR drives every logic pin, in the order of its output vector
SAR_PINS = ["swap", "strobe"] + CHAIN_PINS + ["md1", "md0"]


def closed_deck(corner, title, ic, stop, wrapper, bias):
    """The chain and the detector together with the product's SAR through d_cosim, from reset: the
    pins through kit buffers as the logic's own cells drive them, the run ending a little after done
    rises."""
    vdd, period = corner.vdd, corner.period
    lines = header(corner, title) + chain_lines(corner, 0.0)
    lines += [f"vpd_det pd_det_src 0 {pwl([(0.0, 1), (DETECTOR_ON_PERIODS * period, 0)], vdd)}",
              "rpd_det pd_det_src pd_det 1k",
              "xqdet vdd 0 pd_det ib_det i_p i_n q_p q_n swap strobe md1 md0 dec hp_qdet",
              "xdecin dec 0 0 vdd vdd dec_in sky130_fd_sc_hd__buf_1", ""]
    lines += ["* reference: 50 MHz, 100 ps edges, two kit inverters as from a pad",
              f"vrefsrc refsrc 0 pulse(0 {vdd} {T_REF_FIRST:.3e} 100p 100p {T_REF / 2 - 100e-12:.9e} {T_REF:.9e})",
              "xrefa refsrc 0 0 vdrv vdrv refb sky130_fd_sc_hd__inv_2",
              "xrefb refb 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2", ""]
    digital = " ".join(f"{pin}_d" for pin in SAR_PINS)
    bridged = " ".join(f"{pin}_b" for pin in SAR_PINS)
    lines += ["* trim SAR, the product's RTL in a bench wrapper, through d_cosim",
              f".model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
              f".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p",
              f".model sar d_cosim simulation=\"ivlng\" sim_args=[\"{wrapper}.vvp\"]",
              "aref [ref] [ref_d] bridge_in", "adec [dec_in] [dec_d] bridge_in",
              f"asar [ref_d dec_d] [{digital} done_d fail_d] sar",
              f"aout [{digital} done_d fail_d] [{bridged} done fail] bridge_out",
              "rdone done 0 1meg", "rfail fail 0 1meg"]
    for pin in SAR_PINS:
        strength = "buf_2" if pin in ("swap", "strobe") else "buf_1"
        lines.append(f"xdrv_{pin} {pin}_b 0 0 vdd vdd {pin} sky130_fd_sc_hd__{strength}")
    presets = dict(bias)
    presets.update(ic)
    lines += ["", "* presets", ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in presets.items()), ""]
    step = f"{period / STEPS_PER_PERIOD:.4e}"
    tail = (start_periods(corner) + READ_PERIODS) * period
    # ngspice lowers trtol to 1 where XSPICE devices are present, which about doubles the time steps;
    # xtrtol keeps the default of 7 that the other decks run with
    lines += ["* analysis", f".options method=trap reltol={RELTOL} klu xtrtol=7", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=12", f"stop when v(done) > {vdd / 2:.4f}",
              f"tran {step} {stop:.9e} 0 {step}", "delete all",
              f"let tend = time[length(time)-1] + {tail:.9e}", "stop when time > $&tend", "resume",
              "wrdata wave.dat " + " ".join(f"v({probe})" for probe in OUTPUTS + ("done",)), ".endc", ".end", ""]
    return "\n".join(lines)


def closed_search(sample, search, held):
    """One search from reset on the transistors: the product's SAR through d_cosim against the real
    detector, the other codes held where the bench's searches left them (held is Codes). Returns the
    search's log and the outputs' figures at the kept code."""
    corner = sample.corner
    wrapper = "quad_sar_half" if search == "i" else "quad_sar"
    run = sample.folder / f"closed_{search}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "quad_sar_codes.txt").write_text(f"{held.di} {held.dq}\n")
    start = {"common": COMMON_SHARE * corner.vdd, "difference": 0.0}
    text = closed_deck(corner, f"the {search} search from reset", average_presets(start["common"], start["difference"]),
                       CLOSED_CYCLES[search] * T_REF, wrapper, sample.bias)
    sample.runs += 1
    waves = simulate(sample.folder, f"closed_{search}", text, [sample.folder / f"{wrapper}.vvp"])
    # done is a pulse of one reference cycle, which has ended by the run's last read
    if np.max(column(waves, "done")) < corner.vdd / 2:
        raise SimulationError(f"the closed {search} search gave no done within {CLOSED_CYCLES[search]} reference cycles")
    try:
        log = read_search_log(run / "quad_search.log", decisions=SEARCHES[search].decisions)
    except MeasureError as error:
        raise SimulationError(str(error)) from None
    # a period and a quarter ending a quarter period before the record's end, read as one edge pattern
    # as the chain's reads are: a window of one period may hold only one rising edge of an output, and
    # an edge at the very end has no full swing in the record
    stop = waves["time"][-1] - corner.period / 4
    return log, window_figures(waves, corner.vdd, corner.period, stop - (READ_PERIODS + 0.25) * corner.period, stop)


def output_figures(waves, start, stop, vdd):
    time = waves["time"]
    keep = (time >= start - 1e-15) & (time <= stop + 1e-15)
    outputs = [column(waves, node)[keep] for node in OUTPUTS]
    return {"instants": sampling_instants(time[keep], *outputs, vdd / 2),
            "pair_mean": iq_edge_errors(time[keep], *outputs, vdd / 2),
            "duty": duty_difference_pct(time[keep], *outputs, vdd / 2)}


def window_figures(waves, vdd, period, start, stop):
    """The I/Q figures of the outputs over [start, stop], read as one edge pattern (a window of one
    period may hold only one rising edge of an output), with the pattern under "pattern"."""
    pattern = edge_pattern(waves["time"], {node: column(waves, node) for node in OUTPUTS}, vdd, period, start, stop)
    figures = pattern_figures(pattern, vdd, period)
    figures["pattern"] = pattern
    return figures


def pattern_figures(pattern, vdd, period):
    """The I/Q figures of an edge pattern, as output_figures gives them for a run."""
    time, waves = pattern_waves(pattern, OUTPUTS, vdd, period)
    waves["time"] = time
    return output_figures(waves, 0.0, time[-1], vdd)


class Sample:
    """The runs of one mismatch sample at one corner and frequency, and what they read."""

    def __init__(self, corner, folder, skew_f=0.0):
        self.corner = corner
        self.folder = pathlib.Path(folder)
        self.skew_f = skew_f
        self.bias = {}
        self.runs = 0
        # edge patterns read on the chain along each axis, the other codes at zero: {axis: {code: pattern}}
        self.patterns = {"iq": {}, "di": {}, "dq": {}}
        self.chain_reads = {}
        # kept half-period codes, predicted first and then searched
        self.half = {"di": 0, "dq": 0}
        self.session = None
        self.levels = None
        # the read at the kept codes, settled as the product holds them
        self.kept_read = None

    # runs
    def detector(self, name, title, replay, drive, stop, ic=None, probes=(), detector_on=None):
        if detector_on is None:
            detector_on = DETECTOR_ON_PERIODS * self.corner.period
        text = detector_deck(self.corner, title, replay, drive, ic, stop, probes, detector_on)
        self.runs += 1
        return simulate(self.folder, name, text)

    def strobe_times(self, start, stop):
        """Instants in [start, stop) at the phase where the SAR's strobe reaches the comparator."""
        period = self.corner.period
        phase = (T_REF_FIRST + STROBE_DELAY) % period
        first = phase + period * np.ceil((start - phase) / period)
        return np.arange(first, stop - 1e-15, period)

    # obuf bias
    def settle_bias(self):
        """Presets that start hp_obuf's filtered bias nodes on their settled level.

        The filtered nodes settle at their operating point, but the first edges kick them through the
        devices' gate capacitance, and the kick decays slowly. A short run at code 0 measures the kick,
        and every later run starts the nodes that far from their operating point, so the kick lands
        them where they settle."""
        period = self.corner.period
        stop = 4 * period
        probes = OBUF_BIAS
        text = chain_deck(self.corner, "obuf bias kick at code 0", chain_levels(ZERO), None, stop, probes, self.skew_f)
        self.runs += 1
        waves = simulate(self.folder, "bias", text)
        time = waves["time"]
        for probe in probes:
            wave = column(waves, probe)
            kick = window_mean(time, wave, stop - period, stop) - wave[0]
            self.bias[probe] = wave[0] - kick

    # chain reads
    def open_session(self):
        """The chain's one transient for the sample, started at code 0 from the bias presets."""
        period = self.corner.period
        levels = chain_levels(ZERO)
        text = chain_deck(self.corner, "the chain through every code of the sample", levels, self.bias, None, ())
        stop = (start_periods(self.corner) + SESSION_PERIODS) * period
        self.session = ChainSession(self.folder / "chain", text, stop)
        self.session.step = period / STEPS_PER_PERIOD
        self.levels = levels
        self.runs += 1

    def chain_steps(self, name, plan, settle_periods=SETTLE_PERIODS, keep=True):
        """The outputs at each code of the plan, read one after another in the chain's transient, each
        after settle_periods: the figures of each read and its edge pattern, filed on the axis that the
        code moves unless keep is false."""
        period = self.corner.period
        if self.session is None:
            self.open_session()
        session, reads = self.session, {}
        for codes in plan:
            levels = chain_levels(codes)
            changed = {f"v{pin}_b": self.corner.vdd * level for pin, level in levels.items() if self.levels[pin] != level}
            settle = start_periods(self.corner) if not session.started else settle_periods
            session.advance(session.now + settle * period, changed)
            self.levels = levels
            start = session.now
            session.advance(start + READ_PERIODS * period)
            reads[codes] = (start, session.now)
        # a quarter period more, so the last read's edges are whole in the record
        session.advance(session.now + period / 4)
        waves = session.waves(name, OUTPUTS)
        figures = {}
        for codes, (start, stop) in reads.items():
            # a read is one period, so its figures come from its edge pattern; the window reaches a little
            # past the read at both ends, since an edge that sits on its boundary and moves by a few ps
            # within the period would otherwise fall outside both ends
            figures[codes] = window_figures(waves, self.corner.vdd, period, start - READ_MARGIN * period,
                                            stop + READ_MARGIN * period)
            if keep:
                self.chain_reads[codes] = figures[codes]
                self.file(codes)
        return {codes: figures[codes] for codes in plan}

    def file(self, codes):
        """Files a read on the axes it lies on: a half-period axis with the other codes at zero, and the
        I/Q axis at the half-period codes that the I/Q search runs at."""
        pattern = self.chain_reads[codes]["pattern"]
        if codes.iq == 0 and codes.dq == 0:
            self.patterns["di"][codes.di] = pattern
        if codes.iq == 0 and codes.di == 0:
            self.patterns["dq"][codes.dq] = pattern
        if (codes.di, codes.dq) == (self.half["di"], self.half["dq"]):
            self.patterns["iq"][codes.iq] = pattern

    def keep_half(self, di, dq):
        """The half-period codes that the I/Q search runs at; its axis holds the reads taken there."""
        self.half = {"di": di, "dq": dq}
        self.patterns["iq"] = {}
        for codes in self.chain_reads:
            self.file(codes)

    def pattern(self, search, code):
        """The outputs that the detector sees at a fractional code of a search."""
        return interpolate(self.patterns[SEARCHES[search].axis], code, self.corner.period)

    # detector reads
    def detector_steps(self, name, plan, preset, loading=None):
        """At each (search, code, swap states) of the plan: the level that the averages' difference
        settles to with the replayed outputs of that code, its common level, and the preamplifier's
        ripple at the strobe's phase. The averages start from preset ({"common": V, "difference": V}).
        The same XOR gates drive the poles in every mode, so one loading of the gates by the poles is
        fitted over the whole run unless it is given ({"difference": ratio, "common": ratio}); returns
        (reads, loading)."""
        period, vdd = self.corner.period, self.corner.vdd
        drive = {pin: [] for pin in DETECTOR_PINS}
        segments, reads = [], {}
        time = DETECTOR_ON_PERIODS * period
        for search, code, swaps in plan:
            pattern = self.pattern(search, code)
            begin = time
            for order, swap in enumerate(swaps):
                for pin, level in detector_levels(search, swap).items():
                    drive[pin].append((0.0 if not segments and order == 0 else time, level))
                time += DETECTOR_SETTLE_PERIODS * period
                reads[search, code, swap] = (time, time + DETECTOR_READ_PERIODS * period)
                time += DETECTOR_READ_PERIODS * period
            segments.append((0.0 if len(segments) == 0 else begin, time, pattern))
        replay = {node: replay_points(segments, node, vdd, period) for node in OUTPUTS}
        probes = [f"xqdet.{node}" for node in ("ga", "gb", "fa", "fb", "pa", "pb")]
        title = "; ".join(f"{search} code {code:.2f} swap {'/'.join(map(str, swaps))}" for search, code, swaps in plan)
        waves = self.detector(name, title, replay, drive, time,
                              ic=average_presets(preset["common"], preset["difference"]), probes=probes)
        time_axis = waves["time"]
        ga, gb = column(waves, "xqdet.ga"), column(waves, "xqdet.gb")
        fa, fb = column(waves, "xqdet.fa"), column(waves, "xqdet.fb")
        preamp = column(waves, "xqdet.pa") - column(waves, "xqdet.pb")

        def period_means(wave, start, stop):
            count = int(round((stop - start) / period))
            return np.array([window_mean(time_axis, wave, start + index * period, start + (index + 1) * period)
                             for index in range(count)])

        keys = list(reads)
        levels, loadings = {}, {}
        for part, gates, poles in (("difference", ga - gb, fa - fb), ("common", (ga + gb) / 2, (fa + fb) / 2)):
            segments_of = [(period_means(gates, *reads[key]), period_means(poles, *reads[key])) for key in keys]
            levels[part], loadings[part] = settled_levels(segments_of, None if loading is None else loading[part])
        result = {}
        for index, key in enumerate(keys):
            start, stop = reads[key]
            ripples = [centred_ripple(time_axis, preamp, at, period)
                       for at in self.strobe_times(start + period / 2, stop - period / 2)]
            if not ripples:
                raise SimulationError(f"no strobe instant inside the read of {key}")
            result[key] = {"settled": levels["difference"][index], "common": levels["common"][index],
                           "preamp_ripple": float(np.mean(ripples))}
        return result, loadings

    # comparator trip
    def trip(self, search, code, swap, common, guess, span):
        """Difference of the averages where dec changes, by short runs in one mode and swap state with
        the averages preset and one strobe at the start. The strobe comes before the gates' start-up
        reaches the second pole, so the comparator decides on the preset difference. The bracket
        starts at guess +- span and widens while both ends agree, then halves until it is
        TRIP_RESOLUTION wide. Each run also gives the preamplifier's output, whose slope against
        the difference is its gain."""
        period, vdd = self.corner.period, self.corner.vdd
        drive = {pin: [(0.0, level)] for pin, level in detector_levels(search, swap).items()}
        drive["strobe"] = [(0.0, 0), (TRIP_STROBE, 1)]
        stop = TRIP_STROBE + TRIP_DECIDE
        replay = {node: replay_points([(0.0, stop + period, self.pattern(search, code))], node, vdd, period)
                  for node in OUTPUTS}
        probes = ["xqdet.va", "xqdet.vb", "xqdet.pa", "xqdet.pb", "strobe", "dec"]
        points = []
        text = detector_deck(self.corner, f"trips in {search} mode at code {code}, swap {swap}", replay, drive,
                             average_presets(common, guess), None, probes, 0.0)
        session = TripSession(self.folder / f"trip_{search}{swap}", text, period / STEPS_PER_PERIOD, stop)
        try:
            return self.bracket_trip(session, points, common, guess, span, probes)
        finally:
            session.close()

    def bracket_trip(self, session, points, common, guess, span, probes):
        vdd = self.corner.vdd

        def read(trial):
            presets = {f"v{preset_source(node)}": value for node, value in average_presets(common, trial).items()}
            self.runs += 1
            waves = session.read(presets, probes)
            time = waves["time"]
            rises = crossings(time, column(waves, "strobe"), vdd / 2, "rise")
            if rises.size != 1:
                raise SimulationError(f"the trip run's strobe rose {rises.size} times")
            difference = float(np.interp(rises[0], time, column(waves, "xqdet.va") - column(waves, "xqdet.vb")))
            preamp = float(np.interp(rises[0], time, column(waves, "xqdet.pa") - column(waves, "xqdet.pb")))
            dec = column(waves, "dec")[-1] / vdd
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
    def search(self, search, thresholds):
        """The product's SAR for one search in Icarus against the measured thresholds; its log."""
        wrapper = SEARCHES[search]
        run = self.folder / f"search_{search}"
        run.mkdir(parents=True, exist_ok=True)
        arguments = [f"+threshold{swap}={thresholds[swap]:.6f}" for swap in (0, 1)]
        result = subprocess.run(["vvp", "-n", str(self.folder / f"{wrapper.wrapper}.vvp")] + arguments, cwd=run,
                                capture_output=True, text=True, timeout=120)
        if result.returncode != 0 or "fatal" in result.stdout.lower():
            raise SimulationError(f"{wrapper.wrapper} failed: {(result.stdout + result.stderr).strip()[-300:]}")
        try:
            return read_search_log(run / "quad_search.log", decisions=wrapper.decisions)
        except MeasureError as error:
            raise SimulationError(str(error)) from None


def level(read, gain=None):
    """What the comparator sees at a code once the averages have settled, as a difference of the
    averages: their settled difference, and the preamplifier's ripple at the strobe referred back
    through its gain (left out for the first prediction, before the gain is known)."""
    return read["settled"] + (read["preamp_ripple"] / gain if gain else 0.0)


def predictions(search, coarse, trips=None):
    """Predicted threshold of each swap state from the coarse reads. Swap 1 is read at code 0 alone:
    exchanging the detector's inputs turns the level's slope over, so its curve is swap 0's, mirrored
    through its own level at code 0."""
    step = SEARCHES[search].coarse
    trip = trips[search] if trips else {0: {"trip": 0.0, "gain": None}, 1: {"trip": 0.0, "gain": None}}
    codes = (0, step)
    levels = [level(coarse[search, code, 0], trip[0]["gain"]) for code in codes]
    swapped = level(coarse[search, 0, 1], trip[1]["gain"])
    limit = SEARCHES[search].limit
    return [predicted_threshold(codes, levels, trip[0]["trip"], limit),
            predicted_threshold(codes, levels, levels[0] + swapped - trip[1]["trip"], limit)]


def fine_codes(thresholds, limit):
    """Codes that bracket each predicted threshold: the one below and the one above it, and the next
    one out where the prediction lies within a quarter code of either. {code: swap states}."""
    wanted = {}
    for swap, value in enumerate(thresholds):
        below = int(np.floor(value))
        codes = {below, below + 1}
        if value - below < 0.25:
            codes.add(below - 1)
        if value - below > 0.75:
            codes.add(below + 2)
        for code in codes:
            if -limit <= code <= limit:
                wanted.setdefault(code, set()).add(swap)
    return {code: tuple(sorted(wanted[code])) for code in sorted(wanted)}


def on_axis(search, code):
    axis = SEARCHES[search].axis
    return Codes(**{name: (code if name == axis else 0) for name in Codes._fields})


def check_sense(search, swap, codes, levels, trip):
    """The SAR moves a code down when dec is 1, and takes the second search's dec inverted. So with
    swap 0 dec must be 1 above the threshold, and with swap 1 below it; otherwise the product's search
    runs away from the null, and the bench says so."""
    slope = np.sign(np.polyfit(codes, levels, 1)[0])
    high_dec = trip["polarity"] if slope > 0 else 1 - trip["polarity"]
    if high_dec != (1 if swap == 0 else 0) and len(set(codes)) < 3:
        # two neighbouring reads a few mV apart can slope either way: read more codes before judging
        raise MeasureError(f"the {search} search with swap {swap} slopes the wrong way over {len(set(codes))} codes")
    if high_dec != (1 if swap == 0 else 0):
        raise SimulationError(f"in the {search} search with swap {swap} the detector gives dec = {high_dec} above its "
                              f"threshold, the opposite of what the SAR takes")


def thresholds_from(search, reads, trips):
    """Threshold code of each swap state of one search from its detector reads. A threshold beyond the
    end of the code range, with that end read, is placed half a code past it: every trial then reads
    one way, and the SAR clamps and sets cal_fail as the product would."""
    result = {}
    limit = SEARCHES[search].limit
    for swap in (0, 1):
        codes = sorted(code for key_search, code, state in reads if key_search == search and state == swap)
        levels = [level(reads[search, code, swap], trips[search][swap]["gain"]) for code in codes]
        check_sense(search, swap, codes, levels, trips[search][swap])
        try:
            result[swap] = threshold_code(codes, levels, trips[search][swap]["trip"])
        except SeveralCrossings as error:
            # a few mV of steps back near the trip: the line through the reads gives the threshold, and
            # the SAR's decisions between the crossings are uncertain by as much
            result[swap] = fitted_threshold(codes, levels, trips[search][swap]["trip"])
            note(f"the {search} search's level with swap {swap} {error}; the line through the reads crosses at "
                 f"{result[swap]:.2f}")
        except MeasureError:
            trip = trips[search][swap]
            end = beyond_end(codes, levels, trip["trip"], limit)
            if end is None:
                end = runaway_end(codes, levels, trip["trip"], trip["polarity"], swap, limit)
                if end is not None:
                    note(f"the {search} search's level with swap {swap} stays on one side of the trip at every code "
                         f"read, {min(levels) * 1e3:.2f} to {max(levels) * 1e3:.2f} mV against {trip['trip'] * 1e3:.2f} mV")
            if end is None:
                raise
            result[swap] = end + 0.5 * np.sign(end)
            note(f"the {search} search's threshold with swap {swap} lies beyond code {end}")
    return result


def wider_codes(search, reads, trips):
    """Codes to read where the fine reads missed a threshold. Where every read lies on one side of the
    trip and the nearest is the lowest or highest code read, the next two codes out and the end of the
    range on that side; otherwise around the crossing that a line through all the reads of that swap
    state predicts. Within the range and not read yet."""
    limit = SEARCHES[search].limit
    wanted = set()
    for swap in (0, 1):
        codes = sorted(code for key_search, code, state in reads if key_search == search and state == swap)
        levels = np.array([level(reads[search, code, swap], trips[search][swap]["gain"]) for code in codes])
        trip = trips[search][swap]["trip"]
        sides = np.sign(levels - trip)
        nearest = codes[int(np.argmin(np.abs(levels - trip)))]
        if np.unique(sides).size == 1 and nearest in (codes[0], codes[-1]):
            outward = -1 if nearest == codes[0] else 1
            wanted |= {nearest + outward, nearest + 2 * outward, outward * limit}
            continue
        if np.unique(sides).size == 1:
            # a peak or trough short of the trip: its neighbours and both ends of the range
            wanted |= {nearest - 1, nearest + 1, -limit, limit}
            continue
        guess = predicted_threshold(codes, levels, trip, limit)
        below = int(np.floor(guess))
        wanted |= {below - 1, below, below + 1, below + 2}
    return unread(search, reads, [code for code in wanted if -limit <= code <= limit])


def unread(search, reads, codes):
    """{code: swap states} of the codes whose reads lack a swap state."""
    wanted = {code: tuple(swap for swap in (0, 1) if (search, code, swap) not in reads) for code in sorted(set(codes))}
    return {code: swaps for code, swaps in wanted.items() if swaps}


def run_sample(sample, searches=ORDER):
    """Every run of one sample; what the figures need."""
    corner = sample.corner
    halves = [search for search in ("i", "q") if search in searches]
    sample.settle_bias()

    # coarse: the chain at code 0 and one step along each axis, then the detector in each mode
    sample.chain_steps("chain_coarse", [ZERO] + [on_axis(search, SEARCHES[search].coarse) for search in searches])
    start = {"common": COMMON_SHARE * corner.vdd, "difference": 0.0}
    plan = []
    for search in searches:
        plan += [(search, 0, (0, 1)), (search, SEARCHES[search].coarse, (0,))]
    coarse, loading = sample.detector_steps("detector_coarse", plan, start)
    rough = {search: predictions(search, coarse) for search in searches}

    # the comparator's trip in each mode and swap state, at the read code nearest its predicted
    # threshold (the replayed outputs only start the gates here); the first in full, the others from a
    # narrow bracket around it
    trips, first = {}, None
    for search in ["iq"] + halves:
        trips[search] = {}
        read = sorted(sample.patterns[SEARCHES[search].axis])
        for swap in (0, 1):
            code = int(np.clip(round(rough[search][swap]), read[0], read[-1]))
            common = coarse[search, 0, swap]["common"]
            if first is None:
                trips[search][swap] = first = sample.trip(search, code, swap, common, 0.0, TRIP_SPAN)
            else:
                trips[search][swap] = sample.trip(search, code, swap, common, first["trip"], TRIP_CHECK_SPAN)
    near = {search: {"common": coarse[search, 0, 0]["common"], "difference": trips[search][0]["trip"]}
            for search in searches}

    # the half-period searches: the chain around each predicted threshold, the detector there, the SARs
    thresholds, logs = {}, {}
    if halves:
        predicted = {search: predictions(search, coarse, trips) for search in halves}
        fine = {search: fine_codes(predicted[search], SEARCHES[search].limit) for search in halves}
        sample.chain_steps("chain_half", [on_axis(search, code) for search in halves for code in fine[search]
                                          if on_axis(search, code) not in sample.chain_reads])
        reads = dict(coarse)
        reads.update(sample.detector_steps("detector_half", [(search, code, swaps) for search in halves
                                                              for code, swaps in fine[search].items()],
                                           near[halves[0]], loading)[0])
        for search in halves:
            for attempt in range(WIDENINGS + 1):
                try:
                    thresholds[search] = thresholds_from(search, reads, trips)
                    break
                except MeasureError:
                    if attempt == WIDENINGS:
                        raise
                    more = wider_codes(search, reads, trips)
                    if not more:
                        raise
                    sample.chain_steps(f"chain_{search}_wider{attempt}", [on_axis(search, code) for code in more
                                                                         if on_axis(search, code) not in sample.chain_reads])
                    reads.update(sample.detector_steps(f"detector_{search}_wider{attempt}",
                                                       [(search, code, swaps) for code, swaps in more.items()],
                                                       near[search], loading)[0])
            logs[search] = sample.search(search, thresholds[search])
        sample.keep_half(logs["i"]["kept"] if "i" in logs else 0, logs["q"]["kept"] if "q" in logs else 0)

    # the I/Q search at the kept half-period codes: the chain and the detector at the coarse I/Q codes
    # there, since the half-period codes move the pair means, then around its thresholds
    def at_kept(code):
        return Codes(code, sample.half["di"], sample.half["dq"])

    step = SEARCHES["iq"].coarse
    sample.chain_steps("chain_iq_coarse", [at_kept(code) for code in (0, step) if at_kept(code) not in sample.chain_reads])
    iq_reads = sample.detector_steps("detector_iq_coarse", [("iq", 0, (0, 1)), ("iq", step, (0,))],
                                     near["iq"], loading)[0]
    predicted_iq = predictions("iq", iq_reads, trips)
    fine_iq = fine_codes(predicted_iq, SEARCHES["iq"].limit)
    sample.chain_steps("chain_iq", [at_kept(code) for code in fine_iq if at_kept(code) not in sample.chain_reads])
    iq_reads.update(sample.detector_steps("detector_iq", [("iq", code, swaps) for code, swaps in fine_iq.items()],
                                          near["iq"], loading)[0])
    try:
        thresholds["iq"] = thresholds_from("iq", iq_reads, trips)
    except MeasureError:
        # two more codes each way and both ends of the range, where a threshold beyond the range shows
        codes = sorted(fine_iq)
        limit = SEARCHES["iq"].limit
        wider = unread("iq", iq_reads, [min(max(code, -limit), limit) for code in
                                        (codes[0] - 2, codes[0] - 1, codes[-1] + 1, codes[-1] + 2, -limit, limit)])
        if not wider:
            raise
        sample.chain_steps("chain_wider", [at_kept(code) for code in wider if at_kept(code) not in sample.chain_reads])
        iq_reads.update(sample.detector_steps("detector_wider", [("iq", code, swaps) for code, swaps in wider.items()],
                                              near["iq"], loading)[0])
        thresholds["iq"] = thresholds_from("iq", iq_reads, trips)
    logs["iq"] = sample.search("iq", thresholds["iq"])

    # the kept codes on the chain, settled as the product holds them
    kept = at_kept(logs["iq"]["kept"])
    sample.kept_read = sample.chain_steps("chain_kept", [kept], KEPT_SETTLE_PERIODS, keep=False)[kept]
    note("pair means' I/Q error on the I/Q axis, code: deg " + ", ".join(
        f"{code}: {worse_edge_deg(sample.chain_reads[at_kept(code)]['pair_mean']):+.2f}" for code in sorted(sample.patterns["iq"])))
    note(f"trips {[(search, swap, round(trips[search][swap]['trip'] * 1e3, 3)) for search in trips for swap in (0, 1)]} mV, "
         f"thresholds {thresholds}, kept {tuple(kept)}, runs {sample.runs}")
    return {"trips": trips, "thresholds": thresholds, "logs": logs, "kept": kept}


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


def figures_of(sample, result):
    corner = sample.corner
    period = corner.period
    kept, thresholds, logs = result["kept"], result["thresholds"], result["logs"]
    figures = instant_figures("", sample.kept_read, period)
    untrimmed = instant_figures("untrimmed_", sample.chain_reads[ZERO], period)
    figures["iq_error_untrimmed_deg"] = untrimmed.pop("untrimmed_iq_error_deg")
    figures.update(untrimmed)

    # each detector against the error at its own pins, at the mean of its two thresholds
    known = sorted(sample.patterns["iq"])
    centre = (thresholds["iq"][0] + thresholds["iq"][1]) / 2
    if known[0] <= centre <= known[-1]:
        middle = pattern_figures(sample.pattern("iq", centre), corner.vdd, period)
        figures["detector_null_deg"] = (middle["pair_mean"]["rise"] + middle["pair_mean"]["fall"]) / 2
    else:
        note(f"the detector's I/Q null lies beyond the code range (code {centre:.1f}), so it has no figure")
    for search in (search for search in ("i", "q") if search in logs):
        pair = pattern_figures(sample.pattern(search, (thresholds[search][0] + thresholds[search][1]) / 2),
                               corner.vdd, period)["instants"]
        # the duty mode compares the pair's two duty cycles, so its null is where the rising and falling
        # spacing errors are equal and opposite: its residual is half their difference. Half their sum is
        # a delay of one output against the other, on both edges, which no duty cycle shows
        figures[f"half_{search}_null_deg"] = (pair["rise"]["pair"][search] - pair["fall"]["pair"][search]) / 2
        figures[f"half_{search}_skew_deg"] = (pair["rise"]["pair"][search] + pair["fall"]["pair"][search]) / 2

    for search in (search for search in ORDER if search in logs):
        prefix = "" if search == "iq" else f"half_{search}_"
        figures.update({f"{prefix}threshold0_code": thresholds[search][0], f"{prefix}threshold1_code": thresholds[search][1],
                        f"{prefix}trip0_mv": result["trips"][search][0]["trip"] * 1e3,
                        f"{prefix}trip1_mv": result["trips"][search][1]["trip"] * 1e3,
                        f"{prefix}first_code": logs[search]["results"][1], f"{prefix}second_code": logs[search]["results"][2],
                        f"{prefix}kept_code": logs[search]["kept"], f"{prefix}cal_fail": logs[search]["fail"],
                        f"{prefix}decision_margin_codes": min(abs(code - thresholds[search][number - 1])
                                                              for number, code, _ in logs[search]["trials"])})
    halves = [figures[f"half_{search}_null_deg"] for search in ("i", "q") if f"half_{search}_null_deg" in figures]
    if halves:
        figures["half_null_deg"] = max(halves, key=abs)
    figures["trip_width_mv"] = max(trip["width"] for search in result["trips"] for trip in result["trips"][search].values()) * 1e3
    return figures


def build_wrappers(folder, searches, closed=()):
    """The SAR wrappers in Icarus that the searches use."""
    sources = [str(ROOT / "bench" / name) for name in ("quad_trim.sv",)] + [str(ROOT / "rtl" / "hp_trim_sar.sv")]
    wanted = {SEARCHES[search].wrapper for search in searches} | set(closed)
    for name, top, options in (("quad_search", "quad_search.sv", []),
                               ("quad_search_half", "quad_search.sv", ["-Pquad_search.HALF=1"]),
                               ("quad_sar", "quad_sar.sv", []),
                               ("quad_sar_half", "quad_sar.sv", ["-Pquad_sar.HALF=1"])):
        if name not in wanted:
            continue
        build = subprocess.run(["iverilog", "-g2012", *options, "-o", str(folder / f"{name}.vvp"),
                                str(ROOT / "bench" / top), *sources], capture_output=True, text=True)
        if build.returncode != 0:
            raise SimulationError(f"iverilog failed on {name}: {build.stderr.strip()[:300]}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--skew-ff", type=float, default=0.0, help="extra load on Q-, fF")
    parser.add_argument("--searches", default=",".join(ORDER),
                        help="the searches to run while designing (i, q, iq); the rows need all three")
    parser.add_argument("--closed", choices=("i", "iq"),
                        help="also run the I pair's half-period search (i) or the I/Q search (iq) from reset "
                             "closed on the transistors and compare its kept code with the bench's")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()

    try:
        searches = tuple(search for search in ORDER if search in arguments.searches.split(","))
        if "iq" not in searches or len(searches) != len(arguments.searches.split(",")):
            raise SimulationError(f"--searches takes i, q and iq, and iq always: {arguments.searches!r}")
        corner = Corner()
        folder = pathlib.Path(arguments.folder)
        folder.mkdir(parents=True, exist_ok=True)
        build_wrappers(folder, searches, {"i": ["quad_sar_half"], "iq": ["quad_sar"]}.get(arguments.closed, []))
        corner.kit_cells = kit_cells(corner.netlist, KIT_CELLS, folder)

        sample = Sample(corner, folder, arguments.skew_ff * 1e-15)
        try:
            result = run_sample(sample, searches)
        finally:
            if sample.session is not None:
                sample.session.close()
        figures = figures_of(sample, result)
        if arguments.closed:
            kept = result["kept"]
            held = Codes(0, 0, 0) if arguments.closed == "i" else Codes(0, kept.di, kept.dq)
            log, closed = closed_search(sample, arguments.closed, held)
            figures["closed_first_code"] = log["results"][1]
            figures["closed_kept_code"] = log["kept"]
            figures["code_difference"] = abs(log["kept"] - result["logs"][arguments.closed]["kept"])
            figures["closed_cal_fail"] = log["fail"]
            figures["closed_iq_error_deg"] = instant_figures("closed_", closed, corner.period)["closed_iq_error_deg"]
        figures["runs"] = sample.runs
    except (SimulationError, MeasureError) as error:
        print(f"quad: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    print(f"cpu_minutes = {spicerun.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
