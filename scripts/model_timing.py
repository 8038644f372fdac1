#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_timing.py  --  model's DAC step timing against the transistors
# ------------------------------------------------------------------------------

import argparse
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
from model_params import ParamsError, crossings, first_crossing, read_table, window_mean  # noqa: E402


ROOT  = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"

# the decision into the retime changes at these times in step.sp and in the
# model's step testbench; the DAC follows at the next rising clock edge
DECK_CHANGES_S  = (330e-9, 580e-9)
MODEL_CHANGES_S = (310e-9, 560e-9)
MODEL_PERIOD_S  = 125e-9

# windows after the clock edge, s
BASELINE  = (-20e-9, -2e-9)
DRIVE_END = 60e-9
SENSE_END = 90e-9
RESIDUAL  = 100e-9

# motional arm open in the model as on the bench
ARM_OPEN_OHM = 1e12


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------

def step_edges(time, clock, changes, vdd):
    """The first rising clock edge after each change of the decision."""
    rises = crossings(time, clock, vdd / 2, +1)
    edges = []
    for change in changes:
        later = rises[rises > change]
        if len(later) == 0:
            raise ParamsError(f"no clock edge after {change * 1e9:.0f} ns")
        edges.append(float(later[0]))
    return edges


def driver_zero(time, vd, edge):
    """Clock edge to the zero crossing of the differential driver output."""
    before = window_mean(time, vd, edge + BASELINE[0], edge + BASELINE[1], "driver output")
    if before == 0:
        raise ParamsError("driver output at zero before the step")
    direction = -1 if before > 0 else +1
    return first_crossing(time, vd, 0.0, direction, edge, edge + DRIVE_END, "driver output") - edge


def sense_half(time, sense, edge):
    """Clock edge to half the sense output's peak excursion, the peak's way."""
    base = window_mean(time, sense, edge + BASELINE[0], edge + BASELINE[1], "sense output")
    inside = (time >= edge) & (time <= edge + SENSE_END)
    excursion = sense[inside] - base
    if not len(excursion):
        raise ParamsError("sense output: no samples after the edge")
    index = int(np.argmax(np.abs(excursion)))
    peak = float(excursion[index])
    if peak == 0:
        raise ParamsError("sense output: no excursion")
    direction = 1 if peak > 0 else -1
    peak_time = float(time[inside][index])
    return first_crossing(time, sense - base, peak / 2, direction, edge, peak_time,
                          "sense output") - edge, peak


def residual_pct(reference, model, scale):
    """rms of model - reference over the window after each edge, in % of scale.

    Each argument is a list of (time from the edge, value) pairs, one per
    edge; the model is read at the reference's instants.
    """
    if scale <= 0:
        raise ParamsError("residual: no step to refer to")
    squares = []
    for (ref_time, ref_value), (mod_time, mod_value) in zip(reference, model, strict=True):
        keep = (ref_time >= 0) & (ref_time <= RESIDUAL)
        if mod_time[0] > 0 or mod_time[-1] < RESIDUAL or not keep.any():
            raise ParamsError("residual: the model run does not cover the window")
        squares.append((np.interp(ref_time[keep], mod_time, mod_value) - ref_value[keep]) ** 2)
    return 100 * math.sqrt(float(np.mean(np.concatenate(squares)))) / scale


def measure(time, vd, sense, edges):
    """Per edge: driver delay, sense delay and peak, and the windows for the residual."""
    rows = []
    for edge in edges:
        since = time - edge
        window = (since >= BASELINE[0]) & (since <= RESIDUAL + 5e-9)
        base = window_mean(time, sense, edge + BASELINE[0], edge + BASELINE[1], "sense output")
        delay, peak = sense_half(time, sense, edge)
        rows.append({"driver": driver_zero(time, vd, edge), "sense": delay, "peak": peak,
                     "vd": (since[window], vd[window]),
                     "sense_wave": (since[window], sense[window] - base)})
    return rows


def worst(errors):
    """The error of the largest magnitude, with its sign."""
    return max(errors, key=abs)


def compare(deck, model):
    """Timing errors and fit residuals of the model against the transistors."""
    if len(deck) != len(model) or not deck:
        raise ParamsError("the model and the transistors hold different edges")
    driver = worst([ours["driver"] - theirs["driver"] for ours, theirs in zip(model, deck)])
    sense = worst([ours["sense"] - theirs["sense"] for ours, theirs in zip(model, deck)])
    swing = float(np.mean([abs(row["vd"][1][-1] - row["vd"][1][0]) for row in deck]))
    peak = float(np.mean([abs(row["peak"]) for row in deck]))
    return {
        "timing_error_ns": 1e9 * max(abs(driver), abs(sense)),
        "driver_error_ns": 1e9 * driver,
        "sense_error_ns": 1e9 * sense,
        "drv_fit_rms_pct": residual_pct([row["vd"] for row in deck], [row["vd"] for row in model], swing),
        "sns_fit_rms_pct": residual_pct([row["sense_wave"] for row in deck],
                                        [row["sense_wave"] for row in model], peak),
    }


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def deck_run(runner, code, vdd):
    """Rows of the step at the trim code, rows with C0 raised, and that C0."""
    text = runner.run("step.sp", ("dac_step.txt", "dac_step_c0.txt"), code)
    c0_high = model_params.parse_values(text, ["c0_high_f"], "step.sp")["c0_high_f"]
    runs = []
    for name in ("dac_step.txt", "dac_step_c0.txt"):
        table = read_table(runner.folder / name)
        time = table["time"]
        edges = step_edges(time, table["v(clk)"], DECK_CHANGES_S, vdd)
        runs.append(measure(time, table["v(dp)"] - table["v(dn)"],
                            table["v(sense_p)"] - table["v(sense_n)"], edges))
    return runs[0], runs[1], c0_high


