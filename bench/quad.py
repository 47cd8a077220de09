#!/usr/bin/env python3
"""Quad bench: hp_ringbuf, hp_poly, both hp_obuf and hp_qdet, trimmed by the product's SAR through d_cosim."""

import argparse
import os
import pathlib
import resource
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.iq import duty_difference_pct, iq_edge_errors, worse_edge_deg  # noqa: E402
from measure.quad import (CODE_MIN, DECISIONS, edge_shift, live_decisions, planned_null, reach, read_sar_log,
                          trial_codes, window_mean)  # noqa: E402
from measure.wave import column, read_wrdata  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SPICEINIT, SimulationError  # noqa: E402

T_REF = 20e-9
T_REF_FIRST = 2e-9
PREVIEW_CODE = 16
SETTLE_CYCLES = 5
MEASURE_CYCLES = 3
PREVIEW_SETTLE_CYCLES = 3
MARGIN_CODES = 1.5
MOST_PLANNED = 4
LATE_DEC = 1
STEPS_PER_PERIOD = 200
RELTOL = 1e-4
OUTPUTS = ("i_p", "i_n", "q_p", "q_n")
AVERAGES = ("fa", "va", "fb", "vb")
SAR_BITS = ["swap", "strobe"] + [f"ti{bit}" for bit in range(4, -1, -1)] + [f"tq{bit}" for bit in range(4, -1, -1)]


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


