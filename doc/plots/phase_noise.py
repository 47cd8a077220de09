"""Phase noise by source at the output, from the phase_noise.csv that model/noise_budget.py writes."""
import argparse
import math
import sys

LABELS = {
    "ring_thermal": "ring, thermal",
    "ring_flicker": "ring, flicker",
    "ring_bias": "ring bias chain, regulator and bias",
    "pump": "charge pump",
    "r1": "R1",
    "ringbuf": "ring buffer",
    "poly": "polyphase",
    "obuf": "output buffer",
    "total": "total",
}


def read_csv(path):
    with open(path) as handle:
        rows = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    if len(rows) < 3:
        raise SystemExit(f"{path}: no spectrum")
    names = rows[0].split(",")
    if names[0] != "freq_hz" or "total" not in names:
        raise SystemExit(f"{path}: header must start with freq_hz and hold total")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], 2):
        fields = row.split(",")
        if len(fields) != len(names):
            raise SystemExit(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                columns[name].append(float(field))
            except ValueError:
                raise SystemExit(f"{path}:{number}: {field!r} is not a number") from None
    return columns


def plot(csv_path, png_path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    columns = read_csv(csv_path)
    freq = columns.pop("freq_hz")
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=90)
    for name, values in columns.items():
        # single-sideband L(f) = S_phi / 2
        level = [10 * math.log10(value / 2) if value > 0 else float("nan") for value in values]
        style = {"color": "black", "linewidth": 2} if name == "total" else {"linewidth": 1}
        axes.semilogx(freq, level, label=LABELS.get(name, name), **style)
    axes.axvspan(10e3, 25e6, color="0.92", zorder=0)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(png_path)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot phase noise by source.")
    parser.add_argument("csv")
    parser.add_argument("png")
    parser.add_argument("--title", default="phase noise by source, estimate, model")
    args = parser.parse_args()
    plot(args.csv, args.png, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
