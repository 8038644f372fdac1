#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  --  SQNR and stable range of the real-number model
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError, sqnr_db, tone_dbfs  # noqa: E402


ROOT       = Path(__file__).resolve().parent.parent
FS         = 8e6
FC         = FS / 4
HALF_BAND  = 31.25e3
SWING_V    = 0.6

# runs
SQNR_CLOCKS   = 65536
SQNR_SKIP     = 4096
SWEEP_CLOCKS  = 16384
SWEEP_SKIP    = 4096
SHORT_CLOCKS  = 2048
SHORT_SKIP    = 100
LEVELS_DBFS   = [-12 + 0.5 * step for step in range(25)]
CC_ERROR      = 0.06
STABLE_LOSS   = 10
OFFSET_V      = 6e-3
OFFSET_LEVEL  = -40
CURVE_DBFS    = [-40, -30, -20, -15, -12, -10, -8, -6, -5, -4, -3, -2, -1, 0]

SOURCES = [
    "khalba_model_pkg.sv",
    "khalba_dac_model.sv",
    "khalba_driver_model.sv",
    "khalba_mems_model.sv",
    "khalba_bridge_model.sv",
    "khalba_sense_model.sv",
    "khalba_comparator_model.sv",
    "khalba_dc_loop_model.sv",
    "khalba_retime_model.sv",
    "khalba_model.sv",
    "khalba_model_tb.sv",
]


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def read_params(path):
    """Read a block-run file of 'name value' lines; every value must be finite."""
    params = measure.read_params(path, ["leg_ohm", "dac_a"])
    for name, value in params.items():
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
    return params


def fullscale_v(params):
    """Differential input whose current into the summing nodes equals the DAC's."""
    return 2 * params["leg_ohm"] * abs(params["dac_a"])


def bin_frequency(target_hz, clocks):
    """The FFT bin frequency nearest target_hz for a record of clocks."""
    return round(target_hz * clocks / FS) * FS / clocks


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def build(folder):
    """Verilate the model and its tone testbench into folder/obj."""
    if shutil.which("verilator") is None:
        raise MeasureError("verilator not found")
    sources = [str(ROOT / "model" / name) for name in SOURCES]
    command = ["verilator", "--binary", "--timing", "-O3", "-Wno-fatal",
               "-Wno-lint", "-Wno-style", "-Wno-ZERODLY",
               "--top-module", "khalba_model_tb", "-Mdir", str(folder / "obj"),
               "-o", "khalba_model"] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    binary = folder / "obj" / "khalba_model"
    if result.returncode != 0 or not binary.is_file():
        raise MeasureError("verilator failed:\n" + result.stderr[-2000:])
    return binary


def read_bits(path):
    """A bitstream file of '0' and '1' characters as +1 / -1."""
    text = Path(path).read_text().strip()
    if not text or set(text) - {"0", "1"}:
        raise MeasureError(f"{path}: not a bitstream")
    return np.where(np.frombuffer(text.encode(), dtype=np.uint8) == ord("1"), 1.0, -1.0)


def parse_peak(output):
    """The peak sense output that the testbench prints."""
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "peak_v":
            return float(fields[1])
    raise MeasureError("model run printed no peak_v")


def run(binary, params_path, folder, level_dbfs, fin, skip, clocks, fullscale, extra=()):
    """One tone run of the model: its retained bits and peak sense output."""
    bits_path = folder / "bits.txt"
    if bits_path.exists():
        bits_path.unlink()
    amp = fullscale * 10 ** (level_dbfs / 20)
    command = [str(binary), f"+params={params_path}", f"+amp={amp:.9g}", f"+fin={fin:.9g}",
               f"+skip={skip}", f"+clocks={clocks}", f"+out={bits_path}"] + list(extra)
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise MeasureError("model run failed:\n" + (result.stdout + result.stderr)[-2000:])
    bits = read_bits(bits_path)
    if len(bits) != clocks:
        raise MeasureError(f"model run wrote {len(bits)} bits, not {clocks}")
    return bits, parse_peak(result.stdout)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def spectrum_dbfs(bits):
    """Hann-windowed spectrum of a +/-1 bitstream, 0 dBFS for a full-scale tone."""
    count = len(bits)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    amplitude = np.abs(np.fft.rfft(bits * window)) / window.sum() * 2
    frequency = np.arange(len(amplitude)) * FS / count
    return frequency, 20 * np.log10(np.maximum(amplitude, 1e-12))


def is_stable(peak_v, sqnr, reference_sqnr):
    """Stable: sense output inside its swing and SQNR within 10 dB of the exact-Cc run."""
    return peak_v <= SWING_V and sqnr >= reference_sqnr - STABLE_LOSS


def largest_stable(levels, stable):
    """The largest level at which the run is stable, or None."""
    if len(levels) != len(stable) or not levels:
        raise MeasureError("levels and verdicts differ in number")
    passing = [level for level, verdict in zip(levels, stable) if verdict]
    return max(passing) if passing else None


def sweep(run_at, reference_sqnr, fin):
    """Levels from 0 dBFS down to the first stable one, as (level, sqnr, peak, stable)."""
    rows = []
    for level in sorted(LEVELS_DBFS, reverse=True):
        bits, peak = run_at(level)
        try:
            sqnr = sqnr_db(bits, fin, FS, FC, HALF_BAND)
        except MeasureError:
            sqnr = -math.inf
        verdict = is_stable(peak, sqnr, reference_sqnr)
        rows.append((level, sqnr, peak, verdict))
        if verdict:
            break
    return rows


