"""Compile and run an Icarus testbench, and read the figures and checks that it prints."""
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from spicerun import cpu_minutes  # noqa: E402,F401

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9]+(?:\.[0-9]+)?)$")
CHECK = re.compile(r"^check (\S+) (pass|fail) (\S+): (.*)$")
DONE = re.compile(r"^case (\S+) done: ([0-9]+) checks, ([0-9]+) failures$")


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def compile_bench(sources, output, log):
    command = [tool("iverilog"), "-g2012", "-o", str(output)] + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed (exit {result.returncode}):\n{result.stderr}")


def run_bench(compiled, plusargs, log, timeout_s):
    command = [tool("vvp"), "-n", str(compiled)] + [f"+{arg}" for arg in plusargs]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp timed out after {timeout_s} s: {' '.join(plusargs)}") from None
    log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed (exit {result.returncode}): {' '.join(plusargs)}")
    # $error lines are the model's assertions, which the bench counts; these are the simulator's own
    if re.search(r"^(FATAL|VVP ERROR|internal error)", result.stdout + result.stderr, re.MULTILINE):
        raise BenchError(f"vvp reported an error: {' '.join(plusargs)}")
    return result.stdout


def figures(text, names):
    """Each named figure exactly once, as 'name = integer or decimal'."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"figure {match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"figures missing: {', '.join(missing)}")
    return found


def checks(text, case):
    """The case's check lines, which must agree with its closing count."""
    results = []
    done = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("check "):
            match = CHECK.match(line)
            if not match:
                raise BenchError(f"garbled check line: {line}")
            if match.group(1) != case:
                raise BenchError(f"check of case {match.group(1)} in the run of {case}")
            results.append((match.group(3), match.group(2) == "pass", match.group(4)))
        elif line.startswith("case "):
            match = DONE.match(line)
            if not match or match.group(1) != case:
                raise BenchError(f"garbled closing line: {line}")
            done = (int(match.group(2)), int(match.group(3)))
    if done is None:
        raise BenchError(f"case {case} did not finish")
    if done != (len(results), sum(1 for _, ok, _ in results if not ok)):
        raise BenchError(f"case {case}: closing count {done} does not match its check lines")
    if not results:
        raise BenchError(f"case {case} ran no check")
    return results
