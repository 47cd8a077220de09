#!/usr/bin/env python3
"""Random jitter estimate at one lock point, from ngspice .noise and the ring's impulse sensitivity."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import MeasureError  # noqa: E402
from measure import noise  # noqa: E402
from measure.edges import crossings, frequency  # noqa: E402
from measure.wave import read_wrdata  # noqa: E402
from spicerun import SPICEINIT  # noqa: E402

POINT_KEYS = ("n", "fref_hz", "fvco_hz", "band", "vctrl_v", "kvco_hz_per_v", "icp_a", "r1_ohm", "c1_f", "c2_f")
BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 25e6
RING_OUTPUTS = ("o1p", "o1n", "o2p", "o2n", "o3p", "o3n")
# Each stage side's tail nodes store charge between its edges, so they belong to the ring's state.
TAIL_NODES = tuple(f"xring.v{side}{stage}{half}" for stage in (1, 2, 3) for half in ("p", "n") for side in ("p", "n"))
STATE_NODES = RING_OUTPUTS + TAIL_NODES

# kicks: 4 fC is about 1.5 % of an output's charge swing, small enough to stay linear, and the tail
# nodes, with less capacitance, take half of it
KICK_CHARGE_C = 4e-15
TAIL_KICK_SHARE = 0.5
KICK_WIDTH_S = 20e-12
KICKS = 20
KICK_SPACING_CYCLES = 2.618
SETTLE_CYCLES = 14
STEPS_PER_CYCLE = 150
# Every state node is kicked in turn and each kick is also a bias point. The tails conduct for a short
# part of the cycle, so the points must be dense: 12 to a cycle read K_vco 40 % low at ss_hot. Eight a
# node fall 0.124 of a cycle apart, and the six like nodes interleave.
KICKS_PER_NODE = 8
VCTRL_STEP_V = 0.01
KVCO_AGREEMENT = 0.2
SHARED_SHOWN = 8
STEP_SETTLE_CYCLES = 8
STEP_CYCLES = 6
CHAIN_CYCLES = 8
CHAIN_STEPS_PER_CYCLE = 100

# the I+ path through the buffers, as differential node pairs with their weights
# Lanes a and b of hp_ringbuf are equal and each carries half of ckp's edge, so lane a is read with
# twice a quarter of its variance.
RINGBUF_PAIRS = [(("s1p_a", "s1n_a"), 0.5), (("s2p_a", "s2n_a"), 0.5), (("s3p_a", "s3n_a"), 0.5),
                 (("dp_a", "dn_a"), 0.5)]
OBUF_PAIRS = [(("a1", "b1"), 1.0), (("a2", "b2"), 1.0), (("ha", "hb"), 1.0), (("la", "lb"), 1.0)]

MOS_GENERATORS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}


# lock point

def read_point(path):
    point = {}
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {fields[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {fields[0]} is not finite")
        point[fields[0]] = value
    missing = [key for key in POINT_KEYS if key not in point]
    if missing:
        raise MeasureError(f"{path}: lock point lacks {', '.join(missing)}")
    for key in POINT_KEYS:
        if key != "band" and not point[key] > 0:
            raise MeasureError(f"{path}: {key} = {point[key]} must be positive")
    band = point["band"]
    if band != int(band) or not 0 <= band <= 7:
        raise MeasureError(f"{path}: band {band} is not a code from 0 to 7")
    if abs(point["fvco_hz"] - point["n"] * point["fref_hz"]) > 1e-3 * point["fvco_hz"]:
        raise MeasureError(f"{path}: fvco_hz is not n times fref_hz")
    return point


# netlist

def subckt_devices(netlist, cell):
    """(instance, [nodes], model) of every X line of one subcircuit, continuation lines joined."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{netlist}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    text = re.sub(r"'[^']*'", "0", text)
    devices, inside, found = [], False, False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == cell
            found = found or inside
            if inside:
                ports = fields[2:]
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if inside and fields[0][0] in "xX":
            words = [field for field in fields[1:] if "=" not in field]
            devices.append((fields[0].lower(), words[:-1], words[-1]))
    if not found:
        raise MeasureError(f"{netlist}: no subcircuit {cell}")
    return ports, devices


def stage_devices(netlist, node):
    """Instances of hp_ring whose channel or plate reaches `node` without crossing a port."""
    ports, devices = subckt_devices(netlist, "hp_ring")
    if node not in ports:
        raise MeasureError(f"hp_ring has no port {node}")
    stops = set(ports) - {node}
    cluster, local = {node}, set()
    grown = True
    while grown:
        grown = False
        for name, nodes, model in devices:
            if "fet" in model:
                ends = [nodes[0], nodes[2]]
            else:
                ends = nodes[:2]
            if not any(end in cluster for end in ends):
                continue
            local.add(name)
            for end in ends:
                if end not in cluster and end not in stops:
                    cluster.add(end)
                    grown = True
    if not local:
        raise MeasureError(f"no hp_ring device reaches {node}")
    return local


