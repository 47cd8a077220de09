#!/usr/bin/env python3
"""Model bench: the blocks measured at the corner, the real-number model run on them, and its rows."""

import argparse
import importlib.util
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure import MeasureError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.loop import edge_errors  # noqa: E402
from measure.pll import (chain_ripple_pp, following, lock_point, loop_figures, phasor, pick_band,  # noqa: E402
                         read_edges, sampling_gain, settling_tau, signed_gain)
from measure.quad import dtrim_pins  # noqa: E402
from measure.tie import worst_tie_pp  # noqa: E402
from measure.wave import read_wrdata  # noqa: E402
from spicerun import cpu_minutes  # noqa: E402

F_REF = 50e6
SETTLE_FAST = 8e-9
LOCK_WINDOW = (0.5, 1.1)
SETTLE_SLOW = 40e-9
# vreg rings after the operating point for about 60 ns at ss_hot, so the ripple run waits longer
RIPPLE_SETTLE = 100e-9
DIVIDES = (4, 5, 6)
RIPPLE_V = 10e-3
RIPPLE_HZ = 20e6

# The transistor step run starts from a preset a little off lock, and its error still drifts by about
# 150 ps over the first 8 reference cycles. The same run without the step takes that drift out, and 20
# cycles before the step keep the start's fast part clear of it.
STEP_CYCLES_BEFORE = 20
STEP_CYCLES_AFTER = 44
NOMINAL = ROOT / "model" / "params" / "nominal.txt"
MODEL_SOURCES = ["hp_model_pkg.sv", "hp_reg_model.sv", "hp_ring_model.sv", "hp_ringbuf_model.sv",
                 "hp_poly_model.sv", "hp_obuf_model.sv", "hp_div_model.sv", "hp_pfd_model.sv",
                 "hp_cp_model.sv", "hp_lf_model.sv", "hp_qdet_model.sv", "hp_analog_model.sv"]


class BenchError(Exception):
    """A simulation that failed or gave nothing to measure."""


class Corner:
    def __init__(self):
        try:
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set; run under signoff") from None
        self.cpu = 0.0


# ngspice

