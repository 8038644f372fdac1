#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_figures.py  --  printed model figures of a run, by corner
# ------------------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")

# figures that the datasheet and the design notes quote, with their units
FIGURES = [
    ("model",        "sqnr_db",                "dB"),
    ("model",        "sqnr_zero_offset_db",    "dB"),
    ("model",        "sqnr_offset_pos_db",     "dB"),
    ("model",        "sqnr_offset_neg_db",     "dB"),
    ("model",        "sqnr_dac_early_1ns_db",  "dB"),
    ("model",        "sqnr_dac_late_1ns_db",   "dB"),
    ("model",        "sqnr_tones_min_db",      "dB"),
    ("model",        "sqnr_tones_mean_db",     "dB"),
    ("model",        "sqnr_tones_max_db",      "dB"),
    ("model",        "third_harmonic_cost_db", "dB"),
    ("model",        "sqnr_2048_db",           "dB"),
    ("model",        "sqnr_2048_min_db",       "dB"),
    ("model",        "sqnr_2048_max_db",       "dB"),
    ("model",        "offset_mean",            "share"),
    ("model",        "stable_dbfs",            "dBFS"),
    ("model",        "stable_cc6_dbfs",        "dBFS"),
    ("model_level",  "unstable_runs",          "count"),
    ("model_level",  "offset_mean",            "share"),
    ("model_level",  "offset_tone_dbfs",       "dBFS"),
]

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FiguresError(Exception):
    pass


def printed(text, where):
    """Every 'name = number' line of a bench's output; a name printed twice is an error."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise FiguresError(f"{where}: {name} is not a number: {field}") from None
        if name in found:
            raise FiguresError(f"{where}: {name} printed twice")
        found[name] = value
    return found


def collect(run, corners=CORNERS, figures=FIGURES):
    """bench.name -> corner -> value, read from each corner's command.log."""
    table = {}
    logs = {}
    for bench, name, _ in figures:
        for corner in corners:
            if (bench, corner) not in logs:
                path = Path(run) / "spec" / bench / corner / "command.log"
                if not path.is_file():
                    raise FiguresError(f"{path}: no such file")
                logs[bench, corner] = printed(path.read_text(errors="replace"), path)
            values = logs[bench, corner]
            if name not in values:
                raise FiguresError(f"{bench} at {corner} printed no {name}")
            table.setdefault(f"{bench}.{name}", {})[corner] = values[name]
    return table


def format_value(value):
    if math.isinf(value):
        return "-inf" if value < 0 else "inf"
    return f"{value:.2f}" if abs(value) >= 0.1 else f"{value:.3g}"


def write(table, path, label, corners=CORNERS, figures=FIGURES):
    units = {f"{bench}.{name}": unit for bench, name, unit in figures}
    lines = [f"# {label}", "figure,unit," + ",".join(corners)]
    for key, values in table.items():
        lines.append(",".join([key, units[key]] + [format_value(values[corner]) for corner in corners]))
    Path(path).write_text("\n".join(lines) + "\n")


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FiguresError("git rev-parse failed: " + result.stderr.strip())
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    return result.stdout.strip() + ("+changes" if state.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model figures of a signoff sim run")
    parser.add_argument("run", help="the --out folder of signoff sim")
    parser.add_argument("--out", required=True, help="CSV file to write")
    arguments = parser.parse_args(argv)
    try:
        table = collect(arguments.run)
        write(table, arguments.out, f"make model, commit {commit()}, run {arguments.run}")
    except FiguresError as error:
        print(f"model_figures: {error}", file=sys.stderr)
        return 1
    print(Path(arguments.out).read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