def require_nodes(netlist, cell, names):
    _, devices = subckt_devices(netlist, cell)
    present = {node for _, nodes, _ in devices for node in nodes}
    missing = [name for name in names if name not in present]
    if missing:
        raise MeasureError(f"{cell} has no node {', '.join(missing)}, which the buffer path needs")


# ngspice

def run_ngspice(folder, name, deck):
    path = os.path.join(folder, name + ".spice")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    bad = re.search(r"(?im)^.*(error|aborted|timestep too small|singular matrix|no convergence).*$", log)
    if result.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit {result.returncode}"
        raise MeasureError(f"ngspice {name}: {reason} (log in {name}.log)")
    return log


def circuit(point, obuf, vctrl_step_at=None):
    band = int(point["band"])
    bits = [(band >> bit) & 1 for bit in (2, 1, 0)]
    lines = [
        "* supply, bias and the two regulators",
        "vsup vdd 0 dc {vdd} ac 0",
        "vpd pd_src 0 0",
        "rpd pd_src pd 1k",
        "xbias vdd 0 pd ib_cp ib_buf ib_det vref_reg vmid hp_bias",
        "xregring vdd 0 pd vref_reg vreg vreg_ok hp_reg",
        "xregbuf vdd 0 pd vref_reg vbuf vbuf_ok hp_reg",
        "",
        "* control voltage of the lock point and the band code, through source resistances",
        vctrl_source(point["vctrl_v"], vctrl_step_at),
        "rctl vctrl_src vctrl 1k",
    ]
    for bit, value in zip((2, 1, 0), bits):
        lines.append(f"rband{bit} {'vdd' if value else '0'} band[{bit}] 1k")
    lines += [
        "",
        "* ring, with hp_ringbuf and hp_poly at trim code 0 as its load",
        "xring vreg 0 pd vctrl band[2] band[1] band[0] o1p o1n o2p o2n o3p o3n hp_ring",
        "rbypass 0 bypass 1k",
        "rrefin 0 refin 1k",
        "xbuf vdd vbuf 0 bypass refin o1p o1n o2p o2n o3p o3n ckp ckn ckdiv hp_ringbuf",
        "xpoly 0 ckp ckn vmid 0 0 0 0 0 0 0 0 0 0 0 0 ip in qp qn hp_poly",
        "cdiv ckdiv 0 15f",
    ]
    if obuf:
        lines += [
            "",
            "* output buffers into the ADC's 50 fF clock inputs",
            "xobi vdd 0 pd ib_buf vref_reg ip in 0 0 0 0 0 0 0 0 i_p i_n obuf_nbf obuf_ncasf hp_obuf",
            "xobq vdd 0 pd ib_buf vref_reg qp qn 0 0 0 0 0 0 0 0 q_p q_n obuf_nbf obuf_ncasf hp_obuf",
            "cip i_p 0 50f",
            "cin i_n 0 50f",
            "cqp q_p 0 50f",
            "cqn q_n 0 50f",
        ]
    return "\n".join(lines) + "\n"


def vctrl_source(vctrl, step_at):
    if step_at is None:
        return f"vctl vctrl_src 0 dc {vctrl:.6g} ac 1"
    high = vctrl + VCTRL_STEP_V
    return (f"vctl vctrl_src 0 dc {vctrl:.6g} ac 1 pwl(0 {vctrl:.6g} {step_at:.6e} {vctrl:.6g} "
            f"{step_at + 50e-12:.6e} {high:.6g})")


def header(title, env):
    return f"{title}\n.include {env['header']}\n.include {env['netlist']}\n\n"


# ring sensitivity

def kick_times(period):
    start = SETTLE_CYCLES * period
    return start + np.arange(KICKS) * KICK_SPACING_CYCLES * period


def kick_sources(kicks, charges):
    """One current source of triangular kicks per node, from [(start time, node)] and {node: charge}."""
    times = {}
    for time, node in kicks:
        times.setdefault(node, []).append(time)
    lines = []
    for node, starts in times.items():
        peak = 2 * charges[node] / KICK_WIDTH_S
        pwl = ["0 0"] + [f"{time:.6e} 0 {time + KICK_WIDTH_S / 2:.6e} {peak:.6e} {time + KICK_WIDTH_S:.6e} 0"
                         for time in sorted(starts)]
        lines.append(f"ikick_{spice_name(node)} 0 {node} pwl({' '.join(pwl)})")
    return "\n".join(lines) + "\n"


def spice_name(node):
    return re.sub(r"[^a-z0-9]", "_", node)


def ring_transient(folder, name, title, point, env, sources, stop, saved, vctrl_step_at=None):
    step = 1 / point["fvco_hz"] / STEPS_PER_CYCLE
    deck = header(title, env)
    deck += circuit(point, obuf=False, vctrl_step_at=vctrl_step_at)
    deck += (
        "\n* triangular kicks of fixed charge\n" + sources + "\n"
        "* start the ring from a split first stage\n"
        ".ic v(o1p)=0 v(o1n)=0.9\n"
        ".options method=trap\n\n"
        ".control\n"
        "set noaskquit\n"
        f"save {' '.join(f'v({node})' for node in saved)}\n"
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}\n"
        "set wr_singlescale\nset wr_vecnames\n"
        f"wrdata {name}.dat {' '.join(f'v({node})' for node in saved)}\n"
        ".endc\n.end\n"
    )
    run_ngspice(folder, name, deck)
    return read_wrdata(os.path.join(folder, f"{name}.dat"))


