#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure.py  --  figures from modulator and test-mode runs
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


BAND_HZ        = 62.5e3
WRONG_MARGIN_V = 5e-3
AUX_GAIN_MAX   = 0.12


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

def read_table(path, increasing=True):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first column must increase unless increasing is False (a DC sweep
    may run downwards).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    table = {name: data[:, index] for index, name in enumerate(names)}
    time = table[names[0]]
    if increasing and np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return table


def read_params(path, required):
    """Read 'name value' lines that a deck echoed into a file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 'name value'")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {fields[1]}") from None
    missing = [name for name in required if name not in params]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return params


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

def sample(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("sample instant outside the simulated time")
    return np.interp(instants, time, value)


def logic_levels(voltages, vdd):
    """Map logic voltages to +1 / -1; a level between 20% and 80% of vdd is an error."""
    voltages = np.asarray(voltages, dtype=float)
    undecided = (voltages > 0.2 * vdd) & (voltages < 0.8 * vdd)
    if np.any(undecided):
        index = int(np.flatnonzero(undecided)[0])
        raise MeasureError(f"logic sample {index} at {voltages[index]:.3f} V is neither 0 nor 1")
    return np.where(voltages >= 0.5 * vdd, 1.0, -1.0)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def tone_dbfs(bits, fin, fs):
    """Amplitude of the tone at fin in a +/-1 bitstream, referred through the NRZ sinc.

    A Blackman-Harris weighted least-squares fit at the known frequency is
    used, because the window holds too few clocks for a coherent FFT bin.
    """
    bits = np.asarray(bits, dtype=float)
    count = len(bits)
    if count < 16:
        raise MeasureError("too few bits for a tone fit")
    if not 0 < fin < fs / 2:
        raise MeasureError("tone frequency outside (0, fs/2)")
    index = np.arange(count)
    phase = 2 * np.pi * index / (count - 1)
    window = (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
              - 0.01168 * np.cos(3 * phase))
    basis = np.column_stack([
        np.cos(2 * np.pi * fin / fs * index),
        np.sin(2 * np.pi * fin / fs * index),
        np.ones(count),
    ])
    weight = np.sqrt(window)
    coefficients, *_ = np.linalg.lstsq(basis * weight[:, None], bits * weight, rcond=None)
    amplitude = math.hypot(coefficients[0], coefficients[1])
    if amplitude <= 0:
        raise MeasureError("no tone found")
    return 20 * math.log10(amplitude * np.sinc(fin / fs))


def sqnr_db(bits, fin, fs, fc, half_band):
    """In-band SQNR of a bitstream whose tone sits exactly on an FFT bin.

    A Hann window puts an on-bin tone into its own bin and one bin each side,
    so those three bins are the signal and every other bin within fc +- half
    the band is noise.
    """
    bits = np.asarray(bits, dtype=float)
    count = len(bits)
    if count < 64:
        raise MeasureError("too few bits for an SQNR")
    # ngspice prints six digits, which puts an on-bin tone up to 1e-3 bins off
    tone_bin = fin * count / fs
    if abs(tone_bin - round(tone_bin)) > 1e-3:
        raise MeasureError(f"tone at {fin:.6g} Hz is not on an FFT bin of {count} points")
    tone_bin = int(round(tone_bin))
    low = int(math.ceil((fc - half_band) * count / fs))
    high = int(math.floor((fc + half_band) * count / fs))
    if not low + 1 <= tone_bin <= high - 1:
        raise MeasureError("tone outside the band")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.fft(bits * window)) ** 2
    signal = power[tone_bin - 1:tone_bin + 2].sum()
    noise = power[low:high + 1].sum() - signal
    if signal <= 0 or noise <= 0:
        raise MeasureError("no signal or no noise in the band")
    return 10 * math.log10(signal / noise)


def rising_edges(time, wave, threshold):
    """Times at which wave rises through threshold, linearly interpolated."""
    above = wave >= threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def wrong_decisions(sense_at_edges, decisions, margin):
    """Decisions against the sign of the comparator input where it exceeds margin.

    margin may be one value or one per decision.
    """
    sense_at_edges = np.asarray(sense_at_edges, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    margin = np.broadcast_to(np.asarray(margin, dtype=float), sense_at_edges.shape)
    if sense_at_edges.shape != decisions.shape or sense_at_edges.size == 0:
        raise MeasureError("decisions and sense samples do not pair up")
    clear = np.abs(sense_at_edges) > margin
    return int(np.sum(clear & (np.sign(sense_at_edges) != decisions)))


def peak_abs(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no samples for a peak")
    return float(np.max(np.abs(values)))


def signed_word(levels):
    """Two's-complement value of logic levels given MSB first (+1 is a one)."""
    levels = list(levels)
    if not levels:
        raise MeasureError("empty word")
    value = 0
    for level in levels:
        if level not in (1, -1, 1.0, -1.0):
            raise MeasureError(f"not a logic level: {level}")
        value = 2 * value + (1 if level > 0 else 0)
    if levels[0] > 0:
        value -= 1 << len(levels)
    return value


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def clock_bits(table, params):
    """The retimed bit of each clock in the retained window, as +1 / -1."""
    if "bit" not in table:
        raise MeasureError("no column bit")
    period = 1 / params["fs"]
    clocks = int(round(params["clocks"]))
    if clocks < 2:
        raise MeasureError("fewer than two clocks retained")
    # bit is read just before the next rising edge, where it is settled
    instants = params["tstart"] + (np.arange(clocks) + 1) * period - params["delay"]
    return logic_levels(sample(table["time"], table["bit"], instants), params["vdd"])


