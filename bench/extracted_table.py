#!/usr/bin/env python3
"""The polyphase and quadrature rows of two signoff runs side by side (schematic and extracted hp_poly), in
reStructuredText, from each run's spec/values.csv."""

import argparse
import csv
import math
import sys

CORNERS = ("tt", "ss_hot", "ff_cold")
# row, heading, how the samples of one corner and frequency are reduced
ROWS = (("trim_up", "trim up", min),
        ("trim_down", "trim down", max),
        ("trim_step", "trim step", max),
        ("poly_error_untrimmed", "untrimmed", lambda values: max(values, key=abs)),
        ("iq_error_untrimmed", "untrimmed samples", max),
        ("iq_error", "iq_error", max))


def read_values(path):
    """{(row, corner, GHz): [values]} from a values.csv; each line must parse."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for line, record in enumerate(reader, start=2):
            where = record["where"].split()
            if not where:
                raise ValueError(f"{path}:{line}: no corner")
            ghz = None
            for part in where[1:]:
                if part.startswith("fvco_ghz="):
                    ghz = float(part.split("=", 1)[1])
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{line}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{line}: value {record['value']!r} is not finite")
            values.setdefault((record["row"], where[0], ghz), []).append(value)
    return values


def reduced(values, row, reduce, corner, ghz, path):
    found = values.get((row, corner, ghz))
    if not found:
        raise ValueError(f"{path}: no {row} at {corner}, {ghz} GHz")
    return reduce(found)


def table(schematic, extracted, schematic_path, extracted_path):
    header = ["corner", "GHz"] + [f"{heading} {kind}" for _, heading, _ in ROWS for kind in ("sch", "ext")]
    rows = []
    for corner in CORNERS:
        for ghz in sorted({key[2] for key in schematic if key[1] == corner and key[0] == ROWS[0][0]}):
            cells = [corner, f"{ghz:g}"]
            for row, _, reduce in ROWS:
                cells.append(f"{reduced(schematic, row, reduce, corner, ghz, schematic_path):+.2f}")
                cells.append(f"{reduced(extracted, row, reduce, corner, ghz, extracted_path):+.2f}")
            rows.append(cells)
    if not rows:
        raise ValueError(f"{schematic_path}: no {ROWS[0][0]} rows")
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(cells, widths)) for cells in rows]
    return "\n".join(lines + [rule])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", help="values.csv of the run on the schematic")
    parser.add_argument("extracted", help="values.csv of the run on the extracted hp_poly")
    arguments = parser.parse_args()
    try:
        print(table(read_values(arguments.schematic), read_values(arguments.extracted), arguments.schematic,
                    arguments.extracted))
    except (OSError, ValueError) as error:
        print(f"extracted_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