def ring_crossings(waves, after, before):
    """Zero crossings of the three differential outputs, both directions, between two times."""
    series = []
    for stage in (1, 2, 3):
        difference = waves[f"o{stage}p"] - waves[f"o{stage}n"]
        for edge in ("rise", "fall"):
            edges = crossings(waves["time"], difference, 0.0, edge)
            series.append(edges[(edges > after) & (edges < before)])
    return series


def step_run(folder, point, env, charge=KICK_CHARGE_C):
    """K_vco from a 10 mV step of vctrl, against the same run without the step."""
    period = 1 / point["fvco_hz"]
    kicks = kick_times(period)
    step_at = kicks[-1] + 3 * period
    stop = step_at + (STEP_SETTLE_CYCLES + STEP_CYCLES + 0.5) * period
    sources = kick_sources([(time, "o1p") for time in kicks], {"o1p": charge})
    # The ring is still drifting from its start (its bias settles slowly), so the same run without the
    # step is the reference, over the same cycles, rather than the cycles before the step.
    after = {}
    for name, title, at in (("isf_tran", "hp_ring control step", step_at),
                            ("isf_flat", "hp_ring charge kicks, no control step", None)):
        run = ring_transient(folder, name, title, point, env, sources, stop, RING_OUTPUTS, at)
        rises = crossings(run["time"], run["o1p"] - run["o1n"], 0.0, "rise")
        after[name] = rises[rises > step_at + STEP_SETTLE_CYCLES * period]
        if after[name].size < STEP_CYCLES // 2:
            raise MeasureError(f"too few cycles after the control step in the {name} run")
    return (frequency(after["isf_tran"]) - frequency(after["isf_flat"])) / VCTRL_STEP_V


def sensitivity_run(folder, point, env, charge=KICK_CHARGE_C):
    """The ring's impulse sensitivity at every state node, one kick at a time, and its state at each kick.

    The outputs and tail nodes are kicked in turn at spread phases. Each kick is a bias point: the
    sensitivity of its node at its phase, and the state that the noise run holds, both taken where the
    kick falls rather than on a grid of another cycle.
    """
    period = 1 / point["fvco_hz"]
    count = KICKS_PER_NODE * len(STATE_NODES)
    starts = SETTLE_CYCLES * period + np.arange(count) * KICK_SPACING_CYCLES * period
    nodes = [STATE_NODES[index % len(STATE_NODES)] for index in range(count)]
    charges = {node: charge * (TAIL_KICK_SHARE if node in TAIL_NODES else 1.0) for node in STATE_NODES}
    stop = starts[-1] + 4 * period
    waves = ring_transient(folder, "sensitivity", "hp_ring impulse sensitivity from charge kicks into every state node",
                           point, env, kick_sources(list(zip(starts, nodes)), charges), stop, STATE_NODES)
    time = waves["time"]
    centres = starts + KICK_WIDTH_S / 2
    series = ring_crossings(waves, (SETTLE_CYCLES - 3) * period, stop)
    steps, fitted, _, residual = noise.kick_steps(series, centres, period, 1.0 * period)

    # phase from the last rise of o1p - o1n before each kick, since the fitted grid drifts with the kicks
    phases = []
    for centre in centres:
        before = series[0][series[0] <= centre]
        if before.size == 0:
            raise MeasureError("a kick comes before the first crossing")
        phases.append(((centre - before[-1]) / fitted) % 1.0)
    phases = np.array(phases)

    # the state just before each kick lands
    states = [{node: float(np.interp(start, time, waves[node])) for node in STATE_NODES} for start in starts]
    sensitivity = np.array([noise.kick_sensitivity([step], charges[node], fitted)[0]
                            for step, node in zip(steps, nodes)])
    return {
        "nodes": nodes, "phases": phases, "weights": noise.span_weights(nodes, phases),
        "sensitivity": sensitivity, "states": states, "period": fitted, "residual": residual,
    }


# noise at held states

def generator_table(vectors):
    """{(device, kind): density array in A^2/Hz or V^2/Hz}, kind "flicker" or "thermal"."""
    table = {}
    for name, values in vectors.items():
        if name.startswith("onoise.m."):
            parts = name[len("onoise.m."):].split(".")
            if len(parts) < 3 or parts[-1] not in MOS_GENERATORS:
                continue
            device, generator = ".".join(parts[:-2]), parts[-1]
        elif name.startswith("onoise_") and name != "onoise_spectrum":
            body = name[len("onoise_"):]
            if body.endswith("_1overf"):
                body, generator = body[:-len("_1overf")], "1overf"
            elif body.endswith("_thermal"):
                body, generator = body[:-len("_thermal")], "thermal"
            else:
                continue
            parts = body.split(".")
            device = ".".join(parts[1:-1]) if parts[0] == "r" and len(parts) > 2 else body
        else:
            continue
        kind = "flicker" if generator == "1overf" else "thermal"
        key = (device, kind)
        table[key] = table.get(key, 0.0) + np.asarray(values, dtype=float) ** 2
    if not table:
        raise MeasureError("the noise analysis gave no generator contributions")
    return table


