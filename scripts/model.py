#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  --  SQNR and stable range of the real-number model
# ------------------------------------------------------------------------------

import argparse
import csv
import itertools
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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

# record lengths, clocks after the skipped start
# Every run skips 4096 clocks (5 time constants of the loaded resonator),
# because the free ringing that the tone's start excites lies in the band
# and read as noise in shorter starts.
SQNR_CLOCKS   = 65536
SQNR_SKIP     = 4096
CHECK_CLOCKS  = 16384
CHECK_SKIP    = 4096
SHORT_CLOCKS  = 4096
SHORT_SKIP    = 4096
RECORD_CLOCKS = 2048
RECORD_SKIP   = 100
RECORD_COUNT  = 8

# stable range
LEVELS_DBFS   = [-12 + 0.5 * step for step in range(25)]
LEVEL_STEP    = 0.5
CHECKS        = 4
NOISE_RISE_DB = 10
CC_ERROR      = 0.06
ROW_LEVEL     = -3
ROW_LEVEL_CC  = -6

# The model cannot draw mismatch, so three sigma is taken at the offset_sigma
# row's bound of 2 mV, which that row holds at every corner.
OFFSET_SIGMA_V = 2e-3
OFFSET_V       = 3 * OFFSET_SIGMA_V
OFFSETS_V      = (0.0, OFFSET_V, -OFFSET_V)

# spreads printed beside the row, gating nothing
DELAY_SHIFTS_NS = (-1.0, 1.0)
SPREAD_TONES_HZ = (5e3, 15e3, 20e3, 25e3)

# band-edge tone from rest under an offset
START_OFFSET_V = 6e-3
START_LEVEL    = -40

CURVE_DBFS = [-40, -30, -20, -15, -12, -10, -8, -6, -5, -4, -3, -2, -1, 0]
WORKERS    = 4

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


def run(binary, params_path, folder, level_dbfs, fin, skip, clocks, fullscale, extra=(),
        name="bits"):
    """One tone run of the model: its retained bits and peak sense output."""
    bits_path = Path(folder) / f"{name}.txt"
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


class Case:
    """One tone run: level, tone, record and the plusargs that set its conditions."""

    def __init__(self, level, fin, skip, clocks, offset=0.0, cc_error=None, shift_ns=0.0):
        self.level = level
        self.fin = fin
        self.skip = skip
        self.clocks = clocks
        self.offset = offset
        self.cc_error = cc_error
        self.shift_ns = shift_ns

    def plusargs(self):
        extra = []
        if self.offset:
            extra.append(f"+offset={self.offset:.9g}")
        if self.cc_error is not None:
            extra.append(f"+cc_error={self.cc_error:.9g}")
        if self.shift_ns:
            extra.append(f"+dac_shift_ns={self.shift_ns:.9g}")
        return extra


class Model:
    """The built model with its parameters, running cases side by side."""

    def __init__(self, binary, params_path, folder, fullscale, workers=WORKERS):
        self.binary = binary
        self.params_path = params_path
        self.folder = Path(folder)
        self.fullscale = fullscale
        self.workers = workers
        self.names = itertools.count()

    def one(self, case):
        name = f"bits_{next(self.names)}"
        try:
            return run(self.binary, self.params_path, self.folder, case.level, case.fin,
                       case.skip, case.clocks, self.fullscale, case.plusargs(), name)
        finally:
            (self.folder / f"{name}.txt").unlink(missing_ok=True)

    def many(self, cases):
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(self.one, cases))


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


def inband_noise_dbfs(bits, fin, exclude_hz=()):
    """In-band power less the tone's three bins, in dB of a full-scale tone.

    The Hann-windowed power is scaled by the window's energy, so the figure
    is the band's mean square whatever the record's length. Bins at the
    frequencies in exclude_hz are left out with one bin each side.
    """
    power, _, low, high = measure.band_power(bits, fin, FS, FC, HALF_BAND)
    count = len(power)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    keep = np.zeros(count, dtype=bool)
    keep[low:high + 1] = True
    for frequency in (fin,) + tuple(exclude_hz):
        centre = int(round(frequency * count / FS))
        keep[max(centre - 1, 0):centre + 2] = False
    noise = power[keep].sum()
    if noise <= 0:
        raise MeasureError("no noise in the band")
    # two sides of the band over the window's energy, full-scale tone at 0 dB
    return 10 * math.log10(4 * noise / (count * np.sum(window ** 2)))


