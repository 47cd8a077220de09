#!/usr/bin/env python3
"""Time spent in each bench of a signoff run, from its run folders."""

import argparse
import pathlib
import sys

# signoff writes these before a run starts, and its log when the run ends
START_FILES = ("run.sp", "run.log.cmd", "header.spice", "command.log.cmd")
END_FILES = ("run.log", "command.log")


class RunTimeError(Exception):
    """A run folder that does not hold a finished run."""


def run_seconds(folder):
    """Seconds from the first start file to the last file written in one run folder."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise RunTimeError(f"{folder}: no such run folder")
    files = [path for path in folder.rglob("*") if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.name in START_FILES]
    ends = [path for path in files if path.name in END_FILES]
    if not starts:
        raise RunTimeError(f"{folder}: no deck or command line, so the run never started")
    if not ends:
        raise RunTimeError(f"{folder}: no log, so the run never finished")
    last = max(path.stat().st_mtime for path in files)
    return last - min(starts)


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