def noise_plot(path):
    plots = noise.read_ascii_raw(path)
    for name, vectors in plots:
        if "frequency" in vectors and "onoise_spectrum" in vectors:
            return vectors
    raise MeasureError(f"{path}: no noise density plot")


def ring_noise_run(folder, point, env, isf):
    """Device noise and the signed control gain into the kicked node at every bias point."""
    names = {node: spice_name(node) for node in STATE_NODES}
    holders = "\n".join(f"vh_{names[node]} {node} 0 dc 0" for node in STATE_NODES)
    probes = "\n".join(f"hprobe_{names[node]} p_{names[node]} 0 vh_{names[node]} 1" for node in STATE_NODES)
    control = ["set noaskquit", "set filetype=ascii"]
    for index, (node, state) in enumerate(zip(isf["nodes"], isf["states"])):
        for held in STATE_NODES:
            control.append(f"alter vh_{names[held]} dc = {state[held]:.6f}")
        control.append(f"noise v(p_{names[node]}) vctl dec 3 1k 100meg 1")
        control.append("setplot noise1")
        control.append(f"write ring_noise_{index}.raw")
        control.append("destroy all")
        # the control gain with its sign, which the noise densities don't hold
        control.append("ac lin 1 1k 1k")
        control.append(f"let gain_{index} = real(v(p_{names[node]}))")
        control.append(f"print gain_{index}")
        control.append("destroy all")
    deck = header("hp_ring noise at bias points around the cycle", env) + circuit(point, obuf=False)
    deck += (
        "\n* ring held at one state of the cycle; each probe reads the current into its node\n"
        f"{holders}\n{probes}\n\n"
        ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    )
    count = len(isf["states"])
    log = run_ngspice(folder, "ring_noise", deck)
    gains = read_gains(log, count)
    tables, freq = [], None
    for index in range(count):
        path = os.path.join(folder, f"ring_noise_{index}.raw")
        vectors = noise_plot(path)
        freq = vectors["frequency"]
        tables.append(generator_table(vectors))
        # every generator at every point is about 1.3 MB; the tables keep what is needed
        os.remove(path)
    return freq, tables, gains


def read_gains(log, count):
    """The signed current into o1p per volt of vctrl at each bias point, as the ring noise run printed it."""
    gains = {}
    for line in log.splitlines():
        match = re.match(r"\s*gain_(\d+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                gains[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"garbled control gain: {line.strip()}") from None
    missing = [index for index in range(count) if index not in gains]
    if missing:
        raise MeasureError(f"the ring noise run printed no control gain at {len(missing)} of {count} bias points")
    return np.array([gains[index] for index in range(count)])


def ring_phase_noise(freq, tables, isf, local, f_eval, kt, gains):
    """Open-loop phase noise of the ring (rad^2/Hz at f_eval) by part: thermal, flicker, supply and bias.

    Each bias point is a kick into one state node, with its span weight among that node's points, so a
    sum over the points adds the nodes' cycle means. gains is the signed current into the kicked node
    per volt of vctrl. The ring is starved at both ends, so vctrl adds current in the rise and
    takes it in the fall; a shared source is taken to reach the node with the same sign pattern, as the
    bias path feeds both tails from vctrl's node.
    """
    sensitivity, weights = isf["sensitivity"], isf["weights"]
    # the noise run's own reading of the same gain, from the 1 kOhm source resistance's noise
    rctl = np.array([table[("rctl", "thermal")][0] for table in tables]) / (4 * kt * 1e3)
    if not np.allclose(np.abs(gains), np.sqrt(rctl), rtol=0.05, atol=0.01 * np.max(np.sqrt(rctl))):
        raise MeasureError("the control gain of the ac run and of the noise run disagree")
    sign = np.sign(gains)
    devices = {key for table in tables for key in table}
    white_index = int(np.argmin(np.abs(freq - 30e6)))
    parts = {"ring_thermal": np.zeros_like(f_eval), "ring_flicker": np.zeros_like(f_eval),
             "ring_bias": np.zeros_like(f_eval)}
    shared_by_device = {}
    for device, kind in devices:
        if device == "rctl":
            continue
        density = np.array([table.get((device, kind), np.zeros_like(freq)) for table in tables])
        if device in local and kind == "thermal":
            rate = noise.cyclo_white(sensitivity, density[:, white_index], weights)
            parts["ring_thermal"] += rate / (2 * math.pi * f_eval) ** 2
        elif device in local:
            slow = np.array([noise.cyclo_dc(sensitivity, density[:, i], weights=weights) for i in range(freq.size)])
            parts["ring_flicker"] += noise.interpolate_log(freq, slow, f_eval) / (2 * math.pi * f_eval) ** 2
        elif device.startswith(("xring.", "xbias.", "xregring.")):
            # shared by every stage, so the outputs' parts add in amplitude
            shared = np.array([noise.cyclo_dc(sensitivity, density[:, i], sign, weights) for i in range(freq.size)])
            part = noise.interpolate_log(freq, shared, f_eval) / (2 * math.pi * f_eval) ** 2
            parts["ring_bias"] += part
            shared_by_device[device] = shared_by_device.get(device, 0.0) + part
    # control-voltage gain read through the same sensitivity
    kvco_isf = abs(noise.control_gain(sensitivity, gains, weights))
    return parts, kvco_isf, shared_by_device


# buffers and polyphase

def chain_run(folder, point, env):
    period = 1 / point["fvco_hz"]
    stop = CHAIN_CYCLES * period
    step = period / CHAIN_STEPS_PER_CYCLE
    nodes = list(RING_OUTPUTS) + ["ckp", "ckn", "ip", "in"]
    nodes += [f"xbuf.{node}" for pair, _ in RINGBUF_PAIRS for node in pair]
    nodes += [f"xobi.{node}" for pair, _ in OBUF_PAIRS for node in pair] + ["i_p", "i_n"]
    deck = header("buffer chain edges at the lock point", env) + circuit(point, obuf=True)
    deck += (
        "\n.ic v(o1p)=0 v(o1n)=0.9\n"
        ".options method=trap\n\n"
        ".control\n"
        "set noaskquit\n"
        f"save {' '.join(f'v({node})' for node in nodes)}\n"
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}\n"
        "set wr_singlescale\nset wr_vecnames\n"
        f"wrdata chain_tran.dat {' '.join(f'v({node})' for node in nodes)}\n"
        ".endc\n.end\n"
    )
    run_ngspice(folder, "chain_tran", deck)
    waves = read_wrdata(os.path.join(folder, "chain_tran.dat"))
    return waves, period


