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
WRONG_MARGIN_V = 2e-3
JUDGED_MIN     = 0.5
RAMP_CHATTER_V = 1e-3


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
    """Read 'name value' lines that a deck echoed into a file; '#' starts a comment line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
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


def band_power(bits, fin, fs, fc, half_band):
    """Hann-windowed power of a record whose tone sits on an FFT bin.

    Returns the power of every bin, the tone's bin, and the first and last
    bins within fc +- half the band.
    """
    bits = np.asarray(bits, dtype=float)
    count = len(bits)
    if count < 64:
        raise MeasureError("too few bits for a spectrum")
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
    return np.abs(np.fft.fft(bits * window)) ** 2, tone_bin, low, high


def sqnr_db(bits, fin, fs, fc, half_band):
    """In-band SQNR of a bitstream whose tone sits exactly on an FFT bin.

    A Hann window puts an on-bin tone into its own bin and one bin each side,
    so those three bins are the signal and every other bin within fc +- half
    the band is noise.
    """
    power, tone_bin, low, high = band_power(bits, fin, fs, fc, half_band)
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


def wrong_decisions(sense_at_edges, aux_at_edges, decisions, aux_gain, margin):
    """Wrong decisions and decisions judged, against sense + aux_gain * aux.

    A decision is judged where that sum is more than margin from zero. Fewer
    than half the decisions judged is an error, so the count can't go blind.
    """
    sense_at_edges = np.asarray(sense_at_edges, dtype=float)
    aux_at_edges = np.asarray(aux_at_edges, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if (sense_at_edges.shape != decisions.shape or aux_at_edges.shape != decisions.shape
            or decisions.size == 0):
        raise MeasureError("decisions, sense and aux samples do not pair up")
    if not (math.isfinite(aux_gain) and margin > 0):
        raise MeasureError("no usable offset-loop gain or margin")
    threshold_input = sense_at_edges + aux_gain * aux_at_edges
    judged = np.abs(threshold_input) > margin
    count = int(np.sum(judged))
    if count < JUDGED_MIN * decisions.size:
        raise MeasureError(f"only {count} of {decisions.size} decisions clear the {1e3 * margin:g} mV margin")
    wrong = int(np.sum(judged & (np.sign(threshold_input) != decisions)))
    return wrong, count


def ramp_threshold(inputs, decisions, chatter=RAMP_CHATTER_V):
    """Input at which decisions on a rising ramp turn from -1 to +1.

    A comparator can turn back and forth a few times within a fraction of a
    millivolt of its threshold, so every turn must lie within chatter of the
    first, and the middle of that span is taken.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if inputs.size != decisions.size or inputs.size < 2:
        raise MeasureError("ramp inputs and decisions do not pair up")
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("ramp input is not rising")
    turns = np.flatnonzero(np.diff(decisions) != 0)
    if turns.size == 0 or decisions[0] > 0 or decisions[-1] < 0:
        raise MeasureError("ramp decisions do not turn from 0 to 1")
    spread = inputs[turns[-1]] - inputs[turns[0]]
    if spread > chatter:
        raise MeasureError(f"ramp decisions turn {turns.size} times over {1e3 * spread:.2f} mV")
    return 0.5 * (inputs[turns[0]] + inputs[turns[-1] + 1])


