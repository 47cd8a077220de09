#!/usr/bin/env python3
"""Tables of the quad bench's figures by corner and frequency, in reStructuredText, from a signoff run folder."""

import argparse
import pathlib
import re
import sys

FIGURE = re.compile(r"^(\w+) = (\S+)$")
FOLDER = re.compile(r"^(\w+?)_fvco_ghz_([\d.]+)_sample_(\d+)$")
CORNERS = ("tt", "ss_hot", "ff_cold")


def read_runs(folder):
    """{(corner, GHz, sample): {figure: value}} from each sample's command.log."""
    runs = {}
    for log in sorted(pathlib.Path(folder).glob("*/command.log")):
        match = FOLDER.match(log.parent.name)
        if not match:
            raise ValueError(f"{log.parent}: not a corner, frequency and sample folder")
        figures = {}
        for line in log.read_text(errors="replace").splitlines():
            found = FIGURE.match(line.strip())
            if found:
                figures[found.group(1)] = float(found.group(2))
        if "cpu_minutes" not in figures:
            print(f"quad_table: {log.parent.name} did not finish, left out", file=sys.stderr)
            continue
        runs[match.group(1), float(match.group(2)), int(match.group(3))] = figures
    if not runs:
        raise ValueError(f"{folder}: no sample folders")
    return runs


def table(rows, header):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the quad bench's folder, build/signoff/hubphase/spec/quad")
    arguments = parser.parse_args()
    try:
        runs = read_runs(arguments.folder)
    except (OSError, ValueError) as error:
        print(f"quad_table: {error}", file=sys.stderr)
        return 1

    summary = []
    for corner in CORNERS:
        for ghz in sorted({key[1] for key in runs if key[0] == corner}):
            samples = [runs[key] for key in runs if key[:2] == (corner, ghz)]
            after = [sample["iq_error_deg"] for sample in samples]
            before = [sample["iq_error_untrimmed_deg"] for sample in samples]
            pairs = [abs(sample[name]) for sample in samples for name in ("pair_spacing_i_deg", "pair_spacing_q_deg")]
            means = [abs(sample["pair_mean_error_deg"]) for sample in samples]
            duty = [sample["duty_difference_pct"] for sample in samples]
            null = [sample["detector_null_deg"] for sample in samples if "detector_null_deg" in sample]
            missing = len(samples) - len(null)
            half = [sample["half_null_deg"] for sample in samples]
            summary.append([corner, f"{ghz:g}", len(samples), f"{min(after):.2f} to {max(after):.2f}",
                            f"{min(before):.2f} to {max(before):.2f}", f"{max(pairs):.2f}", f"{max(means):.3f}",
                            f"{min(duty):+.3f} to {max(duty):+.3f}",
                            (f"{min(null):+.3f} to {max(null):+.3f}" if null else "none")
                            + (f" ({missing} none)" if null and missing else ""),
                            f"{min(half):+.3f} to {max(half):+.3f}",
                            f"{sum(sample['cpu_minutes'] for sample in samples):.1f}"])
    print(table(summary, ["corner", "GHz", "samples", "iq_error (deg)", "untrimmed (deg)", "largest pair spacing",
                          "largest pair means", "duty diff (%)", "detector null (deg)", "duty-mode null (deg)",
                          "CPU (min)"]))
    print()

    each = []
    for (corner, ghz, sample), figures in sorted(runs.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1:])):
        each.append([corner, f"{ghz:g}", sample, f"{figures['iq_error_signed_deg']:+.2f}",
                     f"{figures['pair_spacing_i_deg']:+.2f}", f"{figures['pair_spacing_q_deg']:+.2f}",
                     f"{figures['pair_mean_error_deg']:+.3f}", f"{figures['threshold0_code']:+.2f}",
                     f"{figures['threshold1_code']:+.2f}",
                     f"{int(figures['kept_code'])} ({int(figures['first_code'])}, {int(figures['second_code'])})",
                     f"{int(figures['half_i_kept_code'])}, {int(figures['half_q_kept_code'])}",
                     "".join(name for name, key in (("I", "half_i_cal_fail"), ("Q", "half_q_cal_fail"), ("IQ", "cal_fail"))
                             if figures[key]) or "-",
                     f"{figures['cpu_minutes']:.1f}"])
    print(table(each, ["corner", "GHz", "sample", "iq_error", "I spacing", "Q spacing", "pair means",
                       "threshold 0", "threshold 1", "kept (s1, s2)", "dtrim I, Q", "cal_fail", "CPU"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