def edge_states(waves, period, first, second):
    """Crossings of first - second (or first alone about its mid level) in the last two cycles.

    Returns [(time, window)], the window being the time from the start of the edge to the crossing,
    taken as 1.25 times the rise from 10 % of the swing to the middle.
    """
    time = waves["time"]
    keep = time > time[-1] - 2 * period
    signal = waves[first] - (waves[second] if second else 0.0)
    low, high = np.min(signal[keep]), np.max(signal[keep])
    if high - low < 0.05:
        raise MeasureError(f"{first} swings only {high - low:.3f} V in the chain run")
    middle = 0.5 * (low + high)
    states = []
    for edge, start_level in (("rise", low + 0.1 * (high - low)), ("fall", high - 0.1 * (high - low))):
        edges = crossings(time[keep], signal[keep], middle, edge)
        starts = crossings(time[keep], signal[keep], start_level, edge)
        if edges.size == 0 or starts.size == 0:
            raise MeasureError(f"{first}: no {edge} edge in the last two cycles")
        at = edges[-1]
        begun = starts[starts < at]
        if begun.size == 0:
            raise MeasureError(f"{first}: the {edge} edge starts before the window")
        slew = abs(np.interp(at + 1e-12, time, signal) - np.interp(at - 1e-12, time, signal)) / 2e-12
        states.append((edge, at, 1.25 * (at - begun[-1]), slew))
    return states


def buffer_circuit():
    """hp_ringbuf and one hp_obuf with their supplies, bias and hp_poly between them, the ring held."""
    return "\n".join([
        "* supply, bias and the buffer regulator",
        "vsup vdd 0 dc {vdd} ac 0",
        "vpd pd_src 0 0",
        "rpd pd_src pd 1k",
        "vctl vin 0 dc 0 ac 1",
        "rin vin 0 1k",
        "xbias vdd 0 pd ib_cp ib_buf ib_det vref_reg vmid hp_bias",
        "xregbuf vdd 0 pd vref_reg vbuf vbuf_ok hp_reg",
        "",
        "* ring buffer, filter at trim code 0 and the I output buffer with its load",
        "rbypass 0 bypass 1k",
        "rrefin 0 refin 1k",
        "xbuf vdd vbuf 0 bypass refin o1p o1n o2p o2n o3p o3n ckp ckn ckdiv hp_ringbuf",
        "cdiv ckdiv 0 15f",
        "xpoly 0 ckp ckn vmid 0 0 0 0 0 0 0 0 0 0 0 0 ip in qp qn hp_poly",
        "xobi vdd 0 pd ib_buf vref_reg ip in 0 0 0 0 0 0 0 0 i_p i_n obuf_nbf obuf_ncasf hp_obuf",
        "cip i_p 0 50f",
        "cin i_n 0 50f",
    ]) + "\n"