def bit_changes(bits):
    return int(np.count_nonzero(np.diff(np.asarray(bits)) != 0))


def longest_run(bits):
    """Clocks in the longest stretch of one constant bit."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasureError("no bits")
    ends = np.flatnonzero(np.diff(bits) != 0)
    edges = np.concatenate(([-1], ends, [bits.size - 1]))
    return int(np.max(np.diff(edges)))


def offset_start(folder):
    """Bit changes from rest with a quantizer offset of each sign (1 favours zeros)."""
    params = read_params(folder / "offset.params", ["fs", "vdd", "tstart", "clocks", "delay"])
    figures = {}
    changes = []
    for sign, label in (("1", "positive"), ("-1", "negative")):
        bits = clock_bits(read_table(folder / f"offset_{sign}.txt"), params)
        changes.append(bit_changes(bits))
        figures[f"changes_{label}"] = changes[-1]
        figures[f"longest_run_{label}"] = longest_run(bits)
        figures[f"ones_share_{label}"] = float(np.mean(bits > 0))
    figures["changes_min"] = min(changes)
    return figures


def modulator(folder):
    """Parameters, retained bits and figures of a whole-modulator run."""
    params = read_params(folder / "modulator.params", ["fs", "fin", "vdd", "tstart", "clocks", "delay"])
    table = read_table(folder / "modulator.txt")
    for name in ("sense", "comp", "clkc", "aux"):
        if name not in table:
            raise MeasureError(f"modulator.txt: no column {name}")
    time = table["time"]
    period = 1 / params["fs"]
    clocks = int(round(params["clocks"]))
    bits = clock_bits(table, params)
    window = time >= params["tstart"]

    # comparator decisions, read half a clock after each of its sampling edges
    edges = rising_edges(time, table["clkc"], 0.5 * params["vdd"])
    edges = edges[(edges >= params["tstart"]) & (edges + period <= time[-1])]
    if len(edges) < clocks - 2:
        raise MeasureError(f"{len(edges)} comparator clock edges in {clocks} clocks")
    sense_at_edges = sample(time, table["sense"], edges)
    decisions = logic_levels(sample(time, table["comp"], edges + period / 2), params["vdd"])

    # The DC loop moves the threshold by its auxiliary pair's gain times aux,
    # which the comparator row on aux_gain bounds, so a decision is wrong only
    # past that shift as well as the margin.
    margin = WRONG_MARGIN_V + AUX_GAIN_MAX * np.abs(sample(time, table["aux"], edges))

    figures = {
        "tone_dbfs": tone_dbfs(bits, params["fin"], params["fs"]),
        "sense_peak_v": peak_abs(table["sense"][window]),
        "ones_share": float(np.mean(bits > 0)),
        "wrong_decisions": wrong_decisions(sense_at_edges, decisions, margin),
    }
    return params, bits, figures


def modulator_short(folder):
    return modulator(folder)[2]


def modulator_long(folder):
    params, bits, figures = modulator(folder)
    figures["sqnr_db"] = sqnr_db(bits, params["fin"], params["fs"], params["fs"] / 4, BAND_HZ / 2)
    return figures


def unsigned_word(levels):
    """Value of logic levels given MSB first (+1 is a one)."""
    return signed_word([-1] + list(levels))


def edge_steps(time, sense, drive, clock, vdd, count):
    """Residual step and direction-free bias over the last count DAC edges.

    Each DAC edge is paired with the comparator's next sampling edge. The
    direction-weighted mean of the sense samples is the step that follows the
    DAC edge, and their plain mean is the part that does not follow it. Both
    are exact only over equal numbers of rising and falling edges.
    """
    threshold = 0.5 * vdd
    rising = rising_edges(time, drive, threshold)
    falling = rising_edges(time, -drive, -threshold)
    edges = np.concatenate((rising, falling))
    directions = np.concatenate((np.ones(rising.size), -np.ones(falling.size)))
    order = np.argsort(edges)
    edges, directions = edges[order][-count:], directions[order][-count:]
    if edges.size < count:
        raise MeasureError(f"{edges.size} DAC edges, {count} expected")
    if directions.sum() != 0:
        raise MeasureError("unequal rising and falling DAC edges")
    samples = rising_edges(time, clock, threshold)
    following = np.searchsorted(samples, edges)
    if np.any(following >= samples.size):
        raise MeasureError("a DAC edge has no comparator sample after it")
    values = sample(time, sense, samples[following])
    return float(np.mean(directions * values)), float(np.mean(values))


def testmode(folder):
    """Results of the two test-mode parts (1: Cc above C0, 0: Cc below).

    A part's sign is right only when the correlator gave a decision. Its
    share is the sum taken the right way over the edges it counted, so 1 is
    every edge agreeing and 0 is what a stuck comparator gives.
    """
    names = ["vdd"]
    for part in (1, 0):
        names += [f"above{part}", f"valid{part}", f"done{part}"]
        names += [f"sa{part}_{bit}" for bit in range(8)]
        names += [f"ea{part}_{bit}" for bit in range(4)]
    levels = read_params(folder / "testmode.levels", names)
    vdd = levels["vdd"]

    def level(name):
        return logic_levels([levels[name]], vdd)[0]

    figures = {}
    right = 0
    shares = []
    for part, label, sign in ((1, "above", -1), (0, "below", 1)):
        if level(f"done{part}") < 0:
            raise MeasureError(f"part {label}: correlator not done at the end of the run")
        total = signed_word([level(f"sa{part}_{bit}") for bit in range(7, -1, -1)])
        edges = unsigned_word([level(f"ea{part}_{bit}") for bit in range(3, -1, -1)])
        if edges == 0:
            raise MeasureError(f"part {label}: no edges counted")
        figures[f"sum_{label}"] = total
        figures[f"edges_{label}"] = edges
        shares.append(sign * total / edges)
        above = level(f"above{part}") > 0
        if level(f"valid{part}") > 0 and above == (sign < 0):
            right += 1
    figures["right_signs"] = right
    figures["worst_share"] = min(shares)

    table = read_table(folder / "testmode.txt")
    biases = []
    for label in ("above", "below"):
        for name in (f"sense_{label}", f"d_{label}", f"clkc_{label}"):
            if name not in table:
                raise MeasureError(f"testmode.txt: no column {name}")
        step, bias = edge_steps(table["time"], table[f"sense_{label}"], table[f"d_{label}"],
                                table[f"clkc_{label}"], vdd, figures[f"edges_{label}"])
        figures[f"step_{label}_mv"] = 1e3 * step
        biases.append(1e3 * bias)
    figures["bias_mv"] = float(np.mean(biases))
    return figures


BENCHES = {
    "modulator":      modulator_short,
    "modulator_long": modulator_long,
    "offset_start":   offset_start,
    "testmode":       testmode,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures from a KHALBA bench run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=None,
                        help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: no run folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments.bench](Path(folder))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