def raised_c0_error(params, c0_high):
    """The model's +cc_error for the trim code's Cc against a C0 of c0_high.

    Cc = C0 (1 + X) in the model's terms, and the part's residual is
    c0_high - Cc, the code's own residual plus the rise of C0.
    """
    c0 = params["c0_f"]
    return -(params["brg_c_diff_f"] + c0_high - c0) / c0


def step_params(params, path):
    """The model's parameters with the motional arm open and no comparator kick,
    as in step.sp."""
    changed = dict(params, rm_ohm=ARM_OPEN_OHM, cmp_kick_above_v=0.0, cmp_kick_below_v=0.0)
    model_params.write_params(path, changed, "model_timing: arm open, no kick")
    return path


def model_sources(model_dir=MODEL):
    sources = [model_dir / "khalba_model_pkg.sv"]
    sources += sorted(path for path in model_dir.glob("*.sv")
                      if not path.name.endswith(("_pkg.sv", "_tb.sv")))
    return sources + [model_dir / "khalba_model_step_tb.sv"]


def model_run(folder, params_path, model_dir=MODEL, plusargs=()):
    """The model's step testbench in Icarus: a table of its waveforms."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ParamsError("iverilog not found")
    folder = Path(folder)
    binary = folder / "model_step.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "khalba_model_step_tb"]
                           + [str(path) for path in model_sources(Path(model_dir))],
                           capture_output=True, text=True)
    if build.returncode != 0 or not binary.is_file():
        raise ParamsError("iverilog failed:\n" + (build.stdout + build.stderr)[-2000:])
    wave = folder / "model_step.txt"
    wave.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params_path}", f"+out={wave}",
                             *plusargs],
                            capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text.upper() or not wave.is_file():
        raise ParamsError("model step run failed:\n" + text[-2000:])
    names = wave.read_text().splitlines()[0].split()
    data = np.loadtxt(wave, skiprows=1, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ParamsError(f"{wave}: short or garbled")
    table = dict(zip(names, data.T))
    table["time"] = table.pop("time_ns") * 1e-9
    return table


def model_measure(table):
    """The testbench's clock rises on whole periods, between the rows it writes."""
    edges = [MODEL_PERIOD_S * math.ceil(change / MODEL_PERIOD_S) for change in MODEL_CHANGES_S]
    return measure(table["time"], table["vd"], table["sense"], edges)


def bench(runner, params=None):
    """Figures of one corner.

    The driver output is timed at the trim code, where the loop runs. There
    the sense output after a DAC edge is a few mV, shaped by the driver's
    common mode and the sense stage's own common-mode paths, which the
    model does not carry, so the sense output is timed and fitted with C0
    raised, where the bridge's residual carries the step through the sense
    stage. The trim code's sense figures are printed as well.
    """
    if params is None:
        params = model_params.extract(runner=runner)
    model_params.write_params(runner.folder / "model.params", params)
    near_deck, high_deck, c0_high = deck_run(runner, params["code"], params["vdd"])

    path = step_params(params, runner.folder / "step.params")
    near_model = model_measure(model_run(runner.folder, path))
    error = raised_c0_error(params, c0_high)
    high_model = model_measure(model_run(runner.folder, path, plusargs=[f"+cc_error={error!r}"]))

    near = compare(near_deck, near_model)
    high = compare(high_deck, high_model)
    return {
        "timing_error_ns": max(abs(near["driver_error_ns"]), abs(high["sense_error_ns"])),
        "driver_error_ns": near["driver_error_ns"],
        "sense_error_ns": high["sense_error_ns"],
        "drv_fit_rms_pct": near["drv_fit_rms_pct"],
        "sns_fit_rms_pct": high["sns_fit_rms_pct"],
        "drv_delay_ns": 1e9 * float(np.mean([row["driver"] for row in near_deck])),
        "model_drv_delay_ns": 1e9 * float(np.mean([row["driver"] for row in near_model])),
        "sns_delay_ns": 1e9 * float(np.mean([row["sense"] for row in high_deck])),
        "model_sns_delay_ns": 1e9 * float(np.mean([row["sense"] for row in high_model])),
        "trim_sense_error_ns": near["sense_error_ns"],
        "trim_sns_fit_rms_pct": near["sns_fit_rms_pct"],
        "high_c0_driver_error_ns": high["driver_error_ns"],
        "trim_code": params["code"],
        "cc_error": error,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="model timing against the transistors")
    parser.add_argument("--params", help="a parameter file of this corner in place of the block runs")
    arguments = parser.parse_args(argv)
    try:
        runner = model_params.Runner(model_params.environment("SIGNOFF_DIR"),
                                     model_params.environment("SIGNOFF_HEADER"),
                                     model_params.environment("SIGNOFF_NETLIST"))
        params = model_params.read_params(arguments.params) if arguments.params else None
        figures = bench(runner, params)
    except (ParamsError, OSError) as error:
        print(f"model_timing: {error}", file=sys.stderr)
        return 1
    model_params.report_cpu(runner)
    for name, value in figures.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