def buffer_noise_run(folder, point, env, waves, period):
    """Timing error (s rms) that hp_ringbuf and hp_obuf add to one edge of I+, each stage's worse edge.

    Each stage is held at the instant of its crossing and read two ways, both of which can only
    overstate the error: its current noise integrated on the node for the edge's duration, and its
    stationary output noise with the node free. The smaller stands.
    """
    time = waves["time"]
    held = list(RING_OUTPUTS) + [f"xbuf.{node}" for pair, _ in RINGBUF_PAIRS for node in pair]
    held += ["ip", "in"] + [f"xobi.{node}" for pair, _ in OBUF_PAIRS for node in pair] + ["i_p", "i_n"]
    names = {node: re.sub(r"[^a-z0-9]", "_", node) for node in held}

    cases = []
    groups = [("xbuf", (f"xbuf.{a}", f"xbuf.{b}"), weight) for (a, b), weight in RINGBUF_PAIRS]
    groups += [("xobi", (f"xobi.{a}", f"xobi.{b}"), weight) for (a, b), weight in OBUF_PAIRS]
    groups.append(("xobi", ("i_p", None), 1.0))
    for cell, (first, second), weight in groups:
        for edge, at, window, slew in edge_states(waves, period, first, second):
            values = {node: float(np.interp(at, time, waves[node])) for node in held}
            cases.append((cell, first, second, weight, edge, window, slew, values))

    # a holder is a source behind a switchable resistance: 1 mOhm holds the node, 1 TOhm frees it
    lines = []
    for node in held:
        name = names[node]
        lines.append(f"vh_{name} hs_{name} 0 dc 0")
        lines.append(f"rh_{name} hs_{name} {node} 1m noisy=0")
        lines.append(f"hp_{name} p_{name} 0 vh_{name} 1")
    control = ["set noaskquit", "set filetype=ascii"]
    for index, (cell, first, second, weight, edge, window, slew, values) in enumerate(cases):
        pair = [first] + ([second] if second else [])
        for node in held:
            control.append(f"alter vh_{names[node]} dc = {values[node]:.6f}")
        probe = f"v(p_{names[first]}" + (f",p_{names[second]})" if second else ")")
        currents = " ".join(f"vh_{names[node]}#branch" for node in pair)
        control.append("op")
        control.append(f"print {currents} > buffer_op_{index}.txt")
        control.append(f"noise {probe} vctl lin 1 100meg 100meg")
        control.append("setplot noise1")
        control.append(f"write buffer_held_{index}.raw")
        control.append("destroy all")
        for node in pair:
            control.append(f"alter rh_{names[node]} = 1e12")
        free = f"v({first}" + (f",{second})" if second else ")")
        control.append(f"noise {free} vctl dec 5 1meg 100g")
        control.append("setplot noise1")
        control.append(f"write buffer_free_{index}.raw")
        control.append("destroy all")
        for node in pair:
            control.append(f"alter rh_{names[node]} = 1e-3")
    deck = header("hp_ringbuf and hp_obuf noise at the edges of I+", env) + buffer_circuit()
    deck += "\n* the I+ path held at one crossing; each probe reads a holder's current\n" + "\n".join(lines)
    deck += "\n\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    run_ngspice(folder, "buffer_noise", deck)

    variance = {"ringbuf": 0.0, "obuf": 0.0}
    by_stage = {}
    for index, (cell, first, second, weight, edge, window, slew, values) in enumerate(cases):
        currents = read_printed(os.path.join(folder, f"buffer_op_{index}.txt"))
        current = currents[0] - (currents[1] if second else 0.0)
        held_density = float(noise_plot(os.path.join(folder, f"buffer_held_{index}.raw"))["onoise_spectrum"][0]) ** 2
        windowed = noise.edge_jitter(held_density, window, current)
        free = noise_plot(os.path.join(folder, f"buffer_free_{index}.raw"))
        stationary = math.sqrt(noise.integrate_power_law(free["frequency"], free["onoise_spectrum"] ** 2,
                                                         1e6, 100e9)) / slew
        by_stage.setdefault((cell, first), {})[edge] = weight * min(windowed, stationary) ** 2
    for (cell, first), edges in by_stage.items():
        _, worse = noise.largest(edges)
        variance["ringbuf" if cell == "xbuf" else "obuf"] += worse
    return {key: math.sqrt(value) for key, value in variance.items()}


def read_printed(path):
    """Values of an ngspice 'print a b > file' of an operating point."""
    values = []
    try:
        with open(path) as handle:
            for line in handle:
                match = re.match(r"\s*\S+\s*=\s*(\S+)\s*$", line)
                if match:
                    values.append(float(match.group(1)))
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except ValueError:
        raise MeasureError(f"{path}: garbled value") from None
    if not values:
        raise MeasureError(f"{path}: no value printed")
    return values


def poly_noise_run(folder, point, env, waves, period):
    """Timing error (s rms) from hp_poly's own noise at the I crossing, over the slew of ip - in."""
    deck = header("hp_poly output noise with its inputs held", env) + circuit(point, obuf=True)
    deck += (
        "\n* ring buffer outputs held, so only the filter's resistors and switches reach ip and in\n"
        "vhckp ckp 0 dc 0.45\nvhckn ckn 0 dc 0.45\n\n"
        ".control\nset noaskquit\nset filetype=ascii\n"
        "noise v(ip,in) vctl dec 10 1k 10g\nsetplot noise1\nwrite poly_noise.raw\n.endc\n.end\n"
    )
    run_ngspice(folder, "poly_noise", deck)
    vectors = noise_plot(os.path.join(folder, "poly_noise.raw"))
    density = vectors["onoise_spectrum"] ** 2
    variance = noise.integrate_power_law(vectors["frequency"], density, 1e3, 10e9)
    worst = 0.0
    for edge, at, window, slew in edge_states(waves, period, "ip", "in"):
        worst = max(worst, math.sqrt(variance) / slew)
    return worst