def deck(corner, title, skew_f, ic, control, stop):
    """The bench deck. Every run of one sample has the same devices in the same order, so the same
    mismatch; only the presets and the stop rules differ."""
    vdd, period = corner.vdd, corner.period
    lines = [f"hubphase quad, {title}", f".include {corner.header}", f".include {corner.netlist}",
             f".include {corner.kit_cells}", ""]

    lines += ["* supplies: the IP on vdd, the bench's drivers on vdrv",
              f"vdd vdd 0 {vdd}", f"vdrv vdrv 0 {vdd}", "rpd 0 pd 1k",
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
        lines += [f"v{node} {node}_src 0 pulse({first} {second} {twelfths * period / 12:.6e} {edge:.3e} {edge:.3e} "
                  f"{period / 2 - edge:.6e} {period:.6e})", f"r{node} {node}_src {node} 1k"]
    lines += ["rbypass 0 bypass 1k", "rrefin 0 refin 1k",
              "xringbuf vdd vbuf 0 bypass refin o1p o1n o2p o2n o3p o3n ckp ckn ckdiv hp_ringbuf",
              "* load: hp_div's clock input", "cdiv ckdiv 0 15f", ""]

    lines += ["* device under test",
              "xpoly 0 ckp ckn vmid ti4 ti3 ti2 ti1 ti0 tq4 tq3 tq2 tq1 tq0 poly_ip poly_in poly_qp poly_qn hp_poly",
              "xobufi vdd 0 pd ib_buf poly_ip poly_in i_p i_n hp_obuf",
              "xobufq vdd 0 pd ib_buf poly_qp poly_qn q_p q_n hp_obuf",
              "xqdet vdd 0 pd ib_det i_p i_n q_p q_n swap strobe dec hp_qdet", ""]
    lines += ["* load: the ADC's clock inputs"] + [f"cadc_{node} {node} 0 50f" for node in OUTPUTS]
    lines += ["* Q- alone delayed by extra load", f"cskew q_n 0 {skew_f:.4e}", ""]

    lines += ["* reference: 50 MHz, 100 ps edges, two kit inverters as from a pad",
              f"vrefsrc refsrc 0 pulse(0 {vdd} {T_REF_FIRST:.3e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})",
              "xrefa refsrc 0 0 vdrv vdrv refb sky130_fd_sc_hd__inv_2",
              "xrefb refb 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2", ""]

    # Bridges carry the logic levels only; the kit buffers behind them drive the pins as the logic's
    # output stages would.
    digital = " ".join(f"{bit}_d" for bit in SAR_BITS)
    bridged = " ".join(f"{bit}_b" for bit in SAR_BITS)
    lines += ["* trim SAR, the product's RTL in a bench wrapper, through d_cosim",
              f".model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
              f".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p",
              ".model sar d_cosim simulation=\"ivlng\" sim_args=[\"quad_sar.vvp\"]",
              "xdecin dec 0 0 vdd vdd dec_in sky130_fd_sc_hd__buf_1",
              "aref [ref] [ref_d] bridge_in",
              "adec [dec_in] [dec_d] bridge_in",
              f"asar [ref_d dec_d] [{digital} done_d fail_d live_d] sar",
              f"aout [{digital} done_d fail_d live_d] [{bridged} done fail live] bridge_out"]
    for bit in SAR_BITS:
        strength = "buf_2" if bit in ("swap", "strobe") else "buf_1"
        lines.append(f"xdrv_{bit} {bit}_b 0 0 vdd vdd {bit} sky130_fd_sc_hd__{strength}")
    lines += ["rdone done 0 1meg", "rfail fail 0 1meg", "rlive live 0 1meg", ""]

    if ic:
        lines += ["* averages preset", ".ic " + " ".join(f"v(xqdet.{node})={value:.6f}" for node, value in ic.items()), ""]

    # 200 steps a period as in the polyphase bench, with the qdet bench's tighter reltol for the averages
    lines += ["* analysis", f".options method=trap reltol={RELTOL}", ""]
    probes = [f"v({node})" for node in OUTPUTS] + [f"v(xqdet.{node})" for node in ("ga", "gb") + AVERAGES]
    probes += ["v(swap)", "v(strobe)", "v(done)", "v(live)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    step = f"{period / STEPS_PER_PERIOD:.4e}"
    lines += [line.replace("STEP", step) for line in control] or [f"tran {step} {stop:.6e} 0 {step}"]
    lines += ["wrdata wave.dat " + " ".join(probes), ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, name, text, plan):
    """Run one deck in its own folder with its SAR plan; return its waves and SAR log."""
    run = pathlib.Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    (run / "deck.spice").write_text(text)
    (run / "quad_plan.txt").write_text("".join(f"{key} {value}\n" for key, value in plan))
    shutil.copy(pathlib.Path(folder) / "quad_sar.vvp", run / "quad_sar.vvp")
    for stale in ("wave.dat", "quad_sar.log"):
        if (run / stale).exists():
            (run / stale).unlink()
    with open(run / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=run, stdout=log, stderr=subprocess.STDOUT).returncode
    output = (run / "ngspice.log").read_text(errors="replace")
    trouble = [line for line in output.splitlines()
               if line.lower().startswith("error") or "aborted" in line.lower() or "timestep too small" in line.lower()
               or "fatal" in line.lower()]
    if status != 0 or trouble:
        raise SimulationError(f"{run}: ngspice exit {status}; {'; '.join(trouble[:3]) or 'see ngspice.log'}")
    try:
        return read_wrdata(run / "wave.dat"), read_sar_log(run / "quad_sar.log")
    except MeasureError as error:
        raise SimulationError(str(error)) from None


def edge_figures(waves, corner, stop):
    """Edge errors and duty difference over the last MEASURE_CYCLES periods before stop."""
    time = waves["time"]
    keep = (time >= stop - MEASURE_CYCLES * corner.period - 1e-15) & (time <= stop + 1e-15)
    outputs = [column(waves, node)[keep] for node in OUTPUTS]
    errors = iq_edge_errors(time[keep], *outputs, corner.vdd / 2)
    duty = duty_difference_pct(time[keep], *outputs, corner.vdd / 2)
    return errors, duty


def gate_means(waves, corner, stop):
    """Settled average of each XOR output and the ripple offset of each average node at a whole period."""
    time = waves["time"]
    start = stop - MEASURE_CYCLES * corner.period
    means = {gate: window_mean(time, column(waves, f"xqdet.{gate}"), start, stop) for gate in ("ga", "gb")}
    # The averages are still moving during a preview, so the drift over the last period is taken out.
    offsets = {}
    for node in AVERAGES:
        wave = column(waves, f"xqdet.{node}")
        last = window_mean(time, wave, stop - corner.period, stop)
        before = window_mean(time, wave, stop - 2 * corner.period, stop - corner.period)
        offsets[node] = float(np.interp(stop, time, wave)) - last - (last - before) / 2
    return means, offsets


def interpolate(codes, values, code):
    degree = min(2, len(codes) - 1)
    return float(np.polyval(np.polyfit(codes, values, degree), code))


def settled_level(time, wave, stop, period):
    """Level a slowly settling average heads for, by Aitken's extrapolation of three means a third of
    the way apart over the run up to stop."""
    spacing = max(period, round(stop / 3 / period) * period)
    means = [window_mean(time, wave, end - period, end) for end in (stop - 2 * spacing, stop - spacing, stop)]
    first, second = means[1] - means[0], means[2] - means[1]
    if abs(second - first) < 1e-6 or second * first <= 0 or abs(second) >= abs(first):
        return means[2]
    return means[2] - second ** 2 / (second - first)


def presets(preview, code, swapped, vdd, common=None):
    """Averages at a code: the common level of the two averages, and their difference from the
    preview's edge errors at the XOR pair's gain of vdd/90 a degree (two gates of 1/180 of the swing a
    degree each), inverted when the detector is swapped. The ripple offsets of the preview are kept."""
    codes = sorted(preview["errors"])
    error = interpolate(codes, [(preview["errors"][c]["rise"] + preview["errors"][c]["fall"]) / 2 for c in codes], code)
    difference = vdd / 90 * error * (-1 if swapped else 1)
    level = preview["common"] if common is None else common
    offsets = preview["offsets"]
    return {"fa": level + difference / 2 + offsets["fa"], "va": level + difference / 2 + offsets["va"],
            "fb": level - difference / 2 + offsets["fb"], "vb": level - difference / 2 + offsets["vb"]}


def planned_decisions(null, most=MOST_PLANNED):
    """Most decisions that can be answered from the planned null while it stays MARGIN_CODES inside
    what the live decisions can still reach."""
    for decisions in range(most, -1, -1):
        low, high = reach(null, decisions)
        if decisions == 0 or low + MARGIN_CODES - 0.5 <= null <= high - MARGIN_CODES + 0.5:
            return decisions
    return 0


class Bench:
    """The runs of one sample at one corner and frequency."""

    def __init__(self, corner, folder, skew_f, prefix=""):
        self.corner = corner
        self.folder = pathlib.Path(folder)
        self.skew_f = skew_f
        self.prefix = prefix
        self.waves = None
        self.half = f"{corner.vdd / 2:.4f}"
        self.tail = (SETTLE_CYCLES + MEASURE_CYCLES) * corner.period

    def run(self, name, title, plan, ic=None, control=(), stop=None):
        text = deck(self.corner, title, self.skew_f, ic or {}, control, stop)
        return simulate(self.folder, self.prefix + name, text, plan)

    def preview(self):
        """Code 0 with the SAR held in reset, then one step to +16 and one to -16."""
        period = self.corner.period
        ends = [(SETTLE_CYCLES + MEASURE_CYCLES) * period]
        ends.append(ends[-1] + (PREVIEW_SETTLE_CYCLES + MEASURE_CYCLES) * period)
        ends.append(ends[-1] + (PREVIEW_SETTLE_CYCLES + MEASURE_CYCLES) * period)
        plan = [("hold", 1), ("preview_time", f"{ends[0] * 1e9:.6f}"), ("preview_code", PREVIEW_CODE),
                ("preview_time", f"{ends[1] * 1e9:.6f}"), ("preview_code", -PREVIEW_CODE)]
        waves, events = self.run("preview", "code 0, then one step to +16 and one to -16", plan, stop=ends[2])
        self.waves = waves
        if [code for code, _ in events["previews"]] != [PREVIEW_CODE, -PREVIEW_CODE]:
            raise SimulationError(f"the previews reached {events['previews']}, not codes +-{PREVIEW_CODE}")

        result = {"errors": {}, "duty": {}, "means": {}}
        for code, end in zip((0, PREVIEW_CODE, -PREVIEW_CODE), ends):
            errors, duty = edge_figures(waves, self.corner, end)
            means, offsets = gate_means(waves, self.corner, end)
            result["errors"][code] = errors
            result["duty"][code] = duty
            result["means"][code] = means
            if code == 0:
                result["offsets"] = offsets
        time = waves["time"]
        common = (column(waves, "xqdet.va") + column(waves, "xqdet.vb")) / 2
        result["common"] = settled_level(time, common, ends[2], period)
        codes = sorted(result["errors"])
        mean_errors = [(result["errors"][c]["rise"] + result["errors"][c]["fall"]) / 2 for c in codes]
        result["null"] = planned_null(codes, mean_errors)
        return result

    def preview_waves(self):
        if self.waves is None:
            self.preview()
        return self.waves

    def first_search(self, preview, planned):
        """Search 1: planned decisions at time zero, the rest live, until swap rises."""
        null = preview["null"]
        _, code = trial_codes(null, planned)
        plan = [("planned1", planned), ("null1", f"{null:.4f}"), ("late_dec", LATE_DEC)]
        control = [f"stop when v(swap) > {self.half}", f"tran STEP {SEARCH_CYCLES * T_REF:.6e} 0 STEP"]
        waves, events = self.run(f"search1_{planned}", f"search 1, {planned} decisions planned", plan,
                                 ic=presets(preview, code, False, self.corner.vdd), control=control)
        self.check_live(events, 0, code)
        live = live_decisions(events, 0)
        if len(live) != DECISIONS - planned:
            raise SimulationError(f"search 1 made {len(live)} live decisions, {DECISIONS - planned} expected")
        answers = planned_answers(null, planned) + [bit == LATE_DEC for bit in live]
        time = waves["time"]
        common = (column(waves, "xqdet.va") + column(waves, "xqdet.vb")) / 2
        level = window_mean(time, common, time[-1] - self.corner.period, time[-1])
        return {"planned": planned, "null": null, "live": live, "result": search_result(answers),
                "reach": reach(null, planned), "common": level}

    def second_search(self, preview, first, planned):
        """Search 1 replayed, search 2 planned and then live, and the kept code held for the tail."""
        null = float(first["result"])
        _, code = trial_codes(null, planned)
        plan = [("planned1", first["planned"]), ("null1", f"{first['null']:.4f}"), ("late_dec", LATE_DEC)]
        plan += [("listed", bit) for bit in first["live"]]
        plan += [("planned2", planned), ("null2", f"{null:.4f}")]
        waves, events = self.run(f"search2_{planned}", f"search 2, {planned} decisions planned", plan,
                                 ic=presets(preview, code, True, self.corner.vdd, first["common"]),
                                 control=self.until_done(SEARCH_CYCLES))
        self.check_live(events, 1, code)
        result = self.kept(waves, events)
        live = live_decisions(events, 1)
        if len(live) != DECISIONS - planned:
            raise SimulationError(f"search 2 made {len(live)} live decisions, {DECISIONS - planned} expected")
        answers = planned_answers(null, planned) + [bit != LATE_DEC for bit in live]
        result.update({"planned": planned, "null": null, "reach": reach(null, planned), "live": live,
                       "result": search_result(answers)})
        if (first["result"] + result["result"] + 1) >> 1 != result["kept"]:
            raise SimulationError(f"kept code {result['kept']} is not the rounded mean of {first['result']} "
                                  f"and {result['result']}")
        return result

    def full(self):
        """Both searches from reset on the reference, with the averages at their start-up levels."""
        plan = [("planned1", 0), ("late_dec", LATE_DEC)]
        waves, events = self.run("full", "both searches from reset", plan, control=self.until_done(2 * SEARCH_CYCLES))
        return self.kept(waves, events)

    def until_done(self, cycles):
        return [f"stop when v(done) > {self.half}", f"tran STEP {cycles * T_REF:.6e} 0 STEP", "delete all",
                f"let tend = time[length(time)-1] + {self.tail:.6e}", "stop when time > $&tend", "resume"]

    def kept(self, waves, events):
        """Kept code and the figures on the outputs over the tail after done."""
        if events["done"] is None:
            raise SimulationError("the SAR never signalled done")
        code, fail, _, done_ns = events["done"]
        stop = waves["time"][-1]
        if stop < done_ns * 1e-9 + self.tail * (1 - 1e-3):
            raise SimulationError(f"the run ended {stop * 1e9:.3f} ns, before the tail after done at {done_ns:.3f} ns")
        errors, duty = edge_figures(waves, self.corner, stop)
        return {"kept": code, "fail": fail, "errors": errors, "duty": duty, "done_ns": done_ns}

    @staticmethod
    def check_live(events, swap, code):
        if events["live"] is None:
            raise SimulationError("the SAR was never handed to the reference")
        if events["live"][0] != swap or events["live"][1] != code:
            raise SimulationError(f"hand-over at swap {events['live'][0]}, code {events['live'][1]}; "
                                  f"the plan expected swap {swap}, code {code}")


SEARCH_CYCLES = 60


def planned_answers(null, planned):
    trials, _ = trial_codes(null, planned)
    return [trial > null for trial in trials]


def search_result(answers):
    """Result of one search from its six answers (True: late)."""
    if len(answers) != DECISIONS:
        raise SimulationError(f"a search needs {DECISIONS} answers, got {len(answers)}")
    code = 32
    for bit, late in zip(reversed(range(DECISIONS)), answers):
        if late:
            code &= ~(1 << bit)
        if bit > 0:
            code |= 1 << (bit - 1)
    return CODE_MIN if code == 0 else code - 32


def searches(bench, preview):
    """Both searches, each run again with one planned decision fewer while its result sits at the
    edge of what its live decisions could reach (a planned null too far off)."""
    planned = planned_decisions(preview["null"])
    for _ in range(MOST_PLANNED + 1):
        first = bench.first_search(preview, planned)
        low, high = first["reach"]
        if planned == 0 or low < first["result"] < high:
            break
        planned -= 1
    planned = planned_decisions(float(first["result"]))
    for _ in range(MOST_PLANNED + 1):
        second = bench.second_search(preview, first, planned)
        low, high = second["reach"]
        if planned == 0 or low < second["result"] < high:
            break
        planned -= 1
    return first, second


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--skew-ff", type=float, default=0.0, help="extra load on Q-, fF")
    parser.add_argument("--full", action="store_true", help="also run both searches from reset and compare")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()

    try:
        corner = Corner()
        folder = pathlib.Path(arguments.folder)
        folder.mkdir(parents=True, exist_ok=True)
        build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "quad_sar.vvp"),
                                str(ROOT / "bench" / "quad_sar.sv"), str(ROOT / "rtl" / "hp_trim_sar.sv")],
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise SimulationError(f"iverilog failed: {build.stderr.strip()[:300]}")

        corner.kit_cells = kit_cells(corner.netlist, KIT_CELLS, folder)
        bench = Bench(corner, folder, arguments.skew_ff * 1e-15)
        preview = bench.preview()
        first, second = searches(bench, preview)
        untrimmed = worse_edge_deg(preview["errors"][0])
        trimmed = worse_edge_deg(second["errors"])
        figures = {
            "iq_error_deg": abs(trimmed),
            "iq_error_untrimmed_deg": abs(untrimmed),
            "iq_error_signed_deg": trimmed,
            "iq_error_untrimmed_signed_deg": untrimmed,
            "duty_difference_pct": second["duty"],
            "planned_null_code": preview["null"],
            "first_code": first["result"],
            "second_code": second["result"],
            "kept_code": second["kept"],
            "cal_fail": second["fail"],
            "planned_first": first["planned"],
            "planned_second": second["planned"],
        }
        if arguments.skew_ff:
            # the same preview without the extra load, to show how far it moves Q-
            plain = Bench(corner, folder, 0.0, prefix="plain_")
            plain_waves = plain.preview_waves()
            skew_waves = bench.preview_waves()
            stop = (SETTLE_CYCLES + MEASURE_CYCLES) * corner.period
            start = stop - MEASURE_CYCLES * corner.period
            figures["qn_added_ps"] = 1e12 * edge_shift(plain_waves["time"], column(plain_waves, "q_n"),
                                                       skew_waves["time"], column(skew_waves, "q_n"),
                                                       corner.vdd / 2, start, stop)
        if arguments.full:
            full = bench.full()
            full_error = worse_edge_deg(full["errors"])
            figures["full_kept_code"] = full["kept"]
            figures["full_iq_error_deg"] = abs(full_error)
            figures["full_iq_error_signed_deg"] = full_error
            figures["full_duty_difference_pct"] = full["duty"]
            figures["full_cal_fail"] = full["fail"]
            figures["code_difference"] = abs(full["kept"] - second["kept"])
    except (SimulationError, MeasureError) as error:
        print(f"quad: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