def folded_third(fin):
    """Where the third harmonic of a tone near fc lands after sampling."""
    return abs(FS - 3 * fin)


def safe_sqnr(bits, fin):
    """SQNR, or minus infinity where the loop has left no tone or noise to read."""
    try:
        return sqnr_db(bits, fin, FS, FC, HALF_BAND)
    except MeasureError:
        return -math.inf


def safe_noise(bits, fin):
    try:
        return inband_noise_dbfs(bits, fin)
    except MeasureError:
        return math.inf


def is_stable(peak_v, noise_dbfs, reference_dbfs):
    """Stable: sense output inside its swing and in-band noise within 10 dB of the reference."""
    return peak_v <= SWING_V and noise_dbfs <= reference_dbfs + NOISE_RISE_DB


def highest_stable(levels, stable):
    """Highest level below which every level is stable, itself included, or None."""
    if len(levels) != len(stable) or not levels:
        raise MeasureError("levels and verdicts differ in number")
    found = None
    for level, verdict in sorted(zip(levels, stable)):
        if not verdict:
            break
        found = level
    return found


def worst(values):
    """The lowest of the readings, for a figure that must hold at every offset."""
    if not values:
        raise MeasureError("no readings")
    return min(values)


def worse_tone(tones):
    """The tone furthest below the applied level, from the readings of each sign."""
    return worst(tones)


def largest_mean(bit_runs):
    """The largest magnitude of a bitstream's mean over several runs."""
    if not bit_runs:
        raise MeasureError("no runs for a mean")
    means = []
    for bits in bit_runs:
        if len(bits) == 0:
            raise MeasureError("an empty bitstream has no mean")
        means.append(abs(float(np.mean(bits))))
    return max(means)


# ------------------------------------------------------------------------------
# Stable range
# ------------------------------------------------------------------------------

def sweep(model, reference, fin, cc_error=None):
    """Short runs at every level from -12 dBFS up, as (level, noise, peak, stable) rows.

    A short run that fails is run again at the check length, from the lowest
    level up to the first that fails there too, because a short record's
    noise reading scatters by a few dB.
    """
    cases = [Case(level, fin, SHORT_SKIP, SHORT_CLOCKS, cc_error=cc_error) for level in LEVELS_DBFS]
    rows = []
    for level, (bits, peak) in zip(LEVELS_DBFS, model.many(cases)):
        noise = safe_noise(bits, fin)
        rows.append((level, noise, peak, is_stable(peak, noise, reference)))
    for index, (level, _, _, verdict) in enumerate(rows):
        if verdict:
            continue
        (bits, peak), = model.many([Case(level, fin, CHECK_SKIP, CHECK_CLOCKS, cc_error=cc_error)])
        noise = safe_noise(bits, fin)
        rows[index] = (level, noise, peak, is_stable(peak, noise, reference))
        if not rows[index][3]:
            break
    return rows


def confirmed_level(model, reference, fin, found, cc_error=None):
    """The sweep's level, stepped down until a long run there is stable too."""
    level = LEVELS_DBFS[0] - LEVEL_STEP if found is None else found
    for _ in range(CHECKS):
        if level < LEVELS_DBFS[0]:
            return level
        (bits, peak), = model.many([Case(level, fin, CHECK_SKIP, CHECK_CLOCKS, cc_error=cc_error)])
        if is_stable(peak, safe_noise(bits, fin), reference):
            return level
        level -= LEVEL_STEP
    return level


def held_at_offsets(model, reference, fin, level, cc_errors):
    """Whether every long run at level, at plus and minus three sigma, is stable."""
    cases = [Case(level, fin, CHECK_SKIP, CHECK_CLOCKS, offset=offset, cc_error=cc_error)
             for cc_error in cc_errors for offset in OFFSETS_V if offset]
    verdicts = [is_stable(peak, safe_noise(bits, fin), reference) for bits, peak in model.many(cases)]
    return verdicts