# pump

def pump_run(folder, point, env):
    """Output current noise density (A^2/Hz) of hp_cp with UP and DN both on, at the lock point's vctrl."""
    deck = header("hp_cp output current noise, UP and DN on", env)
    deck += (
        "* supply and bias\n"
        "vsup vdd 0 dc {vdd} ac 1\n"
        "vpd pd_src 0 0\nrpd pd_src pd 1k\n"
        "xbias vdd 0 pd ib_cp ib_buf ib_det vref_reg vmid hp_bias\n\n"
        "* pump with both switches on, vctrl held at the lock point\n"
        "rup vdd up 1k\nrdn vdd dn 1k\nrhold 0 hold 1k\n"
        "xcp vdd 0 pd ib_cp up dn hold vmid vctrl hp_cp\n"
        f"vh vctrl 0 dc {point['vctrl_v']:.6g}\n"
        "hprobe probe 0 vh 1\n\n"
        ".control\nset noaskquit\nset filetype=ascii\n"
        "noise v(probe) vsup dec 5 1k 100meg\nsetplot noise1\nwrite pump_noise.raw\n.endc\n.end\n"
    )
    run_ngspice(folder, "pump_noise", deck)
    vectors = noise_plot(os.path.join(folder, "pump_noise.raw"))
    return vectors["frequency"], vectors["onoise_spectrum"] ** 2


# whole budget

