#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# agreement.py  --  model against transistors on the same stimulus
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
from measure import MeasureError, modulator, read_table, rising_edges, sample, sqnr_db  # noqa: E402


ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Undefined parameter")

LEVEL_DBFS = -6

# Three tones on FFT bins of the 2048-clock record, 11.7, 15.6 and 23.4 kHz
# above fc. Their third harmonics fold to fc - 35 kHz and further, outside the
# channel, which the make typ tone's does not.
LONG_BINS   = (515, 516, 518)
LONG_CLOCKS = 2048


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

def echoed(log, name):
    """The value of a 'name = value' line that the deck echoed."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise MeasureError(f"the modulator run printed no {name}")
    return float(found[-1])


def with_tone(lines, tone_hz):
    """Deck lines with the tone's .param and .csparam set to tone_hz."""
    pattern = re.compile(r"^(\.(?:cs)?param\s+tone_hz\s*=\s*)\S+")
    if sum(bool(pattern.match(line)) for line in lines) != 2:
        raise MeasureError("the deck does not set tone_hz once as .param and once as .csparam")
    return [pattern.sub(lambda match: f"{match.group(1)}{tone_hz:.10g}", line) for line in lines]


def write_deck(folder, source, tone_hz=None):
    """source at this corner, with the cells signoff lists, in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    body = (ROOT / "benches" / source).read_text().splitlines()[1:]
    if tone_hz is not None:
        body = with_tone(body, tone_hz)
    deck = ["KHALBA modulator, against the model",
            f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    deck += [line.replace("$ROOT", str(ROOT)) for line in body]
    (folder / "modulator.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)


def start(folder):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), ROOT=str(ROOT))
    log = open(folder / "modulator.log", "w")
    return subprocess.Popen(["ngspice", "-b", "modulator.sp"], cwd=folder, env=environment,
                            stdout=log, stderr=subprocess.STDOUT), log


def finish(folder, process, log):
    """Wait for one ngspice run and return its log; any error line fails it."""
    code = process.wait()
    log.close()
    text = (folder / "modulator.log").read_text()
    bad = [line for line in text.splitlines() if ERROR.search(line)]
    if code != 0 or bad:
        raise MeasureError(f"{folder.name}: modulator run failed: " + (bad[0] if bad else f"exit {code}"))
    return text


def transistor_runs(folders):
    """The prepared decks in folders, side by side; their logs in that order."""
    running = [(folder,) + start(folder) for folder in folders]
    logs = []
    problems = []
    for folder, process, log in running:
        try:
            logs.append(finish(folder, process, log))
        except MeasureError as problem:
            problems.append(str(problem))
    if problems:
        raise MeasureError("; ".join(problems))
    return logs


# ------------------------------------------------------------------------------
# Sampled sense voltage
# ------------------------------------------------------------------------------

def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no samples for an rms")
    return float(np.sqrt(np.mean(values ** 2)))


def level_error_db(model_value, transistor_value):
    """20 log10 of the model's figure over the transistors'."""
    if not (model_value > 0 and transistor_value > 0):
        raise MeasureError("a figure to compare is not positive")
    return 20 * math.log10(model_value / transistor_value)


def peak_error_db(model_peak, transistor_peak):
    return level_error_db(model_peak, transistor_peak)


def read_wave(path):
    """The model's +wave file: time (ns), sense (V) and bit on each line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: expected time, sense and bit")
        try:
            rows.append([float(field) for field in fields[:2]])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time not increasing or a value not finite")
    return data[:, 0] * 1e-9, data[:, 1]


def held_samples(time, value, instants):
    """value as held from its last update at or before each instant.

    The model's comparator reads the sense output between analog steps, so
    the last step's value, not an interpolation, is what it samples.
    """
    instants = np.asarray(instants, dtype=float)
    index = np.searchsorted(time, instants, side="right") - 1
    if np.any(index < 0) or np.any(instants > time[-1]):
        raise MeasureError("a sample instant lies outside the model's wave")
    return value[index]


def model_samples(wave_path, params_path, fs, skip, clocks):
    """The model's sense voltage at its comparator's sampling instants."""
    params = model.read_params(params_path)
    if "cmp_sample_s" not in params:
        raise MeasureError(f"{params_path}: no cmp_sample_s")
    time, sense = read_wave(wave_path)
    instants = (skip + np.arange(clocks)) / fs + params["cmp_sample_s"]
    return held_samples(time, sense, instants)


def transistor_samples(table, params):
    """The transistors' sense voltage at the comparator clock's rising edges in
    the retained window; the regeneration kick follows these instants."""
    period = 1 / params["fs"]
    clocks = int(round(params["clocks"]))
    edges = rising_edges(table["time"], table["clkc"], 0.5 * params["vdd"])
    edges = edges[(edges >= params["tstart"]) & (edges < params["tstart"] + clocks * period)]
    if len(edges) < clocks - 1:
        raise MeasureError(f"{len(edges)} comparator clock edges in {clocks} clocks")
    return sample(table["time"], table["sense"], edges)