def spice(corner, name, body):
    """Run one deck in the run folder and return its log; any error voids the run."""
    deck = corner.folder / f"{name}.spice"
    log = corner.folder / f"{name}.log"
    deck.write_text(f"model bench: {name}\n.include {corner.header}\n.include {corner.netlist}\n{body}\n.end\n")
    start = os.times()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True)
    stop = os.times()
    corner.cpu += (stop.children_user - start.children_user) + (stop.children_system - start.children_system)
    log.write_text(result.stdout + result.stderr)
    used = (stop.children_user - start.children_user) + (stop.children_system - start.children_system)
    print(f"model: deck {name}, {used:.1f} s CPU")
    text = result.stdout + result.stderr
    errors = [line for line in text.splitlines()
              if re.search(r"^\s*error|failed!|singular matrix|timestep too small|aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice deck {name} failed (exit {result.returncode}): "
                         + "; ".join(errors[:3]) + f"; see {log}")
    return text


def read_table(path, columns):
    """Rows of numbers a deck echoed to a file."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        if len(parts) != columns:
            raise BenchError(f"{path.name}: expected {columns} numbers, got {line!r}")
        try:
            rows.append([float(part) for part in parts])
        except ValueError:
            raise BenchError(f"{path.name}: unparsed line {line!r}") from None
    if not rows:
        raise BenchError(f"{path.name} is empty")
    return rows


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


# the ring: every band at vmid, then the bands search picks at points around their lock points

SUPPLIES = """
vsup vdd_dc 0 {vdd}
vripple vdd vdd_dc sin(0 {ripple} 20meg)
xbias vdd 0 pd ib_cp ib_buf ib_det vref_reg vmid hp_bias
xregring vdd 0 pd vref_reg vreg vreg_ok hp_reg
xregbuf vdd 0 pd vref_reg vbuf vbuf_ok hp_reg
vpd pd_src 0 0
rpd pd_src pd 1k
"""

RING = """
* band code and control voltage through a source resistance
rb2 b2_src band[2] 1k
rb1 b1_src band[1] 1k
rb0 b0_src band[0] 1k
rctl vctrl_src vctrl 1k
cctl vctrl 0 2.2p

xring vreg 0 pd vctrl band[2] band[1] band[0] o1p o1n o2p o2n o3p o3n hp_ring

* load: ring buffer, polyphase at code 0, and the divider's clock input
* The divider's TSPC nodes cost more time steps than the rest together, so 15 fF stands in for its
* clock pin here; the divider itself is timed in the pfd_div deck.
vlow low 0 0
rbypass low bypass 1k
rrefin low refin 1k
xbuf vdd vbuf 0 bypass refin o1p o1n o2p o2n o3p o3n ckp ckn ckdiv hp_ringbuf
xpoly 0 ckp ckn vmid low low low low low low low low low low low low poly_ip poly_in poly_qp poly_qn hp_poly
cdiv ckdiv 0 15f
.ic v(o1p)=0 v(o1n)=0.9
.options method=trap
"""


def pwl(segments, levels):
    """A PWL source text that holds each level over its (start, stop) segment, with 100 ps steps."""
    points = []
    for (first, last, _), level in zip(segments, levels):
        points += [f"{first + (100e-12 if first > 0 else 0):.4e} {level}", f"{last:.4e} {level}"]
    return f"pwl({' '.join(points)})"


def ring_deck(corner, name, points, settle):
    """Frequency at each (band, vctrl, f_guess) point of one continuous run; vctrl None means vmid.

    The band code and vctrl step from one point to the next, and each point is timed over the edges
    after its settling time. One transient avoids an operating point for every point. The ring's
    control stage settles within a few nanoseconds of a band change but takes about 40 ns after a
    step of vctrl or a start from the operating point, so the first point and every vctrl step get
    SETTLE_SLOW. At vmid, vctrl is held by
    1 kOhm to hp_bias's vmid, as the pump's hold switch holds it during band search.
    """
    segments, start = [], 0.0
    for index, (_, _, f_guess) in enumerate(points):
        wait = SETTLE_SLOW if index == 0 else settle
        segments.append((start, start + wait + 4 / f_guess, wait))
        start = segments[-1][1]
    lines = [".param ripple=0", SUPPLIES, RING]
    for bit in (2, 1, 0):
        levels = [f"{corner.vdd * ((band >> bit) & 1):.4f}" for band, _, _ in points]
        lines.append(f"vb{bit} b{bit}_src 0 {pwl(segments, levels)}")
    if all(vctrl is None for _, vctrl, _ in points):
        lines.append("vhold vmid vctrl_src 0")
    else:
        lines.append(f"vctl vctrl_src 0 {pwl(segments, [f'{vctrl:.5f}' for _, vctrl, _ in points])}")
    period = min(1 / f_guess for _, _, f_guess in points)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"tran {period / 60:.4e} {start:.4e} 0 {period / 60:.4e}",
              f"wrdata {name}.txt v(o3p) v(o3n) v(vctrl) v(vmid)", ".endc"]
    spice(corner, name, "\n".join(lines))

    waves = read_wrdata(corner.folder / f"{name}.txt")
    ring_edges = crossings(waves["time"], waves["o3p"] - waves["o3n"], 0.0, "rise")
    rows, taus = [], []
    for index, ((first, last, wait), (band, _, _)) in enumerate(zip(segments, points)):
        inside = ring_edges[(ring_edges >= first + wait) & (ring_edges <= last)]
        if inside.size < 4:
            raise BenchError(f"{name}: {inside.size} ring edges in band {band}'s window")
        freq = (inside.size - 1) / (inside[-1] - inside[0])
        vnow = float(np.interp(inside[-1], waves["time"], waves["vctrl"]))
        rows.append((band, vnow, freq))

        # the control stage's settling after each step of vctrl, from the ring's periods
        if index > 0 and wait >= SETTLE_SLOW:
            after = ring_edges[(ring_edges >= first + 1e-9) & (ring_edges <= last)]
            try:
                taus.append(settling_tau(after[1:], np.diff(after)))
            except MeasureError:
                pass
    return float(waves["vmid"][-1]), rows, taus


def measure_ring(corner):
    # a low guess of each band's frequency, so every window holds enough edges on any ring
    guess = {band: 2.7e8 / (1 + 0.28 * band) for band in range(8)}
    vmid, rows, _ = ring_deck(corner, "ring_vmid", [(band, None, guess[band]) for band in range(8)], SETTLE_FAST)
    f_vmid = {band: freq for band, _, freq in rows}
    if len(f_vmid) != 8 or any(not (1e7 < f < 2e9) for f in f_vmid.values()):
        raise BenchError(f"ring frequencies at vmid out of reach: {f_vmid}")

    picks = {}
    for n in DIVIDES:
        band, count, visited = pick_band(f_vmid, n, F_REF)
        picks[n] = band

    # two more points on each picked band, 0.06 V either side of a first guess of its lock point
    points = []
    for band in sorted(set(picks.values())):
        target = F_REF * min(n for n in DIVIDES if picks[n] == band)
        guess_v = vmid + (target - f_vmid[band]) / (0.45 * f_vmid[band])
        guess_v = min(max(guess_v, 0.5), 1.2)
        low, high = guess_v - 0.06, guess_v + 0.06
        if abs(low - vmid) < 0.03 or abs(high - vmid) < 0.03:
            low, high = vmid - 0.06, vmid + 0.06
        points += [(band, low, 0.8 * f_vmid[band]), (band, high, 0.8 * f_vmid[band])]
    _, more, taus = ring_deck(corner, "ring_lock", points, SETTLE_SLOW)
    if not taus:
        raise BenchError("no step of vctrl in ring_lock gave the control stage's time constant")

    # K_vco and the lock point from the parabola through vmid and the two points, or from the chord of
    # the two points where the parabola strays
    curves = {band: [(vmid, f_vmid[band])] for band in set(picks.values())}
    bracket = {band: [] for band in curves}
    for band, vctrl, freq in more:
        curves[band].append((vctrl, freq))
        bracket[band].append((vctrl, freq))
    locks = {}
    for n in DIVIDES:
        band = picks[n]
        vs, fs = zip(*bracket[band])
        try:
            vlock, gain, _ = lock_point(vs, fs, n * F_REF)
            # the parabola through vmid and both points follows the knee near 0.6 V better than the chord
            vs3, fs3 = zip(*curves[band])
            vlock3, gain3, _ = lock_point(vs3, fs3, n * F_REF)
            if min(vs3) <= vlock3 <= max(vs3) and abs(vlock3 - vlock) < 0.03:
                vlock, gain = vlock3, gain3
        except MeasureError as error:
            points = ", ".join(f"{f / 1e6:.1f} MHz at {v:.3f} V" for v, f in bracket[band])
            raise BenchError(f"N = {n}, band {band} (at vmid {f_vmid[band] / 1e6:.1f} MHz): no lock point "
                             f"from {points}: {error}") from None
        locks[n] = {"band": band, "vctrl": vlock, "kvco": gain}

    # each band's shape for the model: a parabola through the three points where it keeps rising over
    # the lock window, a straight line through them where it would not, scaled from the nearest
    # measured band elsewhere
    shape = {}
    for band in curves:
        u = np.array([v for v, _ in curves[band]]) - vmid
        f = np.array([f for _, f in curves[band]])
        a, b, _ = np.polyfit(u, f, 2)
        ends = [b + 2 * a * (edge - vmid) for edge in LOCK_WINDOW]
        if min(ends) < 0.5 * b:
            a, (b, _) = 0.0, np.polyfit(u, f, 1)
        shape[band] = (b / f_vmid[band], 2 * a / f_vmid[band])
    ring = {"vmid": vmid, "f_vmid": f_vmid, "slope": {}, "curve": {}, "points": curves,
            "tau": float(np.median(taus))}
    for band in range(8):
        nearest = min(shape, key=lambda fitted: abs(fitted - band))
        ring["slope"][band] = shape[nearest][0] * f_vmid[band]
        ring["curve"][band] = shape[nearest][1] * f_vmid[band]
    return ring, locks


# pump and filter: UP and DN currents and leakage over vctrl, and R1, C1 and C2 at the loaded control node

PUMP = """
vsup vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vset vset 0 0.85

* three pumps, each from its own hp_bias: UP on, DN on, both off
xbiasu vdd 0 low ibu ibbu ibdu vrefu vmidu hp_bias
xbiasd vdd 0 low ibd ibbd ibdd vrefd vmidd hp_bias
xbiasl vdd 0 low ibl ibbl ibdl vrefl vmidl hp_bias
vsu vset vcu 0
vsd vset vcd 0
vsl vset vcl 0
xcpu vdd 0 low ibu high low low vmidu vcu hp_cp
xcpd vdd 0 low ibd low high low vmidd vcd hp_cp
xcpl vdd 0 low ibl low low low vmidl vcl hp_cp
xlfu vcu 0 hp_lf
xlfd vcd 0 hp_lf
xlfl vcl 0 hp_lf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vset 0.4 1.3 0.01
let iup = -i(vsu)
let idn = i(vsd)
let ileak = -i(vsl)
wrdata pump_dc.txt iup idn ileak
.endc
"""

# The loaded control node has a deck of its own: with the ring in it, the pump deck's dc sweep took
# 34 s at ss_hot.
CONTROL_LOAD = """
vsup vdd 0 {vdd}
vlow low 0 0

* the control node as the loop loads it, driven by a 1 A ac current for its admittance
* hp_ring's control input adds about a third to C2, so the ring and an idle pump sit on hp_lf here.
xbiasz vdd 0 low ibz ibbz ibdz vrefz vmidz hp_bias
xregz vdd 0 low vrefz vregz vregz_ok hp_reg
xringz vregz 0 low vz bz2 bz1 bz0 z1p z1n z2p z2n z3p z3n hp_ring
xcpz vdd 0 low ibz low low low vmidz vz hp_cp
xlfz vz 0 hp_lf
{bands}
vzset vzset 0 {vlock}
rdc vzset vz 1e9
iac 0 vz ac 1

.control
set num_threads=1
ac lin 1 1e3 1e3
let y = 1 / v(vz)
print real(y) imag(y) > filter_1k.txt
ac lin 1 2e6 2e6
let y = 1 / v(vz)
print real(y) imag(y) > filter_2meg.txt
ac lin 1 1e8 1e8
let y = 1 / v(vz)
print real(y) imag(y) > filter_100meg.txt
.endc
"""


def read_print(path):
    """The admittance of a one-point ngspice print."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(real|imag)\(y\)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if set(found) != {"real", "imag"}:
        raise BenchError(f"{path.name}: no real and imaginary parts")
    return found["real"], found["imag"]


def measure_pump(corner, locks):
    lock = locks[5]
    bands = "\n".join(f"vbz{bit} bz{bit} 0 {corner.vdd * level}"
                      for bit, level in zip((2, 1, 0), bits(lock["band"], 3)))
    spice(corner, "pump", PUMP)
    spice(corner, "control_load", CONTROL_LOAD.replace("{bands}", bands).replace("{vlock}", f"{lock['vctrl']:.6f}"))
    path = corner.folder / "pump_dc.txt"
    if not path.exists():
        raise BenchError("pump_dc.txt was not written")
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"pump_dc.txt: garbled ({error})") from None
    if rows.shape[1] != 4 or rows.shape[0] < 10:
        raise BenchError(f"pump_dc.txt: expected 4 columns of the sweep, got {rows.shape}")
    vset, iup, idn, ileak = rows.T
    pump = {"vctrl": vset, "up": iup, "dn": idn, "leak": ileak}

    filt = {}
    y_low = complex(*read_print(corner.folder / "filter_1k.txt"))
    y_mid = complex(*read_print(corner.folder / "filter_2meg.txt"))
    y_high = complex(*read_print(corner.folder / "filter_100meg.txt"))
    c_total = y_low.imag / (2 * math.pi * 1e3)
    c2 = y_high.imag / (2 * math.pi * 1e8)
    branch = 1 / (y_mid - 2j * math.pi * 2e6 * c2)
    filt["r1"] = branch.real
    filt["c2"] = c2
    filt["c1"] = c_total - c2
    if not all(math.isfinite(value) and value > 0 for value in filt.values()):
        raise BenchError(f"filter fit gave {filt}")
    return pump, filt


