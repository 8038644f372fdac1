#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  --  datasheet plots from bench run folders
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


CORNERS     = ("tt", "ss_cold", "ff_hot")
COLOURS     = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE_INCHES = (6.4, 4.0)
DPI         = 100

FS          = 8e6
FC          = 2e6
BAND_HZ     = 62.5e3
SQNR_MIN_DB = 45
NO_DECISION = 4


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders and input files
# ------------------------------------------------------------------------------

def run_folder(runs, bench, corner):
    """The run folder that `signoff sim ... --out RUNS` leaves for a bench at a corner."""
    folder = Path(runs) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    return folder


def read_loop_gain(path):
    """Frequency, gain (dB) and phase (deg) from a wrdata file of two real vectors.

    wrdata writes the frequency before each vector, so a row is f, dB, f, deg.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected 4")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 10:
        raise PlotError(f"{path}: fewer than 10 rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: non-finite value")
    if not np.allclose(data[:, 0], data[:, 2], rtol=1e-9):
        raise PlotError(f"{path}: the two frequency columns differ")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: frequency is not positive and increasing")
    return frequency, data[:, 1], data[:, 3]


def read_csv(path, columns):
    """Named numeric columns of a CSV file with a header row; stable-style columns read 0/1."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        try:
            header = [name.strip() for name in next(reader)]
        except StopIteration:
            raise PlotError(f"{path}: empty file") from None
        missing = [name for name in columns if name not in header]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        indices = [header.index(name) for name in columns]
        rows = []
        for number, fields in enumerate(reader, start=2):
            if not any(field.strip() for field in fields):
                continue
            if len(fields) != len(header):
                raise PlotError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            rows.append([_number(fields[index], path, number) for index in indices])
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    return {name: data[:, position] for position, name in enumerate(columns)}


def _number(text, path, number):
    word = text.strip().lower()
    if word in ("true", "false"):
        return 1.0 if word == "true" else 0.0
    try:
        value = float(word)
    except ValueError:
        raise PlotError(f"{path}:{number}: not a number: {text.strip()}") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}:{number}: non-finite value {text.strip()}")
    return value


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def unity_crossing(frequency, gain_db, phase_deg):
    """Last fall through 0 dB and the phase margin there.

    The phase is first moved by whole turns so that it starts within
    [-180, 180), and the margin is wrapped into the same range, as the loop
    benches do.
    """
    falls = np.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))
    if len(falls) == 0:
        raise PlotError("the loop gain never falls through 0 dB")
    index = falls[-1]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_f = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    phase = phase_deg - 360 * math.floor((phase_deg[0] + 180) / 360)
    phase_unity = phase[index] + share * (phase[index + 1] - phase[index])
    margin = 180 + phase_unity
    margin -= 360 * math.floor((margin + 180) / 360)
    return 10 ** log_f, margin, phase