def environment():
    env = {}
    for key, name in (("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST"), ("temp", "SIGNOFF_TEMP"),
                      ("corner", "SIGNOFF_CORNER")):
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set: run this through signoff, as a command bench")
        env[key] = value
    for key in ("header", "netlist"):
        if not os.path.isfile(env[key]):
            raise MeasureError(f"{env[key]}: no such file")
    try:
        env["temp"] = float(env["temp"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP = {env['temp']!r} is not a number") from None
    return env


def estimate(point_path, folder, plot=None, kick_charge=KICK_CHARGE_C):
    """Phase noise by source at the output and its rms jitter from 10 kHz to 25 MHz, as a dict."""
    env = environment()
    point = read_point(point_path)
    require_nodes(env["netlist"], "hp_ringbuf", [node for pair, _ in RINGBUF_PAIRS for node in pair])
    require_nodes(env["netlist"], "hp_obuf", [node for pair, _ in OBUF_PAIRS for node in pair])
    require_nodes(env["netlist"], "hp_ring", [node[len("xring."):] for node in TAIL_NODES])
    folder = os.path.join(os.path.abspath(folder), f"noise_n{int(point['n'])}")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    kt = noise.BOLTZMANN * (273.15 + env["temp"])

    # spiceinit, so each run has one thread and the kit's compatibility mode wherever it is called from
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    kvco_step = step_run(folder, point, env, kick_charge)
    isf = sensitivity_run(folder, point, env, kick_charge)
    local = {f"xring.{name}" for node in RING_OUTPUTS for name in stage_devices(env["netlist"], node)}
    noise_freq, tables, gains = ring_noise_run(folder, point, env, isf)
    freq = np.logspace(3, 8, 151)
    ring, kvco_isf, shared_by_device = ring_phase_noise(noise_freq, tables, isf, local, freq, kt, gains)
    if abs(kvco_isf / kvco_step - 1) > KVCO_AGREEMENT:
        raise MeasureError(f"the sensitivity gives K_vco = {kvco_isf / 1e6:.1f} MHz/V but the control step "
                           f"{kvco_step / 1e6:.1f} MHz/V, so the bias points do not resolve the cycle")

    transfers = noise.loop_transfers(freq, point)
    pump_freq, pump_density = pump_run(folder, point, env)
    on_time = point.get("pfd_reset_delay_s", 1e-9)
    pump = noise.interpolate_log(pump_freq, pump_density, freq) * on_time * point["fref_hz"]

    waves, period = chain_run(folder, point, env)
    buffers = buffer_noise_run(folder, point, env, waves, period)
    buffers["poly"] = poly_noise_run(folder, point, env, waves, period)

    sources = {name: density * transfers["vco"] for name, density in ring.items()}
    sources["pump"] = pump * transfers["pump"]
    sources["r1"] = 4 * kt * point["r1_ohm"] * transfers["r1"]
    for name in ("ringbuf", "poly", "obuf"):
        sources[name] = np.full_like(freq, noise.white_edge_density(buffers[name], point["fvco_hz"]))
    total = sum(sources.values())

    jitter = {name: noise.rms_jitter(freq, density, BAND_LOW_HZ, BAND_HIGH_HZ, point["fvco_hz"])
              for name, density in sources.items()}
    rj = noise.rms_jitter(freq, total, BAND_LOW_HZ, BAND_HIGH_HZ, point["fvco_hz"])
    # the shared sources one by one, largest first, to show where the bias part comes from
    shared_ps = {device: noise.rms_jitter(freq, density * transfers["vco"], BAND_LOW_HZ, BAND_HIGH_HZ,
                                          point["fvco_hz"]) * 1e12
                 for device, density in shared_by_device.items()}
    open_ring = sum(ring.values())
    result = {
        "rj_rms_ps": rj * 1e12,
        "parts_ps": {name: value * 1e12 for name, value in jitter.items()},
        "shared_ps": dict(sorted(shared_ps.items(), key=lambda item: -item[1])[:SHARED_SHOWN]),
        "kvco_isf_hz_per_v": kvco_isf,
        "kvco_step_hz_per_v": kvco_step,
        "kvco_point_hz_per_v": point["kvco_hz_per_v"],
        "bandwidth_hz": noise.crossover(freq, transfers["open_loop"]),
        "ring_1mhz_dbc": 10 * math.log10(float(noise.interpolate_log(freq, open_ring, [1e6])[0]) / 2),
        "kick_charge_c": kick_charge,
        "kick_fit_residual_s": isf["residual"],
        "pump_on_time_s": on_time,
        "pump_on_time_from_point": "pfd_reset_delay_s" in point,
        "edge_jitter_ps": {name: value * 1e12 for name, value in buffers.items()},
        "corner": env["corner"],
        "n": int(point["n"]),
        "folder": folder,
        "csv": os.path.join(folder, "phase_noise.csv"),
    }

    names = list(sources)
    with open(result["csv"], "w") as handle:
        handle.write("# hubphase phase noise at the output, estimate from the model (rad^2/Hz, one-sided),\n")
        handle.write(f"# corner {env['corner']}, N = {int(point['n'])}, reference noise excluded\n")
        handle.write("freq_hz," + ",".join(names) + ",total\n")
        for index, value in enumerate(freq):
            row = [f"{value:.6e}"] + [f"{sources[name][index]:.6e}" for name in names] + [f"{total[index]:.6e}"]
            handle.write(",".join(row) + "\n")
    if plot:
        # a relative path lands in the run folder, never in the project
        if not os.path.isabs(plot):
            plot = os.path.join(os.path.dirname(folder), plot)
        plotter = load_plotter()
        plotter.plot(result["csv"], plot, f"phase noise by source, N = {int(point['n'])}, {env['corner']}, "
                     "estimate, model")
    return result


def load_plotter():
    import importlib.util
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc", "plots", "phase_noise.py")
    spec = importlib.util.spec_from_file_location("phase_noise_plot", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def report(result):
    print(f"noise budget, N = {result['n']}, {result['corner']}: estimate from the model "
          "(ngspice .noise and the ring's impulse sensitivity), reference noise excluded")
    print(f"kicks of {result['kick_charge_c'] * 1e15:.1f} fC into every output and "
          f"{result['kick_charge_c'] * TAIL_KICK_SHARE * 1e15:.1f} fC into every tail node, fit residual "
          f"{result['kick_fit_residual_s'] * 1e15:.1f} fs")
    source = "from the lock point" if result["pump_on_time_from_point"] else "the reset-path limit, as a bound"
    print(f"pump on-time {result['pump_on_time_s'] * 1e9:.2f} ns ({source})")
    print(f"rj_rms_ps = {result['rj_rms_ps']:.4g}")
    for name, value in result["parts_ps"].items():
        share = (value / result["rj_rms_ps"]) ** 2 * 100 if result["rj_rms_ps"] > 0 else 0.0
        print(f"rj_{name}_ps = {value:.4g}")
        print(f"rj_{name}_share_pct = {share:.3g}")
    for name, value in result["edge_jitter_ps"].items():
        print(f"edge_{name}_ps = {value:.4g}")
    for device, value in result["shared_ps"].items():
        print(f"# shared source {device}: {value:.3g} ps alone")
    print(f"ring_1mhz_dbc_per_hz = {result['ring_1mhz_dbc']:.4g}")
    print(f"kvco_isf_mhz_per_v = {result['kvco_isf_hz_per_v'] / 1e6:.4g}")
    print(f"kvco_step_mhz_per_v = {result['kvco_step_hz_per_v'] / 1e6:.4g}")
    print(f"kvco_point_mhz_per_v = {result['kvco_point_hz_per_v'] / 1e6:.4g}")
    print(f"loop_crossover_mhz = {result['bandwidth_hz'] / 1e6:.4g}")


def child_cpu_seconds():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--point", required=True)
    parser.add_argument("--plot")
    parser.add_argument("--kick-fc", type=float, default=KICK_CHARGE_C * 1e15,
                        help="charge of each kick into an output (a tail node takes half), to check "
                             "that the sensitivity stays linear")
    args = parser.parse_args()
    try:
        result = estimate(args.point, os.environ.get("SIGNOFF_DIR", "."), args.plot, args.kick_fc * 1e-15)
    except MeasureError as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    report(result)
    print(f"noise_cpu_s = {child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