# phase detector and divider: reset path, clock delay and divide delay

def measure_pfd_div(corner):
    period = 1 / F_REF
    tck = 1 / (5 * F_REF)
    half = corner.vdd / 2
    body = f"""
vsup vdd 0 {{vdd}}
vlow low 0 0
vhigh high 0 {{vdd}}

* reference and feedback aligned, each through a kit inverter as from the logic and divider
vref ref_src 0 pulse({{vdd}} 0 5n 50p 50p {period / 2:.4e} {period:.4e})
vfb fb_src 0 pulse({{vdd}} 0 5n 50p 50p {period / 2:.4e} {period:.4e})
xiref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
xifb fb_src 0 0 vdd vdd fbp sky130_fd_sc_hd__inv_1
ren high en 1k
xpfd vdd 0 en ref fbp up dn wide hp_pfd

* load: hp_cp with its bias
xbias vdd 0 low ib_cp ib_buf ib_det vref_reg vmid hp_bias
xcp vdd 0 low ib_cp up dn low vmid vctrl hp_cp
xlf vctrl 0 hp_lf
cwide wide 0 4f

* divider at N = 5 from a 0.25 GHz clock with 60 ps edges
vck ck_src 0 pulse({{vdd}} 0 1n 60p 60p {tck / 2 - 60e-12:.4e} {tck:.4e})
xick ck_src 0 0 vdd vdd ck sky130_fd_sc_hd__inv_1
rrst high rst_n 1k
xdiv vdd 0 rst_n ck high low high fb hp_div
cfbl fb 0 5f

.ic v(vctrl)=0.85
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 45n 0 20p
meas tran up_width trig v(up) val={half} rise=2 targ v(up) val={half} fall=2
meas tran dn_width trig v(dn) val={half} rise=2 targ v(dn) val={half} fall=2
meas tran clock_delay trig v(ref) val={half} rise=2 targ v(up) val={half} rise=2
wrdata pfd_div.txt v(ck) v(fb)
echo "$&up_width $&dn_width $&clock_delay" > pfd.txt
.endc
"""
    spice(corner, "pfd_div", body)
    up_width, dn_width, clock_delay = read_table(corner.folder / "pfd.txt", 3)[0]
    waves = read_wrdata(corner.folder / "pfd_div.txt")
    ck_edges = crossings(waves["time"], waves["ck"], corner.vdd / 2, "rise")
    fb_edges = crossings(waves["time"], waves["fb"], corner.vdd / 2, "rise")
    periods = np.diff(fb_edges)
    if periods.size < 1 or np.any(np.abs(periods - 5 * tck) > 0.1 * tck):
        raise BenchError(f"divider periods {periods} s at N = 5, expected {5 * tck:.4e} s")
    delays = []
    for edge in fb_edges:
        before = ck_edges[ck_edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise BenchError("no divider edge to time")
    return {"reset": 0.5 * (up_width + dn_width), "clock": clock_delay, "div": float(np.median(delays))}


# ripple: the ring at the N = 5 lock point through the whole buffer chain, 10 mV of 20 MHz on vdd

def measure_ripple(corner, ring, locks):
    lock = locks[5]
    period = 1 / (5 * F_REF)
    b2, b1, b0 = bits(lock["band"], 3)
    stop = RIPPLE_SETTLE + 1 / RIPPLE_HZ + 2 * period
    body = "\n".join([
        f".param ripple={RIPPLE_V}", SUPPLIES, RING,
        f"vb2 b2_src 0 {corner.vdd * b2}", f"vb1 b1_src 0 {corner.vdd * b1}", f"vb0 b0_src 0 {corner.vdd * b0}",
        f"vctl vctrl_src 0 {lock['vctrl']:.6f}",
        "xobufi vdd 0 pd ib_buf vref_reg poly_ip poly_in 0 0 0 0 0 0 0 0 i_p i_n obuf_nbf obuf_ncasf hp_obuf",
        "xobufq vdd 0 pd ib_buf vref_reg poly_qp poly_qn 0 0 0 0 0 0 0 0 q_p q_n obuf_nbf obuf_ncasf hp_obuf",
        "cip i_p 0 50f", "cin i_n 0 50f", "cqp q_p 0 50f", "cqn q_n 0 50f",
        "rswap low swap 1k", "rstrobe low strobe 1k",
        "xdet vdd 0 pd ib_det i_p i_n q_p q_n swap strobe 0 0 dec hp_qdet",
        "cdec dec 0 2f",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran 5p {stop:.4e} 0 {period / 200:.4e}",
        "wrdata ripple.txt v(vdd) v(vreg) v(vbuf) v(o3p) v(o3n) v(ckp) v(ckn) v(ckdiv) "
        "v(poly_ip) v(poly_in) v(poly_qp) v(poly_qn) v(i_p) v(i_n) v(q_p) v(q_n)",
        ".endc"])
    spice(corner, "ripple", body)
    waves = read_wrdata(corner.folder / "ripple.txt")
    t = waves["time"]
    keep = t >= RIPPLE_SETTLE

    vdd_phasor = phasor(t[keep], waves["vdd"][keep], RIPPLE_HZ)
    vreg_phasor = phasor(t[keep], waves["vreg"][keep], RIPPLE_HZ)
    vbuf_phasor = phasor(t[keep], waves["vbuf"][keep], RIPPLE_HZ)

    def edges(name, negative=None, level=0.0, edge="rise"):
        value = waves[name] - (waves[negative] if negative else 0.0)
        found = crossings(t, value, level, edge)
        return found[found >= RIPPLE_SETTLE]

    def gain_against(times, values, supply):
        return signed_gain(times, values, supply, RIPPLE_HZ)

    ring_edges = edges("o3p", "o3n")
    if ring_edges.size < 8:
        raise BenchError(f"only {ring_edges.size} ring edges in the ripple run")
    periods = np.diff(ring_edges)
    mean_period, period_gain = gain_against(ring_edges[:-1] + periods / 2, periods, vreg_phasor)
    result = {"kvreg": -period_gain / mean_period ** 2,
              "rejection_ring_db": -20 * math.log10(abs(vreg_phasor) / abs(vdd_phasor)),
              "rejection_buf_db": -20 * math.log10(abs(vbuf_phasor) / abs(vdd_phasor)),
              "vreg": float(np.mean(waves["vreg"][keep])), "vbuf": float(np.mean(waves["vbuf"][keep]))}

    # ring buffer and polyphase from input crossing to output crossing, on the edges of either direction
    stages = [("ringbuf", edges("ckp", "ckn"), edges("ckp", "ckn", edge="fall"), vbuf_phasor),
              ("poly", edges("poly_ip", "poly_in"), edges("poly_ip", "poly_in", edge="fall"), vbuf_phasor)]
    start = ring_edges
    for name, rising, falling, supply in stages:
        best = None
        for out in (rising, falling):
            times, delay = following(start, out)
            if delay.size < 8:
                continue
            if best is None or np.mean(delay) < np.mean(best[1]):
                best = (times, delay, out)
        if best is None:
            raise BenchError(f"no {name} edges follow its input in the ripple run")
        times, delay, out = best
        if np.mean(delay) > period / 2:
            raise BenchError(f"{name} delay {np.mean(delay):.3e} s is over half a period")
        result[f"{name}_delay"], result[f"{name}_gain"] = gain_against(times, delay, supply)
        start = out

    # The ADC samples on the rising edges of the four outputs, and hp_obuf's rising and falling edges
    # move differently with vdd, so its gain is fitted on the rising edges, the worst of the four.
    inputs = {"I": waves["poly_ip"] - waves["poly_in"], "Q": waves["poly_qp"] - waves["poly_qn"]}
    buffers = {"I+": (inputs["I"], waves["i_p"]), "I-": (inputs["I"], waves["i_n"]),
               "Q+": (inputs["Q"], waves["q_p"]), "Q-": (inputs["Q"], waves["q_n"])}
    worst, delay, gain, fits = sampling_gain(t, buffers, corner.vdd / 2, vdd_phasor, RIPPLE_HZ, RIPPLE_SETTLE)
    if delay > period / 2:
        raise BenchError(f"obuf delay {delay:.3e} s is over half a period")
    result["obuf_delay"], result["obuf_gain"], result["obuf_worst"] = delay, gain, worst
    result["obuf_fits"] = fits

    times, delay = following(ring_edges, edges("ckdiv", level=corner.vdd / 2))
    result["div_tap_delay"] = float(np.mean(delay))

    # I/Q error at code 0, the mean of the rising- and falling-edge errors
    errors = []
    for edge in ("rise", "fall"):
        ip = edges("i_p", level=corner.vdd / 2, edge=edge)
        qp = edges("q_p", level=corner.vdd / 2, edge=edge)
        times, lag = following(ip, qp)
        errors.append(float(np.mean(lag / mean_period * 360.0 - 90.0)))
    result["iq_error_deg"] = float(np.mean(errors))

    # Each pair's spacing at code 0 (the - output's rising edge less the + output's, less half a
    # period), over the + edges of one ripple period so that the ripple cancels, and the slope of the
    # pair's input at its crossings, which sets how far a dtrim code moves the crossing.
    for pair in ("i", "q"):
        plus = edges(f"{pair}_p", level=corner.vdd / 2)
        minus = edges(f"{pair}_n", level=corner.vdd / 2)
        plus = plus[plus < RIPPLE_SETTLE + 1 / RIPPLE_HZ]
        times, lag = following(plus, minus)
        if lag.size < 8:
            raise BenchError(f"only {lag.size} {pair.upper()}- edges follow {pair.upper()}+ in the ripple run")
        result[f"{pair}_spacing"] = float(np.mean(lag)) - mean_period / 2
        wave = waves[f"poly_{pair}p"] - waves[f"poly_{pair}n"]
        slopes = np.abs(np.gradient(wave, t))
        cross = np.concatenate([edges(f"poly_{pair}p", f"poly_{pair}n", edge=edge) for edge in ("rise", "fall")])
        result[f"{pair}_input_slope"] = float(np.mean(np.interp(cross, t, slopes)))
    return result


# half-period trim: hp_obuf's crossing shift per dtrim code

# Codes held in turn on the I instance; the Q instance takes the opposite codes, so both are timed.
HALF_CODES = (0, 32, -32)
HALF_SETTLE_PERIODS = 30
HALF_HOLD_PERIODS = 8


def measure_half(corner, ripple):
    """hp_obuf's spacing per dtrim code, from both instances on sines at the N = 5 frequency.

    The sines are about vmid with the slope at their crossings that hp_poly gave each pair in the
    ripple run, so a code moves the crossing as far as on the chain. Each code is held for
    HALF_HOLD_PERIODS after HALF_SETTLE_PERIODS of settling at code 0 (the bias filters drift for a
    while after the outputs start to switch), and the spacing is timed over the last five periods of
    each hold.
    """
    freq = 5 * F_REF
    period = 1 / freq
    edge = 20e-12
    starts = [HALF_SETTLE_PERIODS * period + index * HALF_HOLD_PERIODS * period for index in range(len(HALF_CODES))]
    starts[0] = 0.0
    stop = HALF_SETTLE_PERIODS * period + len(HALF_CODES) * HALF_HOLD_PERIODS * period
    windows = [(HALF_SETTLE_PERIODS * period + (index + 1) * HALF_HOLD_PERIODS * period - 5 * period,
                HALF_SETTLE_PERIODS * period + (index + 1) * HALF_HOLD_PERIODS * period)
               for index in range(len(HALF_CODES))]

    def pin_pwl(levels):
        points = [f"0 {corner.vdd * levels[0]}"]
        for start, before, level in zip(starts[1:], levels, levels[1:]):
            points += [f"{start:.4e} {corner.vdd * before}", f"{start + edge:.4e} {corner.vdd * level}"]
        return f"pwl({' '.join(points)})"

    lines = ["vsup vdd 0 {vdd}", "vpd pd_src 0 0", "rpd pd_src pd 1k",
             "xbias vdd 0 pd ib_cp ib_buf ib_det vref_reg vmid hp_bias",
             "xdcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1",
             "xddet ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1"]
    for pair, phase in (("i", 0), ("q", -90)):
        amplitude = ripple[f"{pair}_input_slope"] / (2 * math.pi * freq)
        lines += [f"v{pair}p {pair}p_src vmid sin(0 {amplitude / 2:.5f} {freq:.6e} 0 0 {phase})",
                  f"v{pair}n {pair}n_src vmid sin(0 {-amplitude / 2:.5f} {freq:.6e} 0 0 {phase})",
                  f"r{pair}p {pair}p_src poly_{pair}p 1k", f"r{pair}n {pair}n_src poly_{pair}n 1k",
                  f"c{pair}p poly_{pair}p 0 30f", f"c{pair}n poly_{pair}n 0 30f"]
        sign = 1 if pair == "i" else -1
        pins = [dtrim_pins(sign * code, f"d{pair}") for code in HALF_CODES]
        for bit in range(8):
            name = f"d{pair}{bit}"
            levels = [p[name] for p in pins]
            lines.append(f"v{name} {name} 0 {pin_pwl(levels) if len(set(levels)) > 1 else corner.vdd * levels[0]}")
        dtrim = " ".join(f"d{pair}{bit}" for bit in range(7, -1, -1))
        lines += [f"xobuf{pair} vdd 0 pd ib_buf vref_reg poly_{pair}p poly_{pair}n {dtrim} {pair}_p {pair}_n "
                  "obuf_nbf obuf_ncasf hp_obuf",
                  f"c{pair}op {pair}_p 0 52.5f", f"c{pair}on {pair}_n 0 52.5f"]
    lines += [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 5p {stop:.4e} 0 {period / 200:.4e}", "wrdata half.txt v(i_p) v(i_n) v(q_p) v(q_n)", ".endc"]
    spice(corner, "half", "\n".join(lines))

    waves = read_wrdata(corner.folder / "half.txt")
    t = waves["time"]
    spacing = {}
    for pair in ("i", "q"):
        plus = crossings(t, waves[f"{pair}_p"], corner.vdd / 2, "rise")
        minus = crossings(t, waves[f"{pair}_n"], corner.vdd / 2, "rise")
        for code, (first, last) in zip(HALF_CODES, windows):
            inside = plus[(plus >= first) & (plus < last - period / 2)]
            times, lag = following(inside, minus)
            if lag.size < 3:
                raise BenchError(f"half: only {lag.size} {pair.upper()} edges at code {code}")
            spacing[(pair, code if pair == "i" else -code)] = float(np.mean(lag)) - period / 2
    steps = {pair: (spacing[(pair, 32)] - spacing[(pair, -32)]) / 64 for pair in ("i", "q")}
    if not all(step > 0 for step in steps.values()):
        raise BenchError(f"half: a positive code did not lengthen + ({steps})")
    return {"spacing": spacing, "steps": steps, "step": float(np.mean(list(steps.values()))),
            "amplitude": {pair: ripple[f"{pair}_input_slope"] / (2 * math.pi * freq) for pair in ("i", "q")}}


# parameter file

def nominal():
    values = {}
    for line in NOMINAL.read_text().splitlines():
        parts = line.split()
        if len(parts) == 2 and not parts[0].startswith("#"):
            values[parts[0]] = float(parts[1])
    return values


def write_params(corner, ring, locks, pump, filt, pfd, ripple, half):
    params = nominal()
    measured = set()

    def put(name, value):
        if name not in params:
            raise BenchError(f"parameter {name} is not in the nominal file")
        params[name] = float(value)
        measured.add(name)

    put("supply_vdd_v", corner.vdd)
    put("bias_vmid_v", ring["vmid"])
    put("reg_ring_vout_v", ripple["vreg"])
    put("reg_buf_vout_v", ripple["vbuf"])
    put("reg_ring_rejection_db", ripple["rejection_ring_db"])
    put("reg_buf_rejection_db", ripple["rejection_buf_db"])
    for band in range(8):
        put(f"ring_f_b{band}_hz", ring["f_vmid"][band])
        put(f"ring_k_b{band}_hz_per_v", ring["slope"][band])
        put(f"ring_c_b{band}_hz_per_v2", ring["curve"][band])
    put("ring_kvreg_hz_per_v", ripple["kvreg"])
    put("ring_control_tau_s", ring["tau"])
    put("ring_fit_low_v", LOCK_WINDOW[0])
    put("ring_fit_high_v", LOCK_WINDOW[1])
    put("ringbuf_delay_s", ripple["ringbuf_delay"])
    put("ringbuf_kvbuf_s_per_v", ripple["ringbuf_gain"])
    put("ringbuf_div_delay_s", ripple["div_tap_delay"])
    put("poly_delay_s", ripple["poly_delay"])
    put("poly_kvbuf_s_per_v", ripple["poly_gain"])
    put("poly_iq_error_deg", ripple["iq_error_deg"])
    put("obuf_delay_s", ripple["obuf_delay"])
    put("obuf_kvdd_s_per_v", ripple["obuf_gain"])
    # The model's obuf is fed an exact half period, so each pair's spacing on the chain at code 0 is
    # its offset, and the step is hp_obuf's alone.
    put("obuf_i_offset_s", ripple["i_spacing"])
    put("obuf_q_offset_s", ripple["q_spacing"])
    if half is not None:
        put("obuf_dtrim_step_s", half["step"])
    put("div_delay_s", pfd["div"])
    put("pfd_clock_delay_s", pfd["clock"])
    put("pfd_reset_delay_s", pfd["reset"])

    # pump currents: a straight line through the lock points
    vlocks = np.array([locks[n]["vctrl"] for n in DIVIDES])
    up = np.interp(vlocks, pump["vctrl"], pump["up"])
    dn = np.interp(vlocks, pump["vctrl"], pump["dn"])
    up_slope, up_mid = np.polyfit(vlocks - ring["vmid"], up, 1)
    dn_slope, dn_mid = np.polyfit(vlocks - ring["vmid"], dn, 1)
    put("cp_up_a", up_mid)
    put("cp_dn_a", dn_mid)
    put("cp_up_slope_a_per_v", up_slope)
    put("cp_dn_slope_a_per_v", dn_slope)
    put("cp_leak_a", float(np.mean(np.interp(vlocks, pump["vctrl"], pump["leak"]))))
    for n, i_up, i_dn in zip(DIVIDES, up, dn):
        locks[n]["up"], locks[n]["dn"] = float(i_up), float(i_dn)

    put("lf_r1_ohm", filt["r1"])
    put("lf_c1_f", filt["c1"])
    put("lf_c2_f", filt["c2"])

    path = corner.folder / "model_params.txt"
    with open(path, "w") as stream:
        stream.write(f"# model parameters at {corner.name}, measured by the model bench on the schematic;\n")
        stream.write("# a name marked 'stated' keeps its nominal value\n")
        for name, value in params.items():
            note = "" if name in measured or name.startswith(("knob_", "assert_", "lf_tick", "lf_vctrl")) \
                else "   # stated"
            stream.write(f"{name} {value:.9g}{note}\n")
    return path, params


# Icarus runs

def compile_model(corner, top_sources, output):
    sources = [str(ROOT / "model" / name) for name in MODEL_SOURCES] + [str(source) for source in top_sources]
    missing = [source for source in sources if not os.path.exists(source)]
    if missing:
        raise BenchError(f"missing model sources: {missing}")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output)] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()[:500]}")


