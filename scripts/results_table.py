#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results_table.py  --  datasheet results table from sign-off values
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")


class TableError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] of a configuration and the files it includes, in order."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(ROOT / data["include"])
    rows += data.get("spec", [])
    return rows


def read_values(path):
    """row -> corner -> list of values, from a sign-off values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values.csv")
        for record in reader:
            corner = record["where"].split()[0].rstrip(",")
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}: {record['row']} at {record['where']}: "
                                 f"{record['value']!r} is not a number") from None
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def figure(row, samples):
    """The value a row is judged on at one corner: its statistic, or the worst sample."""
    samples = np.asarray(samples, dtype=float)
    statistic = row.get("statistic")
    if statistic and len(samples) == 1:
        # sign-off writes the statistic itself ("tt, sigma of 20 samples")
        return float(samples[0])
    if statistic == "sigma":
        return float(np.std(samples, ddof=1)) if len(samples) > 1 else math.nan
    if statistic == "mean":
        return float(np.mean(samples))
    if "min" in row and "max" not in row:
        return float(samples.min())
    if "max" in row and "min" not in row:
        return float(samples.max())
    centre = (row["min"] + row["max"]) / 2
    return float(samples[np.argmax(np.abs(samples - centre))])


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"{row['min']:g} min"
    return f"{row['max']:g} max"


def source(row):
    bench = row["figure"].split(".")[0]
    if bench in ("model", "model_level"):
        return "model"
    if bench in ("agreement", "model_timing"):
        return "model, transistors"
    if bench in ("logic", "flow"):
        return "logic"
    return "transistors"


def table(configs, values):
    lines = []
    for config in configs:
        for row in rows_of(config):
            found = values.get(row["name"], {})
            # a row of mismatch samples with no corners is judged at typical
            judged = row.get("corners", ("tt",) if "samples" in row else CORNERS)
            cells = []
            for corner in CORNERS:
                if corner in found:
                    cells.append(f"{figure(row, found[corner]):.4g}")
                elif corner in judged:
                    cells.append("not run")
                else:
                    cells.append("")
            stretch = " (stretch)" if row.get("stretch") else ""
            lines.append([row["name"] + stretch, limit_text(row) + " " + row.get("unit", ""),
                          *cells, source(row)])
    header = ["Row", "Limit", *CORNERS, "Source"]
    widths = [max(len(str(line[index])) for line in lines + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(str(text).ljust(width) for text, width in zip(line, widths)).rstrip()
            for line in lines]
    out.append(rule)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="results table for doc/datasheet.rst")
    parser.add_argument("run", help="a sign-off output folder holding spec/values.csv")
    parser.add_argument("configs", nargs="+", help="configurations whose rows are listed")
    parser.add_argument("--out", default=str(ROOT / "doc" / "results.rst"))
    parser.add_argument("--label", required=True, help="the run named in the file's heading")
    arguments = parser.parse_args(argv)
    try:
        values = read_values(Path(arguments.run) / "spec" / "values.csv")
        text = table(arguments.configs, values)
    except (TableError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    heading = (f".. Generated by scripts/results_table.py from {arguments.label};\n"
               ".. edit the generator or rerun it, not this file.\n\n")
    Path(arguments.out).write_text(heading + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