def plot_loop_gain(runs, bench, title, png, corners=CORNERS):
    """Magnitude and phase of a differential loop gain at each corner, margins marked."""
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES, dpi=DPI)
    margins = {}
    for corner in corners:
        frequency, gain_db, phase_deg = read_loop_gain(run_folder(runs, bench, corner) / f"{bench}_gain.txt")
        unity, margin, phase = unity_crossing(frequency, gain_db, phase_deg)
        margins[corner] = margin
        colour = COLOURS.get(corner)
        top.semilogx(frequency, gain_db, color=colour, linewidth=1.2,
                     label=f"{corner}: PM {margin:.1f} deg at {unity / 1e6:.0f} MHz")
        bottom.semilogx(frequency, phase, color=colour, linewidth=1.2)
        top.plot([unity], [0], "o", color=colour, markersize=4)
        bottom.plot([unity], [margin - 180], "o", color=colour, markersize=4)
        bottom.vlines(unity, margin - 180, -180, colors=colour, linestyles="dotted", linewidth=1)
    top.axhline(0, color="grey", linewidth=0.8)
    bottom.axhline(-180, color="grey", linewidth=0.8)
    top.set_ylabel("gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title(title, fontsize=10)
    top.legend(fontsize=8, loc="lower left")
    for axes in (top, bottom):
        axes.grid(True, which="major", linewidth=0.4)
    _save(figure, png)
    return margins


def plot_driver_loop(runs, png, bench="driver_loop"):
    return plot_loop_gain(runs, bench, "Driver differential loop gain", png)


def plot_sense_loop(runs, png, bench="sense_loop"):
    return plot_loop_gain(runs, bench, "Sense amplifier differential loop gain", png)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def plot_spectrum(runs, png, bench, corner="tt"):
    """Bitstream spectrum at -6 dBFS with the channel shaded."""
    table = read_csv(run_folder(runs, bench, corner) / "spectrum.csv", ("freq_hz", "dbfs"))
    frequency, level = table["freq_hz"], table["dbfs"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0 or frequency[-1] > FS / 2 * 1.001:
        raise PlotError("spectrum.csv: frequency is not increasing within 0 to fs/2")
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.plot(frequency / 1e6, level, color=COLOURS["tt"], linewidth=0.5)
    axes.axvspan((FC - BAND_HZ / 2) / 1e6, (FC + BAND_HZ / 2) / 1e6, color="orange", alpha=0.4,
                 label="channel, 62.5 kHz")
    axes.set_xlim(frequency[0] / 1e6, frequency[-1] / 1e6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title(f"Model bitstream spectrum, -6 dBFS input, {corner}", fontsize=10)
    axes.legend(fontsize=8, loc="lower left")
    axes.grid(True, linewidth=0.4)
    _save(figure, png)


def plot_sqnr(runs, png, bench, corners=CORNERS):
    """In-band SQNR against input level at each corner; unstable runs drawn as crosses."""
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    for corner in corners:
        table = read_csv(run_folder(runs, bench, corner) / "curve.csv",
                         ("level_dbfs", "sqnr_db", "peak_v", "stable"))
        if not np.all(np.isin(table["stable"], (0.0, 1.0))):
            raise PlotError(f"curve.csv at {corner}: stable is not 0 or 1")
        order = np.argsort(table["level_dbfs"])
        level, sqnr, stable = (table[name][order] for name in ("level_dbfs", "sqnr_db", "stable"))
        colour = COLOURS.get(corner)
        kept = stable > 0
        axes.plot(level[kept], sqnr[kept], "o-", color=colour, markersize=3, linewidth=1, label=corner)
        if np.any(~kept):
            axes.plot(level[~kept], sqnr[~kept], "x", color=colour, markersize=6)
    axes.axhline(SQNR_MIN_DB, color="grey", linestyle="dashed", linewidth=0.8, label="45 dB at -6 dBFS")
    axes.axvline(-6, color="grey", linestyle="dotted", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("in-band SQNR (dB)")
    axes.set_title("Model SQNR against input level (x: sense output over 0.6 V)", fontsize=10)
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(True, linewidth=0.4)
    _save(figure, png)


# ------------------------------------------------------------------------------
# Test mode
# ------------------------------------------------------------------------------

def plot_correlator(runs, png, bench, corners=("tt",)):
    """Correlator sum against the bridge's Cc error, no-decision band shaded."""
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    for corner in corners:
        table = read_csv(run_folder(runs, bench, corner) / "correlator.csv", ("cc_error_pct", "sum"))
        order = np.argsort(table["cc_error_pct"])
        axes.plot(table["cc_error_pct"][order], table["sum"][order], "o-", color=COLOURS.get(corner),
                  markersize=3, linewidth=1, label=corner)
    axes.axhspan(-NO_DECISION, NO_DECISION, color="grey", alpha=0.25, label="no decision")
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.axvline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("Cc error against C0 (%)")
    axes.set_ylabel("correlator sum")
    axes.set_title("Test-mode correlator sum against Cc error", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(True, linewidth=0.4)
    _save(figure, png)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def _save(figure, png):
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI, metadata={"Description": "made by scripts/plots.py from bench run folders"})
    plt.close(figure)


# plot name: function, default bench, PNG name
PLOTS = {
    "driver_loop": (plot_driver_loop, "driver_loop", "driver_loop_gain.png"),
    "sense_loop":  (plot_sense_loop,  "sense_loop",  "sense_loop_gain.png"),
    "spectrum":    (plot_spectrum,    None,          "model_spectrum.png"),
    "sqnr":        (plot_sqnr,        None,          "model_sqnr.png"),
    "correlator":  (plot_correlator,  None,          "correlator_sum.png"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from KHALBA run folders")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("runs", help="folder given to signoff sim --out")
    parser.add_argument("--bench", help="bench name in the run folder (the loop plots know theirs)")
    parser.add_argument("--doc", default="doc", help="folder for the PNG (default doc)")
    arguments = parser.parse_args(argv)
    function, bench, name = PLOTS[arguments.plot]
    bench = arguments.bench or bench
    if not bench:
        parser.error(f"{arguments.plot} needs --bench")
    try:
        function(arguments.runs, Path(arguments.doc) / name, bench=bench)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"wrote {Path(arguments.doc) / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