def run_vvp(corner, image, arguments, name):
    start = os.times()
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=corner.folder, capture_output=True, text=True)
    stop = os.times()
    corner.cpu += (stop.children_user - start.children_user) + (stop.children_system - start.children_system)
    (corner.folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr or "ERROR" in result.stdout + result.stderr:
        raise BenchError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def ripple_jitter(corner, image, params_path, locks, n):
    """Peak-to-peak TIE of the four outputs in lock, with 10 mV of 20 MHz on vdd."""
    lock = locks[n]
    path = corner.folder / f"ripple_n{n}.edges"
    settle_ns, stop_ns = 4000.0, 6000.0
    run_vvp(corner, image, [f"+params={params_path}", f"+band={lock['band']}", f"+n={n}",
                            f"+vstart={lock['vctrl']:.6f}", f"+stop_ns={stop_ns}", f"+edges={path.name}",
                            f"+ripple_mv={RIPPLE_V * 1e3}", f"+ripple_hz={RIPPLE_HZ}"], f"ripple_n{n}")
    edges = read_edges(path)
    outputs = [edges[name] * 1e-9 for name in ("i_p", "q_p", "i_n", "q_n")]
    return worst_tie_pp(outputs, settle_ns * 1e-9, 1 / RIPPLE_HZ)


def worst_residual_scale(ring, n):
    """Scale on every band's frequency that puts N's target midway between its band and the next one.

    The neighbour is the band next to the picked one on the far side of the target. With the target
    midway between them at vmid, search leaves the largest residual that it can leave for the loop to
    pull in. A band at the end of the plan with the target beyond it keeps its own residual (scale 1).
    """
    target = n * F_REF
    band, _, _ = pick_band(ring["f_vmid"], n, F_REF)
    order = sorted(range(8), key=lambda code: ring["f_vmid"][code])
    place = order.index(band)
    step = -1 if ring["f_vmid"][band] > target else 1
    if not 0 <= place + step < 8:
        return 1.0, band, band
    other = order[place + step]
    return 2 * target / (ring["f_vmid"][band] + ring["f_vmid"][other]), band, other


def lock_time(corner, image, params, ring, n):
    """Loop closure to the lock flag in a cold start of the logic on the model, worst residual."""
    scale, band, other = worst_residual_scale(ring, n)
    path = corner.folder / f"lock_n{n}.params"
    with open(path, "w") as stream:
        for name, value in params.items():
            stream.write(f"{name} {scale if name == 'knob_ring_fscale' else value:.9g}\n")
    report = corner.folder / f"lock_n{n}.txt"
    # the regulators' rise and the sequencer's wait for it come before band search, up to about 45 us
    run_vvp(corner, image, [f"+params={path.name}", f"+n={n}", "+stop_ns=100000", f"+report={report.name}"],
            f"lock_n{n}")
    values = {}
    for line in report.read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    if values.get("assert_failures", 1) != 0:
        raise BenchError(f"lock run at N = {n}: {values.get('assert_failures')} assertion failures")
    if values.get("locked_ns", -1) < 0 or values.get("closed_ns", -1) < 0:
        raise BenchError(f"lock run at N = {n}: no lock within 100 us (bands {band} and {other}, scale {scale:.4f})")
    print(f"model: lock at N = {n}: bands {band} and {other} at vmid scaled by {scale:.4f}, "
          f"band {int(values['band'])} kept, cal_fail {int(values['cal_fail'])}, "
          f"{int(values.get('searches', -1))} trim searches after loop closure (strobes: I pair "
          f"{int(values.get('strobes_i', -1))}, Q pair {int(values.get('strobes_q', -1))}, I/Q "
          f"{int(values.get('strobes_iq', -1))}), dtrim kept I {int(values.get('dtrim_i', 0))}, "
          f"Q {int(values.get('dtrim_q', 0))}")
    return (values["locked_ns"] - values["closed_ns"]) * 1e-9


def noise_estimate(corner, locks, filt, pfd_reset, n):
    """rj_rms_ps of one lock point from the noise budget script."""
    lock = locks[n]
    point = corner.folder / f"lock_point_n{n}.txt"
    point.write_text("".join(f"{name} {value}\n" for name, value in (
        ("n", n), ("fref_hz", F_REF), ("fvco_hz", n * F_REF), ("band", lock["band"]),
        ("vctrl_v", f"{lock['vctrl']:.6f}"), ("kvco_hz_per_v", f"{lock['kvco']:.6g}"),
        ("icp_a", f"{0.5 * (lock['up'] + lock['dn']):.6g}"), ("r1_ohm", f"{filt['r1']:.6g}"),
        ("c1_f", f"{filt['c1']:.6g}"), ("c2_f", f"{filt['c2']:.6g}"),
        ("pfd_reset_delay_s", f"{pfd_reset:.6g}"))))
    script = ROOT / "model" / "noise_budget.py"
    if not script.exists():
        raise BenchError("model/noise_budget.py is missing, so random jitter can't be estimated")
    start = os.times()
    result = subprocess.run([sys.executable, str(script), "--point", point.name], cwd=corner.folder,
                            capture_output=True, text=True)
    stop = os.times()
    corner.cpu += (stop.children_user - start.children_user) + (stop.children_system - start.children_system)
    (corner.folder / f"noise_n{n}.log").write_text(result.stdout + result.stderr)
    match = re.search(r"^rj_rms_ps\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        said = (result.stdout + result.stderr).strip().splitlines()
        raise BenchError(f"noise budget at N = {n} failed (exit {result.returncode}): "
                         f"{said[-1] if said else 'no output'}; see noise_n{n}.log")
    value = float(match.group(1))
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"noise budget at N = {n} gave {match.group(1)}")
    return value


def model_step(corner, image, params_path, band, n, vctrl, step_ns, cycles_before, cycles_after, drift=False):
    """The model's edge error around a reference phase step, and with drift the same run without the step."""
    settle_ns = 4000.0
    stop_ns = settle_ns + 40.0 + (cycles_after + 2) / F_REF * 1e9
    runs = {}
    for name, size in (("step", step_ns), ("flat", 0.0))[:2 if drift else 1]:
        path = corner.folder / f"{name}_n{n}.edges"
        run_vvp(corner, image, [f"+params={params_path}", f"+band={band}", f"+n={n}", f"+vstart={vctrl:.6f}",
                                f"+stop_ns={stop_ns}", f"+edges={path.name}", f"+step_ns={size}",
                                f"+step_at_ns={settle_ns}"], f"{name}_n{n}")
        edges = read_edges(path)
        runs[name] = edges["ref"] * 1e-9, edges["fb"] * 1e-9

    # Both windows take the stepped run's edge numbers. The run without the step has an edge on
    # settle_ns itself, which a search past settle_ns would skip.
    ref = runs["step"][0]
    first = int(np.searchsorted(ref, settle_ns * 1e-9 + 1e-12))
    window = slice(first - cycles_before, first + cycles_after)
    if first < cycles_before or first + cycles_after > min(edges.size for edges, _ in runs.values()):
        raise BenchError(f"model step run has {ref.size} reference edges, the step at edge {first}")
    picked = {name: (ref_edges[window], edge_errors(ref_edges[window], fb)) for name, (ref_edges, fb) in runs.items()}
    return picked["step"], picked.get("flat")


def transistor_step(corner, loop_bench, n, step_ns, drift=False):
    """The whole deck stepped, and with drift the same run without the step, from one bring-up and one start.

    Both runs are as long as the stepped one and differ only in the reference after the step, so the
    drift left from the start is the same in both.
    """
    loop = loop_bench.Loop(loop_bench.Corner(), corner.folder / f"step_n{n}", n)
    vdd = loop.corner.vdd
    band, vctrl, _ = loop.bring_up(loop_bench.STEP_TOLERANCE, loop_bench.STEP_TRIES)
    total = STEP_CYCLES_BEFORE + STEP_CYCLES_AFTER
    flat = loop.fb_edges[loop_bench.START_EDGE] + np.arange(total) * loop_bench.T_REF
    stepped = flat.copy()
    stepped[STEP_CYCLES_BEFORE:] += step_ns * 1e-9
    stop = stepped[-1] + loop_bench.T_REF / 2

    runs = {}
    for name, ref_edges in (("step", stepped), ("flat", flat))[:2 if drift else 1]:
        waves, _ = loop.closed(name, ref_edges, stop, ("ref", "fb", "vctrl"))
        ref = loop_bench.crossings(waves["time"], loop_bench.column(waves, "ref"), vdd / 2)
        fb = loop_bench.crossings(waves["time"], loop_bench.column(waves, "fb"), vdd / 2)
        if ref.size != total:
            raise BenchError(f"{ref.size} reference edges in the transistor run {name}, {total} placed")
        runs[name] = ref, edge_errors(ref, fb)
    return band, vctrl, runs["step"], runs.get("flat")


def compare(corner, image, params_path, n=5, step_ns=1.0, drift=False):
    """Model against the corner's transistor deck on a 1 ns reference phase step at N = 5.

    The figure compares the stepped runs as they are. With drift, each side also runs without the step,
    and the responses less that drift are written cycle by cycle to compare_cycles.txt for tracing a
    difference; that doubles the transistor run, so CI leaves it out.
    """
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "bench" / "loop.py")
    if spec is None or not (ROOT / "bench" / "loop.py").exists():
        raise BenchError("bench/loop.py is missing, so the transistor step can't be run")
    loop_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop_bench)
    from measure.step import step_error_pct, step_figures, step_less_drift

    start = os.times()
    try:
        band, vctrl, transistor_stepped, transistor_flat = transistor_step(corner, loop_bench, n, step_ns, drift)
    except loop_bench.SimulationError as error:
        raise BenchError(f"transistor step run: {error}") from None
    stop = os.times()
    corner.cpu += (stop.children_user - start.children_user) + (stop.children_system - start.children_system)

    # the model in the band and from the control voltage that the transistor run brought up
    print(f"model: transistor step run in band {band} from {vctrl:.3f} V")
    model_stepped, model_flat = model_step(corner, image, params_path, band, n, vctrl, step_ns,
                                           STEP_CYCLES_BEFORE, STEP_CYCLES_AFTER, drift)

    def from_step(run):
        ref, error = run
        return ref - ref[STEP_CYCLES_BEFORE], error

    time_transistor, transistor = from_step(transistor_stepped)
    time_model, model = from_step(model_stepped)

    if drift:
        _, transistor_less = step_less_drift(*transistor_stepped, *transistor_flat, step_ns * 1e-9)
        _, model_less = step_less_drift(*model_stepped, *model_flat, step_ns * 1e-9)
        with open(corner.folder / "compare_cycles.txt", "w") as stream:
            stream.write("# edge error per reference cycle (ps): each run, the same run without the step, and the\n"
                         "# response (their difference); time from the stepped edge (ns)\n")
            stream.write("time_ns transistor_step transistor_flat transistor model_step model_flat model\n")
            for row in zip(time_transistor * 1e9, transistor * 1e12, transistor_flat[1] * 1e12,
                           transistor_less * 1e12, model * 1e12, model_flat[1] * 1e12, model_less * 1e12):
                stream.write(" ".join(f"{value:.3f}" for value in row) + "\n")
        drifts = {name: np.ptp(flat[1][STEP_CYCLES_BEFORE:]) for name, flat in (("transistors", transistor_flat),
                                                                                  ("model", model_flat))}
        print("model: drift without the step over the response, " + ", ".join(
            f"{name} {value * 1e12:.1f} ps" for name, value in drifts.items()))
        after = time_model >= 0
        worst = int(np.argmax(np.abs(model_less - transistor_less)[after]))
        print(f"model: largest difference of the responses less drift "
              f"{(model_less - transistor_less)[after][worst] * 1e12:+.1f} ps, "
              f"{time_model[after][worst] * 1e9:.0f} ns after the step")
        less = step_error_pct(step_figures(time_model, model_less), step_figures(time_transistor, transistor_less))
        print(f"model: step error of the responses less drift {less:.2f} % (not the figure)")

    figures = {"model": step_figures(time_model, model), "transistors": step_figures(time_transistor, transistor)}
    with open(corner.folder / "compare.txt", "w") as stream:
        stream.write("figure model transistors\n")
        for name in figures["model"]:
            stream.write(f"{name} {figures['model'][name]:.6e} {figures['transistors'][name]:.6e}\n")
    for name in figures["model"]:
        print(f"model: step {name}: model {figures['model'][name] * 1e9:.3f} ns, "
              f"transistors {figures['transistors'][name] * 1e9:.3f} ns")
    return step_error_pct(figures["model"], figures["transistors"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", nargs="?", default="model", choices=["model", "compare"])
    parser.add_argument("--drift", action="store_true",
                        help="compare only: also run both sides without the step and write compare_cycles.txt")
    args = parser.parse_args()
    if args.drift and args.what != "compare":
        parser.error("--drift is for the compare bench")

    started = time.process_time()
    corner = Corner()
    failures = []

    ring, locks = measure_ring(corner)
    pump, filt = measure_pump(corner, locks)
    pfd = measure_pfd_div(corner)
    ripple = measure_ripple(corner, ring, locks)
    # The step runs hold dtrim at 0, so the compare bench leaves hp_obuf's step a code at its stated value.
    half = measure_half(corner, ripple) if args.what == "model" else None
    params_path, params = write_params(corner, ring, locks, pump, filt, pfd, ripple, half)

    for n in DIVIDES:
        lock = locks[n]
        print(f"model: N = {n}: band {lock['band']}, vctrl {lock['vctrl']:.3f} V, "
              f"K_vco {lock['kvco'] / 1e6:.1f} MHz/V, UP {lock['up'] * 1e6:.2f} uA, DN {lock['dn'] * 1e6:.2f} uA")
    print(f"model: ring control time constant {ring['tau'] * 1e9:.2f} ns")
    print(f"model: R1 {filt['r1']:.0f} Ohm, C1 {filt['c1'] * 1e12:.2f} pF, C2 {filt['c2'] * 1e12:.3f} pF; "
          f"PFD reset {pfd['reset'] * 1e9:.3f} ns, divider {pfd['div'] * 1e12:.0f} ps")
    print(f"model: rejection at 20 MHz vreg {ripple['rejection_ring_db']:.1f} dB, "
          f"vbuf {ripple['rejection_buf_db']:.1f} dB, ring {ripple['kvreg'] / 1e6:.1f} MHz/V "
          f"of vreg; delay gains ringbuf {ripple['ringbuf_gain'] * 1e12:.2f} ps/V of vbuf, "
          f"poly {ripple['poly_gain'] * 1e12:.2f} ps/V of vbuf, obuf {ripple['obuf_gain'] * 1e12:.2f} ps/V of vdd")
    print("model: obuf on the rising output edges, "
          + ", ".join(f"{name} {gain * 1e12:.2f} ps/V after {delay * 1e12:.1f} ps"
                      for name, (delay, gain) in ripple["obuf_fits"].items())
          + f"; {ripple['obuf_worst']} taken")
    to_deg = 360 * 5 * F_REF
    if half is not None:
        print(f"model: half-period trim at 0.25 GHz: step I {half['steps']['i'] * 1e12:.3f} ps, "
              f"Q {half['steps']['q'] * 1e12:.3f} ps a code ({half['step'] * to_deg:.4f} deg taken), "
              f"spacing at codes -32, 0, +32 I "
              + ", ".join(f"{half['spacing'][('i', code)] * 1e12:.2f}" for code in (-32, 0, 32))
              + " ps, Q " + ", ".join(f"{half['spacing'][('q', code)] * 1e12:.2f}" for code in (-32, 0, 32))
              + f" ps, on sines of {half['amplitude']['i'] * 1e3:.1f} and {half['amplitude']['q'] * 1e3:.1f} mV")
    print(f"model: spacing on the chain at code 0: I {ripple['i_spacing'] * 1e12:.3f} ps "
          f"({ripple['i_spacing'] * to_deg:.4f} deg), Q {ripple['q_spacing'] * 1e12:.3f} ps "
          f"({ripple['q_spacing'] * to_deg:.4f} deg)")

    # the chain's own edge error for the ripple, from the model's equations on the measured gains
    chain = chain_ripple_pp([ripple["ringbuf_gain"], ripple["poly_gain"]], ripple["rejection_buf_db"],
                            ripple["obuf_gain"], RIPPLE_V)
    print(f"chain_ripple_pp_ps = {chain * 1e12:.4f}")

    # open loop at each lock point, with the ring's control pole, the divider and PFD delays, and half a
    # reference period for the pump's sampling
    delay = pfd["div"] + pfd["clock"] + 0.5 / F_REF
    for n in DIVIDES if args.what == "model" else ():
        lock = locks[n]
        icp = 0.5 * (lock["up"] + lock["dn"])
        bandwidth, margin = loop_figures(icp, lock["kvco"], n, filt["r1"], filt["c1"], filt["c2"], delay,
                                         ring["tau"])
        print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
        print(f"phase_margin_deg = {margin:.3f}")

    image = corner.folder / "loop.vvp"
    compile_model(corner, [ROOT / "model" / "tb" / "hp_loop_tb.sv"], image)
    if args.what == "compare":
        print(f"step_error_pct = {compare(corner, image, params_path, drift=args.drift):.3f}")
        print(f"model: CPU {corner.cpu + time.process_time() - started:.1f} s")
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        return 0
    for n in DIVIDES:
        print(f"ripple_jitter_pp_ps = {ripple_jitter(corner, image, params_path, locks, n) * 1e12:.4f}")

    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError("rtl/ holds no SystemVerilog, so the lock time can't be run on the real logic")
    lock_image = corner.folder / "lock.vvp"
    compile_model(corner, [ROOT / "model" / "hp_model_top.sv", ROOT / "model" / "tb" / "hp_lock_tb.sv"] + rtl,
                  lock_image)
    for n in DIVIDES:
        print(f"lock_time_us = {lock_time(corner, lock_image, params, ring, n) * 1e6:.4f}")

    # random jitter: an estimate from device noise and sensitivities, reference noise excluded. Where the
    # estimate can't be made, no figure is printed, so the random_jitter row stands unmeasured (a miss)
    # while the rows above, which don't rest on it, keep their figures.
    try:
        worst = max(noise_estimate(corner, locks, filt, pfd["reset"], n) for n in DIVIDES)
    except BenchError as error:
        print(f"model: random jitter not estimated: {error}")
    else:
        print("model: rj_rms_ps is an estimate from .noise and impulse sensitivities, reference noise excluded")
        print(f"rj_rms_ps = {worst:.4f}")

    print(f"model: CPU {corner.cpu + time.process_time() - started:.1f} s")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