def model_run(binary, params_path, folder, fin, skip, clocks, fullscale, name):
    """One model run with its wave: bits, peak and the sampled sense voltage."""
    wave = folder / f"{name}.wave"
    bits, peak = model.run(binary, params_path, folder, LEVEL_DBFS, fin, skip, clocks, fullscale,
                           [f"+wave={wave}"])
    samples = model_samples(wave, params_path, model.FS, skip, clocks)
    return bits, peak, samples


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def typical(folder):
    """The make typ window on transistors and on the model."""
    write_deck(folder, "modulator.sp")
    log, = transistor_runs([folder])
    code = int(round(echoed(log, "trim_code")))
    fullscale = echoed(log, "fullscale_v")
    params, _, figures = modulator(folder)
    transistor_rms = rms(transistor_samples(read_table(folder / "modulator.txt"), params))

    params_path = folder / "model.params"
    model.block_runs(params_path, code)
    binary = model.build(folder)
    clocks = int(round(params["clocks"]))
    skip = int(round(params["tstart"] * params["fs"]))
    bits, model_peak, samples = model_run(binary, params_path, folder, params["fin"], skip, clocks,
                                          fullscale, "typical")
    model_rms = rms(samples)
    return {
        "transistor_peak_v": figures["sense_peak_v"],
        "model_peak_v": model_peak,
        "peak_error_db": peak_error_db(model_peak, figures["sense_peak_v"]),
        "transistor_rms_mv": 1e3 * transistor_rms,
        "model_rms_mv": 1e3 * model_rms,
        "rms_error_db": level_error_db(model_rms, transistor_rms),
        "transistor_ones_share": figures["ones_share"],
        "model_ones_share": float(np.mean(bits > 0)),
    }


def spread(values):
    return float(np.max(values) - np.min(values))


def run_name(folder):
    """The run folder and the commit whose tree it simulated."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"{folder}, not in a git checkout"
    return f"{folder}, commit {commit}" + (" with local changes" if dirty else "")


def long_table(rows, run):
    """The long runs as a text table with means and spreads, naming the run."""
    columns = ["tone_hz", "sqnr_transistor_db", "sqnr_model_db", "ones_transistor",
               "ones_model", "rms_transistor_mv", "rms_model_mv"]
    lines = ["# make long: -6 dBFS, 2048 clocks after 100 at each tone, transistors and",
             "# the model over the same windows; written by scripts/agreement.py --long",
             f"# run: {run}",
             " ".join(f"{name:>20}" for name in columns)]
    for row in rows:
        lines.append(" ".join(f"{row[name]:>20.6g}" for name in columns))
    for label, function in (("mean", np.mean), ("spread", spread)):
        values = [function([row[name] for row in rows]) for name in columns[1:]]
        lines.append(f"{label:>20} " + " ".join(f"{value:>20.6g}" for value in values))
    return "\n".join(lines) + "\n"


def long_runs(folder):
    """Three tones on transistors side by side, then the model over each window."""
    tones = [bin_index * model.FS / LONG_CLOCKS for bin_index in LONG_BINS]
    folders = [folder / f"tone_{bin_index}" for bin_index in LONG_BINS]
    for tone_folder, tone in zip(folders, tones):
        write_deck(tone_folder, "modulator_long.sp", tone)
    logs = transistor_runs(folders)
    codes = {int(round(echoed(log, "trim_code"))) for log in logs}
    if len(codes) != 1:
        raise MeasureError(f"the tone runs chose different trim codes: {sorted(codes)}")

    params_path = folder / "model.params"
    model.block_runs(params_path, codes.pop())
    binary = model.build(folder)
    rows = []
    for tone_folder, tone, log in zip(folders, tones, logs):
        params, bits, figures = modulator(tone_folder)
        transistor_rms = rms(transistor_samples(read_table(tone_folder / "modulator.txt"), params))
        clocks = int(round(params["clocks"]))
        skip = int(round(params["tstart"] * params["fs"]))
        if clocks != LONG_CLOCKS:
            raise MeasureError(f"{tone_folder.name}: {clocks} clocks retained, not {LONG_CLOCKS}")
        model_bits, _, samples = model_run(binary, params_path, folder, tone, skip, clocks,
                                           echoed(log, "fullscale_v"), tone_folder.name)
        rows.append({
            "tone_hz": tone,
            "sqnr_transistor_db": sqnr_db(bits, tone, model.FS, model.FC, model.HALF_BAND),
            "sqnr_model_db": sqnr_db(model_bits, tone, model.FS, model.FC, model.HALF_BAND),
            "ones_transistor": figures["ones_share"],
            "ones_model": float(np.mean(model_bits > 0)),
            "rms_transistor_mv": 1e3 * transistor_rms,
            "rms_model_mv": 1e3 * rms(samples),
        })
    (folder / "long.txt").write_text(long_table(rows, run_name(folder)))

    figures = {}
    for name in ("sqnr_transistor_db", "sqnr_model_db", "ones_transistor", "ones_model"):
        values = [row[name] for row in rows]
        figures[f"{name}_mean"] = float(np.mean(values))
        figures[f"{name}_spread"] = spread(values)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="the KHALBA model against the transistors")
    parser.add_argument("--long", action="store_true",
                        help="three tones over 2048 clocks (make long) instead of make typ's window")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    try:
        figures = long_runs(folder) if arguments.long else typical(folder)
    except (MeasureError, KeyError) as problem:
        print(f"agreement: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