def stable_range(model, fin, reference):
    """stable_dbfs and stable_cc6_dbfs, and the sweep rows for levels.csv."""
    figures = {}
    table = []

    rows = sweep(model, reference, fin)
    table += [row + (0,) for row in rows]
    level = confirmed_level(model, reference, fin,
                            highest_stable([row[0] for row in rows], [row[3] for row in rows]))
    if level >= ROW_LEVEL and not all(held_at_offsets(model, reference, fin, ROW_LEVEL, [None])):
        level = min(level, ROW_LEVEL - LEVEL_STEP)
    figures["stable_dbfs"] = level

    levels = []
    for sign in (+1, -1):
        cc_error = sign * CC_ERROR
        rows = sweep(model, reference, fin, cc_error)
        table += [row + (cc_error * 100,) for row in rows]
        levels.append(confirmed_level(model, reference, fin,
                                      highest_stable([row[0] for row in rows],
                                                     [row[3] for row in rows]), cc_error))
    level = worst(levels)
    if level >= ROW_LEVEL_CC and not all(held_at_offsets(model, reference, fin, ROW_LEVEL_CC,
                                                         [CC_ERROR, -CC_ERROR])):
        level = min(level, ROW_LEVEL_CC - LEVEL_STEP)
    figures["stable_cc6_dbfs"] = level
    return figures, table


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def write_spectrum(folder, bits):
    frequency, level = spectrum_dbfs(bits)
    keep = (frequency > FC - 250e3) & (frequency < FC + 250e3)
    with open(folder / "spectrum.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["freq_hz", "dbfs"])
        writer.writerows(zip(frequency[keep], np.round(level[keep], 3)))


def write_levels(folder, table):
    with open(folder / "levels.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["level_dbfs", "noise_dbfs", "peak_v", "stable", "cc_error_pct"])
        for level, noise, peak, verdict, cc_pct in table:
            writer.writerow([level, f"{noise:.2f}", f"{peak:.4g}", int(verdict), cc_pct])


def sqnr_figures(model):
    """The row's tone at zero and plus and minus three sigma, and its spreads."""
    figures = {}
    fin = bin_frequency(FC + 10e3, SQNR_CLOCKS)
    cases = [Case(-6, fin, SQNR_SKIP, SQNR_CLOCKS, offset=offset) for offset in OFFSETS_V]
    cases += [Case(-6, fin, SQNR_SKIP, SQNR_CLOCKS, shift_ns=shift) for shift in DELAY_SHIFTS_NS]
    tones = [bin_frequency(FC + offset, SQNR_CLOCKS) for offset in SPREAD_TONES_HZ]
    cases += [Case(-6, tone, SQNR_SKIP, SQNR_CLOCKS) for tone in tones]
    record_fin = bin_frequency(FC + 10e3, RECORD_CLOCKS)
    cases.append(Case(-6, record_fin, RECORD_SKIP, RECORD_CLOCKS * RECORD_COUNT))
    results = model.many(cases)

    offset_runs = results[:len(OFFSETS_V)]
    readings = [safe_sqnr(bits, fin) for bits, _ in offset_runs]
    bits, peak = offset_runs[0]
    figures["sqnr_db"] = worst(readings)
    figures["sqnr_zero_offset_db"] = readings[0]
    figures["sqnr_offset_pos_db"] = readings[1]
    figures["sqnr_offset_neg_db"] = readings[2]
    figures["offset_mean"] = largest_mean([bits for bits, _ in offset_runs[1:]])
    figures["tone_dbfs"] = tone_dbfs(bits, fin, FS)
    figures["peak_v"] = peak
    noise = safe_noise(bits, fin)
    figures["third_harmonic_cost_db"] = noise - inband_noise_dbfs(bits, fin, [folded_third(fin)])
    write_spectrum(model.folder, bits)

    shifted = results[len(OFFSETS_V):len(OFFSETS_V) + len(DELAY_SHIFTS_NS)]
    for shift, (bits, _) in zip(DELAY_SHIFTS_NS, shifted):
        figures[f"sqnr_dac_{'early' if shift < 0 else 'late'}_1ns_db"] = safe_sqnr(bits, fin)

    # the row's own tone is the fifth of the spread
    start = len(OFFSETS_V) + len(DELAY_SHIFTS_NS)
    spread = [safe_sqnr(bits, tone) for tone, (bits, _) in zip(tones, results[start:start + len(tones)])]
    spread.append(readings[0])
    figures["sqnr_tones_min_db"] = min(spread)
    figures["sqnr_tones_mean_db"] = float(np.mean(spread))
    figures["sqnr_tones_max_db"] = max(spread)

    # consecutive windows of the transistor long run's length
    bits, _ = results[-1]
    windows = [safe_sqnr(bits[index * RECORD_CLOCKS:(index + 1) * RECORD_CLOCKS], record_fin)
               for index in range(RECORD_COUNT)]
    figures["sqnr_2048_db"] = windows[0]
    figures["sqnr_2048_min_db"] = min(windows)
    figures["sqnr_2048_max_db"] = max(windows)
    return figures


def model_bench(folder, params_path):
    """Every figure of the model bench at one corner, written beside the runs."""
    params = read_params(params_path)
    model = Model(build(folder), params_path, folder, fullscale_v(params))
    figures = sqnr_figures(model)

    fin = bin_frequency(FC + 10e3, SHORT_CLOCKS)
    (bits, _), = model.many([Case(-6, fin, CHECK_SKIP, CHECK_CLOCKS, cc_error=0.0)])
    reference = inband_noise_dbfs(bits, fin)
    figures["noise_reference_dbfs"] = reference
    stable, table = stable_range(model, fin, reference)
    figures.update(stable)
    write_levels(folder, table)
    return figures


def level_bench(folder, params_path):
    """The named levels under offset, the mean and the band-edge tone from rest.

    Short enough that the model's planted faults rerun it at every corner.
    """
    params = read_params(params_path)
    model = Model(build(folder), params_path, folder, fullscale_v(params))
    figures = {}

    fin = bin_frequency(FC + 10e3, CHECK_CLOCKS)
    (bits, _), = model.many([Case(-6, fin, CHECK_SKIP, CHECK_CLOCKS, cc_error=0.0)])
    reference = inband_noise_dbfs(bits, fin)
    verdicts = held_at_offsets(model, reference, fin, ROW_LEVEL, [None])
    verdicts += held_at_offsets(model, reference, fin, ROW_LEVEL_CC, [CC_ERROR, -CC_ERROR])
    figures["unstable_runs"] = verdicts.count(False)

    cases = [Case(-6, fin, CHECK_SKIP, CHECK_CLOCKS, offset=offset) for offset in OFFSETS_V if offset]
    figures["offset_mean"] = largest_mean([bits for bits, _ in model.many(cases)])

    # from rest at the band edge with an offset of each sign
    fin = bin_frequency(FC + HALF_BAND, CHECK_CLOCKS)
    cases = [Case(START_LEVEL, fin, CHECK_SKIP, CHECK_CLOCKS, offset=sign * START_OFFSET_V)
             for sign in (+1, -1)]
    tones = []
    for bits, _ in model.many(cases):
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
    model = Model(build(folder), params_path, folder, fullscale_v(params))
    fin = bin_frequency(FC + 10e3, CHECK_CLOCKS)
    results = model.many([Case(level, fin, CHECK_SKIP, CHECK_CLOCKS) for level in CURVE_DBFS])
    rows = [(level, safe_sqnr(bits, fin), peak, int(peak <= SWING_V))
            for level, (bits, peak) in zip(CURVE_DBFS, results)]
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
    parser.add_argument("--levels", action="store_true",
                        help="the named levels under offset, the mean and the tone from rest")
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
        bench = level_bench if arguments.levels else model_bench
        figures = bench(folder, params_path)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
