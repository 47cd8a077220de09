#!/usr/bin/env python3
"""Logic bench: hp_logic closed around the real-number model, one Icarus run a case."""
import math
import os
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from icarus import BenchError, checks, compile_bench, cpu_minutes, run_bench  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
PARAMS = ROOT / "model" / "params" / "tt.txt"
NOMINAL = ROOT / "model" / "params" / "nominal.txt"
REF_HZ = 50e6
# the I/Q code's end, sign and six bank bits
TRIM_END = 63


def read_params(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != 2:
                raise BenchError(f"{path}:{number}: expected 'name value'")
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise BenchError(f"{path}:{number}: {fields[1]} is not a number") from None
    return values


def write_params(base_text, overrides, path):
    lines = []
    for line in base_text.splitlines():
        fields = line.split("#", 1)[0].split()
        if fields and fields[0] in overrides:
            continue
        lines.append(line)
    lines.append("# logic bench case")
    lines += [f"{name} {value!r}" for name, value in overrides.items()]
    path.write_text("\n".join(lines) + "\n")


def far_band(params, n):
    """The band whose lock point at N lies farthest from vmid inside the ring's fitted window, and that point.

    Each band follows the model's curve f = fscale (f_b + k_b u + c_b u^2 / 2), u = v - shift - vmid.
    """
    try:
        target = REF_HZ * n / params["knob_ring_fscale"]
        centre = params["bias_vmid_v"] + params["knob_vctrl_shift_v"]
        low, high = params["ring_fit_low_v"], params["ring_fit_high_v"]
        curves = [(params[f"ring_f_b{band}_hz"], params[f"ring_k_b{band}_hz_per_v"],
                   params[f"ring_c_b{band}_hz_per_v2"]) for band in range(8)]
    except KeyError as missing:
        raise BenchError(f"the model parameters have no {missing.args[0]}") from None

    best = None
    for band, (freq, slope, curve) in enumerate(curves):
        if curve == 0:
            roots = [(target - freq) / slope] if slope != 0 else []
        else:
            discriminant = slope * slope - 2 * curve * (freq - target)
            roots = [] if discriminant < 0 else [(-slope + sign * math.sqrt(discriminant)) / curve
                                                 for sign in (1, -1)]
        for root in roots:
            vctrl = centre + root
            if low <= vctrl <= high and (best is None or abs(root) > abs(best[1] - centre)):
                best = (band, vctrl)
    if best is None or abs(best[1] - centre) < 0.1:
        raise BenchError(f"no band locks N = {n} at least 0.1 V from vmid inside {low} to {high} V")
    return best


def cases(params):
    """Cases on the model: (name, case, N, model parameters, extra plusargs)"""
    def step(n):
        return params["poly_trim_deg_per_code_hz"] * REF_HZ * n

    # The errors past the reach are the review's figures, unless the model's trim (63 codes) reaches
    # within 0.2 deg of them; they are then put a quarter degree past its reach.
    def past(figure, reach):
        return figure if reach + 0.2 <= figure else reach + 0.25

    past_end = past(4.3, TRIM_END * step(4))
    past_with_offset = past(4.6, TRIM_END * step(5) - 1.2)

    table = [
        ("cold_n4", "cold_n4", 4, {}, []),
        ("cold_n5", "cold_n5", 5, {}, []),
        ("cold_n6", "cold_n6", 6, {}, []),
        ("bad_write", "bad_write", 5, {}, []),
        # static error past the I-side and Q-side reach at 0.2 GHz (63 codes are about 8.3 deg)
        ("trim_i_end", "trim_i_end", 4, {"poly_iq_error_deg": past_end}, []),
        ("trim_q_end", "trim_q_end", 4, {"poly_iq_error_deg": -past_end}, []),
        # with 1.2 deg of detector offset one search sees past the reach at 0.25 GHz (10.3 deg)
        ("offset_fail", "offset_fail", 5, {"poly_iq_error_deg": past_with_offset, "qdet_offset_deg": 1.2}, []),
        ("offset_ok", "offset_ok", 5, {"poly_iq_error_deg": 3.8, "qdet_offset_deg": 1.2}, []),
        ("offset_ok_n6", "offset_ok", 6, {"poly_iq_error_deg": 3.8, "qdet_offset_deg": 1.2}, []),
    ]

    # every band capped short of the target: the loop slips and never locks
    for n in (4, 6):
        for short in (0.02, 0.05):
            name = f"slip_n{n}_{round(short * 100)}pct"
            table.append((name, "slip", n, {"knob_ring_fmax_hz": (1 - short) * REF_HZ * n}, []))

    table += [
        ("push_out", "push_out", 5, {}, []),
        ("loss_near", "loss_near", 5, {}, []),
        ("loss_far", "loss_far", 5, {}, [f"band={far_band(params, 5)[0]}"]),
        ("write_n", "write_n", 5, {}, []),
        ("timeout", "timeout", 5, {"knob_ring_fmax_hz": 0.95 * REF_HZ * 5}, []),
    ]

    # half-period trims: each pair's spacing error in dtrim codes, turned into hp_obuf's offset
    def codes(count):
        return count * params["obuf_dtrim_step_s"]

    def duty_step(n):
        return 360 * REF_HZ * n * params["obuf_dtrim_step_s"]

    past_half = 127 + 15
    table += [
        ("half_ok", "half_ok", 5, {"obuf_i_offset_s": codes(40.3), "obuf_q_offset_s": codes(-25.6),
                                   "qdet_duty_offset_deg": 0.5 * duty_step(5)}, []),
        ("half_range_i", "half_range_i", 5, {"obuf_i_offset_s": codes(past_half)}, []),
        ("half_range_q", "half_range_q", 5, {"obuf_q_offset_s": codes(-past_half)}, []),
        # the second search runs to -127 and keeps about -62 codes, which the phase assertion would flag
        ("swap_stuck", "swap_stuck", 5, {"obuf_i_offset_s": codes(-3.4), "knob_qdet_duty_swap_stuck": 1,
                                         "assert_phase_tolerance_deg": 30}, []),
        ("write_n_half", "write_n_half", 5, {"obuf_i_offset_s": codes(20.4)}, []),
        ("write_n_last", "write_n_last", 5, {}, []),
        ("override_timeout", "override_timeout", 5, {}, []),
        ("override_search", "override_search", 5, {}, []),
        ("reset_zero", "reset_zero", 5, {}, []),
    ]

    # null at x.1, x.5 and x.9 steps, alone and with half a step of detector offset
    for whole, offset in ((12, 0.0), (-13, 0.5)):
        for tenth in (1, 5, 9):
            null = whole + tenth / 10
            name = f"round_{tenth}" + ("_offset" if offset else "")
            overrides = {"poly_iq_error_deg": -null * step(5), "qdet_offset_deg": offset * step(5)}
            table.append((name, "rounding", 5, overrides, [f"limit_deg={step(5):.6f}"]))
    return table


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    only = sys.argv[1:]

    with open(folder / "logic.log", "w") as log:
        model = sorted((ROOT / "model").glob("*.sv"))
        package = ROOT / "model" / "hp_model_pkg.sv"
        if package not in model:
            raise BenchError(f"{package} is missing")
        sources = [package] + [p for p in model if p != package]
        sources += sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "bench" / "logic" / "tb_logic.sv"]
        compiled = folder / "tb_logic.vvp"
        compile_bench(sources, compiled, log)
        units = folder / "tb_units.vvp"
        compile_bench(sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "bench" / "logic" / "tb_units.sv"], units, log)

        # A name that the model gained after tt.txt was last generated keeps its stated nominal value.
        base = PARAMS.read_text()
        params = read_params(PARAMS)
        added = {name: value for name, value in read_params(NOMINAL).items() if name not in params}
        if added:
            base += "# stated in nominal.txt, not yet in tt.txt\n"
            base += "".join(f"{name} {value!r}\n" for name, value in added.items())
            params.update(added)
            print(f"logic: {len(added)} parameters taken from nominal.txt: {', '.join(added)}")
        failures = 0
        run = 0
        units_cases = ("band_rule", "trim_rule", "half_rule", "slow_rule", "lock_rule", "count_rule",
                       "watchdog_rule")
        table = [(name, name, 0, None, []) for name in units_cases] + cases(params)
        for name, case, n, overrides, extra in table:
            if only and name not in only:
                continue
            start = resource.getrusage(resource.RUSAGE_CHILDREN)
            if overrides is None:
                text = run_bench(units, [f"case={case}"], log, 300)
            else:
                path = folder / f"params_{name}.txt"
                write_params(base, overrides, path)
                text = run_bench(compiled, [f"params={path}", f"case={case}", f"n={n}"] + extra, log, 300)
            end = resource.getrusage(resource.RUSAGE_CHILDREN)
            seconds = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
            for check, ok, detail in checks(text.replace(f" {case} ", f" {name} "), name):
                run += 1
                failures += 0 if ok else 1
                print(f"{name:14s} {'pass' if ok else 'FAIL'} {check}: {detail}")
            print(f"{name:14s} {seconds:.1f} s of CPU")

    print(f"failures = {failures}")
    print(f"checks_run = {run}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
