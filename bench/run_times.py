#!/usr/bin/env python3
"""Time of each bench of a signoff run, as each run printed it; the post scripts after a deck are not counted."""

import argparse
import pathlib
import re
import sys

# A deck's run prints ngspice's own time since it started (rusage at the end of its control block); a
# command bench prints the CPU of its script and every simulator it ran. Neither counts the time a run
# waits for a core, which the folders' file times would.
DECK_LOG = "run.log"
COMMAND_LOG = "command.log"
DECK_TIME = re.compile(r"^\s*Total elapsed time \(seconds\)\s*=\s*(\S+)\s*$", re.MULTILINE)
COMMAND_TIME = re.compile(r"^\s*cpu_minutes\s*=\s*(\S+)\s*$", re.MULTILINE)


class RunTimeError(Exception):
    """A run folder that does not hold a finished run with its time."""


def run_seconds(folder):
    """Seconds of one run, as the run itself printed them."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise RunTimeError(f"{folder}: no such run folder")
    if (folder / DECK_LOG).is_file():
        path, pattern, scale = folder / DECK_LOG, DECK_TIME, 1.0
    elif (folder / COMMAND_LOG).is_file():
        path, pattern, scale = folder / COMMAND_LOG, COMMAND_TIME, 60.0
    else:
        raise RunTimeError(f"{folder}: no {DECK_LOG} or {COMMAND_LOG}, so the run never finished")
    found = pattern.findall(path.read_text(errors="replace"))
    if not found:
        raise RunTimeError(f"{path}: the run printed no time of its own")
    try:
        # ngspice's figure counts from its start, so the last one printed covers the whole run
        seconds = float(found[-1]) * scale
    except ValueError:
        raise RunTimeError(f"{path}: garbled time {found[-1]!r}") from None
    if not seconds >= 0:
        raise RunTimeError(f"{path}: time {found[-1]!r} is not a duration")
    return seconds


def bench_seconds(spec_folder):
    """{bench: (runs, seconds)} for every bench folder under a run's spec/ folder."""
    spec_folder = pathlib.Path(spec_folder)
    benches = sorted(path for path in spec_folder.iterdir() if path.is_dir()) if spec_folder.is_dir() else []
    if not benches:
        raise RunTimeError(f"{spec_folder}: no bench folders")
    table = {}
    for bench in benches:
        points = sorted(path for path in bench.iterdir() if path.is_dir())
        if not points:
            raise RunTimeError(f"{bench}: no run folders")
        table[bench.name] = (len(points), sum(run_seconds(point) for point in points))
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", nargs="+", help="build/signoff/NAME/spec of a finished run")
    arguments = parser.parse_args()

    total = 0.0
    print("| bench | runs | minutes |")
    print("|---|---|---|")
    try:
        for spec_folder in arguments.spec_folder:
            for bench, (runs, seconds) in bench_seconds(spec_folder).items():
                total += seconds
                print(f"| {bench} | {runs} | {seconds / 60:.1f} |")
    except RunTimeError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print(f"| all benches | | {total / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
