#!/usr/bin/env python3
"""Reset test: every output bit of hp_logic known after reset, in Icarus."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench" / "logic"))

from icarus import BenchError, compile_bench, cpu_minutes, figures, run_bench  # noqa: E402


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "bench" / "reset" / "tb_reset.sv"]
    if not (ROOT / "rtl" / "hp_logic.sv").exists():
        raise BenchError("rtl/hp_logic.sv is missing")
    with open(folder / "reset.log", "w") as log:
        compiled = folder / "tb_reset.vvp"
        compile_bench(sources, compiled, log)
        text = run_bench(compiled, [], log, 120)
    found = figures(text, ["unknown_outputs", "checked_bits"])
    for line in text.splitlines():
        if line.startswith("reset: "):
            print(line)
    print(f"unknown_outputs = {int(found['unknown_outputs'])}")
    print(f"checked_bits = {int(found['checked_bits'])}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