def worse_tone(tones):
    """The tone furthest below the applied level, from the readings of each sign."""
    if not tones:
        raise MeasureError("no tone readings")
    return min(tones)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def model_bench(folder, params_path):
    """Every model figure of one corner, written beside the runs."""
    params = read_params(params_path)
    binary = build(folder)
    fullscale = fullscale_v(params)
    figures = {}

    # SQNR at -6 dBFS
    fin = bin_frequency(FC + 10e3, SQNR_CLOCKS)
    bits, peak = run(binary, params_path, folder, -6, fin, SQNR_SKIP, SQNR_CLOCKS, fullscale)
    figures["sqnr_db"] = sqnr_db(bits, fin, FS, FC, HALF_BAND)
    figures["tone_dbfs"] = tone_dbfs(bits, fin, FS)
    figures["peak_v"] = peak
    frequency, level = spectrum_dbfs(bits)
    keep = (frequency > FC - 250e3) & (frequency < FC + 250e3)
    with open(folder / "spectrum.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["freq_hz", "dbfs"])
        writer.writerows(zip(frequency[keep], np.round(level[keep], 3)))

    # the long transistor run's record: 2048 clocks after 100
    fin_short = bin_frequency(FC + 10e3, SHORT_CLOCKS)
    bits, _ = run(binary, params_path, folder, -6, fin_short, SHORT_SKIP, SHORT_CLOCKS, fullscale)
    figures["sqnr_2048_db"] = sqnr_db(bits, fin_short, FS, FC, HALF_BAND)

    # stable range, at the trim code and with Cc 6% off C0
    fin = bin_frequency(FC + 10e3, SWEEP_CLOCKS)

    def run_at(level, extra=()):
        return run(binary, params_path, folder, level, fin, SWEEP_SKIP, SWEEP_CLOCKS, fullscale, extra)

    bits, _ = run_at(-6, ["+cc_error=0"])
    reference = sqnr_db(bits, fin, FS, FC, HALF_BAND)
    figures["sqnr_exact_cc_db"] = reference
    # a sweep with no stable level reads half a step below the range
    def stable_level(rows):
        found = largest_stable([row[0] for row in rows], [row[3] for row in rows])
        return found if found is not None else LEVELS_DBFS[0] - 0.5

    table = []
    rows = sweep(run_at, reference, fin)
    figures["stable_dbfs"] = stable_level(rows)
    table += [row + (0,) for row in rows]
    levels = []
    for sign in (+1, -1):
        extra = [f"+cc_error={sign * CC_ERROR}"]
        rows = sweep(lambda level: run_at(level, extra), reference, fin)
        levels.append(stable_level(rows))
        table += [row + (sign * CC_ERROR * 100,) for row in rows]
    figures["stable_cc6_dbfs"] = min(levels)
    with open(folder / "levels.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["level_dbfs", "sqnr_db", "peak_v", "stable", "cc_error_pct"])
        for level, sqnr, peak, verdict, cc_pct in table:
            writer.writerow([level, f"{sqnr:.2f}", f"{peak:.4g}", int(verdict), cc_pct])

    # from rest at the band edge with a quantizer offset of each sign
    fin = bin_frequency(FC + HALF_BAND, SWEEP_CLOCKS)
    tones = []
    for sign in (+1, -1):
        bits, _ = run(binary, params_path, folder, OFFSET_LEVEL, fin, SWEEP_SKIP, SWEEP_CLOCKS,
                      fullscale, [f"+offset={sign * OFFSET_V}"])
        try:
            tones.append(tone_dbfs(bits, fin, FS))
        except MeasureError:
            tones.append(-math.inf)
    figures["offset_tone_dbfs"] = worse_tone(tones)
    return figures


def level_curve(folder):
    """SQNR against input level from a model run folder's parameters, for the datasheet."""
    params_path = folder / "model.params"
    params = read_params(params_path)
    binary = build(folder)
    fin = bin_frequency(FC + 10e3, SWEEP_CLOCKS)
    rows = []
    for level in CURVE_DBFS:
        bits, peak = run(binary, params_path, folder, level, fin, SWEEP_SKIP, SWEEP_CLOCKS,
                         fullscale_v(params))
        try:
            sqnr = sqnr_db(bits, fin, FS, FC, HALF_BAND)
        except MeasureError:
            sqnr = -math.inf
        rows.append((level, sqnr, peak, int(peak <= SWING_V)))
    with open(folder / "curve.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["level_dbfs", "sqnr_db", "peak_v", "stable"])
        writer.writerows((level, f"{sqnr:.2f}", f"{peak:.4g}", swing) for level, sqnr, peak, swing in rows)
    return rows


def block_runs(params_path, code=None):
    """Block runs at the corner; their own figures pass through to stdout."""
    command = [sys.executable, str(ROOT / "scripts" / "model_params.py"), "--out", str(params_path)]
    if code is not None:
        command += ["--code", str(code)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise MeasureError("block runs failed:\n" + (result.stdout + result.stderr)[-2000:])
    sys.stdout.write(result.stdout)
    return read_params(params_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the KHALBA real-number model")
    parser.add_argument("--params", help="block-run file (default: block runs at the corner)")
    parser.add_argument("--code", type=int, help="trim code (default: the nearest)")
    parser.add_argument("--curve", help="a model run folder: SQNR against level into its curve.csv")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    try:
        if arguments.curve:
            for level, sqnr, peak, _ in level_curve(Path(arguments.curve).resolve()):
                print(f"{level:6.1f} dBFS  {sqnr:6.2f} dB  {peak:.4f} V")
            return 0
        if arguments.params:
            params_path = Path(arguments.params).resolve()
        else:
            params_path = folder / "model.params"
            block_runs(params_path, arguments.code)
        figures = model_bench(folder, params_path)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