def replica_aux_gain(table, params):
    """Threshold shift per volt on the offset-loop pair, from the two replicas.

    Both replicas decide on the same input ramp, one with +rep_aux on the pair
    and one with -rep_aux, so the gain is the half-difference of their
    thresholds over rep_aux, positive where aux acts like the main input.
    """
    for name in ("clkc_rep", "rep_in", "q_pos", "q_neg"):
        if name not in table:
            raise MeasureError(f"modulator.txt: no column {name}")
    if not params["rep_aux"] > 0:
        raise MeasureError("replica needs a positive rep_aux")
    time = table["time"]
    period = 1 / params["fs"]
    edges = rising_edges(time, table["clkc_rep"], 0.5 * params["vdd"])
    edges = edges[edges + period <= time[-1]]
    if edges.size < 16:
        raise MeasureError(f"{edges.size} replica clock edges")
    inputs = sample(time, table["rep_in"], edges)
    thresholds = []
    for name in ("q_pos", "q_neg"):
        decisions = logic_levels(sample(time, table[name], edges + period / 2), params["vdd"])
        thresholds.append(ramp_threshold(inputs, decisions))
    return (thresholds[1] - thresholds[0]) / (2 * params["rep_aux"])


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
    params = read_params(folder / "modulator.params",
                         ["fs", "fin", "vdd", "tstart", "clocks", "delay", "rep_aux"])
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
    aux_at_edges = sample(time, table["aux"], edges)
    decisions = logic_levels(sample(time, table["comp"], edges + period / 2), params["vdd"])

    # the DC loop moves the threshold by the replica's gain times aux
    gain = replica_aux_gain(table, params)
    wrong, judged = wrong_decisions(sense_at_edges, aux_at_edges, decisions, gain, WRONG_MARGIN_V)

    figures = {
        "tone_dbfs": tone_dbfs(bits, params["fin"], params["fs"]),
        "sense_peak_v": peak_abs(table["sense"][window]),
        "ones_share": float(np.mean(bits > 0)),
        "aux_gain": gain,
        "decisions_judged": judged,
        "decisions": len(decisions),
        "wrong_decisions": wrong,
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


def swap_residue(time, sense, drive, clock, vdd, period):
    """Share of a DAC swap's sense step left at the next comparator sample.

    The last rising and the last falling swap of drive are taken, each with
    the first rising clock edge after it as its sample. Half their difference,
    aligned on the swap, is the step; a bias that does not follow the swap's
    direction cancels in it. Returns the share, the step's peak, its value at
    the sample, and the direction-free change from the samples before the
    swaps to the samples after them.
    """
    threshold = 0.5 * vdd
    rising = rising_edges(time, drive, threshold)
    falling = rising_edges(time, -drive, -threshold)
    if rising.size == 0 or falling.size == 0:
        raise MeasureError("no rising or no falling DAC swap")
    swaps = (rising[-1], falling[-1])
    samples = rising_edges(time, clock, threshold)
    after = []
    before = []
    for swap in swaps:
        index = np.searchsorted(samples, swap)
        if index == 0 or index >= samples.size:
            raise MeasureError("a DAC swap has no comparator sample before or after it")
        if not 0.5 * period < samples[index] - swap < 1.5 * period:
            raise MeasureError(f"comparator sample {1e9 * (samples[index] - swap):.1f} ns after the swap")
        after.append(samples[index])
        before.append(samples[index - 1])
    span = min(after[0] - swaps[0], after[1] - swaps[1])
    step = float(np.median(np.diff(time)))
    offsets = np.arange(0.0, span, step)
    half_difference = 0.5 * (sample(time, sense, swaps[0] + offsets)
                             - sample(time, sense, swaps[1] + offsets))
    peak = peak_abs(half_difference)
    if peak <= 0:
        raise MeasureError("no sense step after the DAC swaps")
    late_values = sample(time, sense, after)
    early_values = sample(time, sense, before)
    late = 0.5 * (late_values[0] - late_values[1])
    bias = 0.5 * (late_values.sum() - early_values.sum())
    return abs(late) / peak, peak, late, bias


def held_decisions(time, comp, clock, vdd, period):
    """Fail unless every comparator decision in the record is the same."""
    edges = rising_edges(time, clock, 0.5 * vdd)
    edges = edges[edges + period <= time[-1]]
    if edges.size == 0:
        raise MeasureError("no comparator clock edges")
    decisions = logic_levels(sample(time, comp, edges + period / 2), vdd)
    if np.any(decisions != decisions[0]):
        raise MeasureError("the comparator's decisions change, so its kicks follow the swaps")


def spike_residue(folder):
    """Sense residue one clock after a DAC swap, residual of either sign, worse sign."""
    params = read_params(folder / "spike.params", ["fs", "vdd", "residual_pct"])
    figures = {"residual_pct": params["residual_pct"]}
    shares = []
    biases = []
    for sign, label in (("1", "positive"), ("-1", "negative")):
        table = read_table(folder / f"spike_{sign}.txt")
        for name in ("sense", "d", "clkc", "comp"):
            if name not in table:
                raise MeasureError(f"spike_{sign}.txt: no column {name}")
        held_decisions(table["time"], table["comp"], table["clkc"], params["vdd"], 1 / params["fs"])
        share, peak, late, bias = swap_residue(table["time"], table["sense"], table["d"],
                                               table["clkc"], params["vdd"], 1 / params["fs"])
        shares.append(100 * share)
        biases.append(1e3 * bias)
        figures[f"residue_{label}_pct"] = shares[-1]
        figures[f"peak_{label}_mv"] = 1e3 * peak
        figures[f"late_{label}_mv"] = 1e3 * late
    figures["residue_pct"] = max(shares)
    figures["bias_mv"] = max(biases, key=abs)
    return figures


BENCHES = {
    "modulator":      modulator_short,
    "modulator_long": modulator_long,
    "offset_start":   offset_start,
    "spike_residue":  spike_residue,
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
