#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_params.py  --  block runs for the real-number model's parameters
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


ROOT  = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"

# off-chip part on the bench
RM_OHM = 5e3
LM_H   = 0.358
CM_F   = 17.7e-15
C0_F   = 2e-12

CODES     = range(16)
GAIN_HZ   = 10e3
FIT_HZ    = (4e6, 8e6, 16e6)
RIN_HZ    = 2e6
CLIP_A    = 20e-6
BRACKET_V = 40e-3

# DC loop bench: two runs from reset, which ends at clock 2, with the bit
# high and with it low; the step is read over clocks 10 to 60, within a
# tenth of a volt of reset
DCL_START_CLOCK  = 2
DCL_SLOPE_CLOCKS = (10, 60)
DCL_REACH_CLOCK  = 164

# A fitted slew limit that the fitted poles alone pass by less than 10% is
# the fit's rounding of a linear step's peak, not slewing.
SLEW_BINDS = 1.1

# parameter file, in the model's order
NAMES = [
    "vdd", "code", "rm_ohm", "lm_h", "cm_f", "c0_f",
    "leg_ohm", "dac_a",
    "drv_gain_ohm", "drv_a_s", "drv_b_s2", "drv_c_s", "drv_slew_vps", "drv_cm_kick_v", "drv_cm_tau_s",
    "brg_c_diff_f", "brg_c_cm_f", "brg_cm_slope",
    "sns_gain_ohm", "sns_a_s", "sns_b_s2", "sns_c_s",
    "sns_gain_test_ohm", "sns_a_test_s", "sns_b_test_s2", "sns_c_test_s",
    "sns_rin_ohm", "sns_clip_v",
    "cmp_sign", "cmp_offset_v", "cmp_aux_gain", "cmp_delay_s", "cmp_sample_s",
    "cmp_kick_above_v", "cmp_kick_below_v", "cmp_kick_at_s", "cmp_kick_tau_s",
    "dcl_start_v", "dcl_step_v", "dcl_low_v", "dcl_high_v",
    "rt_polarity", "rt_dac_delay_s", "rt_dac_edge_s", "rt_test_polarity", "rt_test_delay_s",
]
INTEGERS = {"code", "cmp_sign", "rt_polarity", "rt_test_polarity"}

# ngspice lines that void a run; a failed operating point ends in a
# transient one, which leaves the slow loops unsettled
FAILURES = re.compile(
    r"\berror\b|\bfatal\b|aborted|timestep too small|transient op started|no such vector",
    re.IGNORECASE)

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ParamsError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def check_log(text, deck):
    for number, line in enumerate(text.splitlines(), start=1):
        if FAILURES.search(line):
            raise ParamsError(f"{deck}: line {number} of its log: {line.strip()}")


def parse_values(text, names, deck):
    """Values printed once each as 'name = number' by print or echo."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        if name in found:
            raise ParamsError(f"{deck}: {name} printed twice")
        try:
            value = float(field)
        except ValueError:
            raise ParamsError(f"{deck}: {name} is not a number: {field}") from None
        if not math.isfinite(value):
            raise ParamsError(f"{deck}: {name} is not finite: {field}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ParamsError(f"{deck}: missing {', '.join(missing)}")
    return found


def read_table(path):
    """A wrdata table of the run folder; a sweep's first column may fall."""
    try:
        return measure.read_table(path, increasing=False)
    except measure.MeasureError as error:
        raise ParamsError(str(error)) from None


# ------------------------------------------------------------------------------
# Fits and waveform measures
# ------------------------------------------------------------------------------

def fit_three_pole(gain, frequencies, responses):
    """a, b and c of H(s) = gain / ((1 + a s + b s^2)(1 + c s)).

    gain / H(jw) = 1 + p1 s + p2 s^2 + p3 s^3 is linear in p1 = a + c,
    p2 = b + a c and p3 = b c, so those are fitted by least squares on w
    scaled to 1e8 rad/s, and c comes from the cubic's real root.
    """
    scale = 1e8
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float) / scale
    responses = np.asarray(responses, dtype=complex)
    if len(omega) < 2 or len(omega) != len(responses):
        raise ParamsError("three-pole fit needs two or more points")
    if gain == 0 or not np.all(np.isfinite(responses)) or np.any(responses == 0):
        raise ParamsError("three-pole fit: zero or non-finite response")
    ratio = gain / responses
    count = len(omega)
    matrix = np.zeros((2 * count, 3))
    target = np.zeros(2 * count)
    matrix[:count, 1] = -omega ** 2
    target[:count] = ratio.real - 1
    matrix[count:, 0] = omega
    matrix[count:, 2] = -omega ** 3
    target[count:] = ratio.imag
    (p1, p2, p3), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    roots = np.roots([p3, p2, p1, 1.0])
    real = [root.real for root in roots if abs(root.imag) <= 1e-9 * abs(root) and root.real < 0]
    if p3 <= 0 or not real:
        raise ParamsError("three-pole fit: no real pole")
    # with three real poles any split is the same response; the fastest is c
    c = -1 / min(real)
    a = p1 - c
    b = p3 / c
    if a <= 0 or b <= 0:
        raise ParamsError("three-pole fit: the pole pair is not stable")
    return float(a / scale), float(b / scale ** 2), float(c / scale)


def nearest_code(residuals):
    """Code with the smallest residual magnitude; the lower code on a tie."""
    if not residuals:
        raise ParamsError("no residuals to choose a code from")
    for code, value in residuals.items():
        if not math.isfinite(value):
            raise ParamsError(f"residual of code {code} is not finite")
    return min(sorted(residuals), key=lambda code: abs(residuals[code]))


def crossings(time, value, level, direction):
    """Interpolated times where value passes level upward (+1) or downward (-1)."""
    shifted = np.asarray(value, dtype=float) - level
    if direction > 0:
        index = np.flatnonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))
    else:
        index = np.flatnonzero((shifted[:-1] > 0) & (shifted[1:] <= 0))
    span = shifted[index + 1] - shifted[index]
    return time[index] - shifted[index] * (time[index + 1] - time[index]) / span


def first_crossing(time, value, level, direction, start, stop, what):
    inside = (time >= start) & (time <= stop)
    found = crossings(time[inside], value[inside], level, direction)
    if len(found) == 0:
        raise ParamsError(f"{what}: no crossing between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(found[0])


def any_crossing(time, value, level, start, stop, what):
    inside = (time >= start) & (time <= stop)
    found = np.sort(np.concatenate([crossings(time[inside], value[inside], level, +1),
                                    crossings(time[inside], value[inside], level, -1)]))
    if len(found) == 0:
        raise ParamsError(f"{what}: no crossing between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(found[0])


def window_mean(time, value, start, stop, what):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ParamsError(f"{what}: no samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(np.mean(value[inside]))


def level_at(time, value, instant, vdd, what):
    """Logic level at an instant; a voltage between 20 and 80 % of vdd is an error."""
    if instant < time[0] or instant > time[-1]:
        raise ParamsError(f"{what}: {instant * 1e9:.1f} ns outside the run")
    voltage = float(np.interp(instant, time, value))
    if 0.2 * vdd < voltage < 0.8 * vdd:
        raise ParamsError(f"{what}: {voltage:.3f} V at {instant * 1e9:.1f} ns is neither 0 nor 1")
    return voltage > 0.5 * vdd


def same_or_inverted(pairs, what):
    """+1 if every output level follows its input, -1 if every one is inverted."""
    if all(source == result for source, result in pairs):
        return 1
    if all(source != result for source, result in pairs):
        return -1
    raise ParamsError(f"{what}: output neither follows nor inverts its input")


def step_excursion(time, value, step, stop, what):
    """Signed peak of value from its level before step, and the time to 1/e of it."""
    before = window_mean(time, value, step - 20e-9, step - 2e-9, what)
    inside = (time >= step) & (time <= stop)
    excursion = value[inside] - before
    index = int(np.argmax(np.abs(excursion)))
    peak = float(excursion[index])
    if peak == 0:
        raise ParamsError(f"{what}: no excursion")
    peak_time = float(time[inside][index])
    share = excursion[index:] / peak
    below = np.flatnonzero(share <= 1 / math.e)
    if len(below) == 0:
        raise ParamsError(f"{what}: excursion does not fall to 1/e by {stop * 1e9:.1f} ns")
    last = below[0]
    times = time[inside][index:]
    fall_time = times[last - 1] + (share[last - 1] - 1 / math.e) * (
        times[last] - times[last - 1]) / (share[last - 1] - share[last])
    return peak, float(fall_time) - peak_time


def current_edge(time, current, edge, what):
    """Zero crossing after a clock edge, and the 10 to 90 % time of the step."""
    before = window_mean(time, current, edge - 20e-9, edge - 2e-9, what)
    after = window_mean(time, current, edge + 12e-9, edge + 20e-9, what)
    if before * after >= 0:
        raise ParamsError(f"{what}: current does not change sign")
    direction = 1 if after > before else -1
    stop = edge + 12e-9
    zero = first_crossing(time, current, 0.0, direction, edge, stop, what)
    low = first_crossing(time, current, before + 0.1 * (after - before), direction, edge, stop, what)
    high = first_crossing(time, current, before + 0.9 * (after - before), direction, edge, stop, what)
    return zero - edge, high - low


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def bridge_figures(values):
    """Residual capacitance at every code, differential and common-mode drive."""
    missing = [f"brg_{kind}_{code}" for kind in ("diff", "cm") for code in CODES
               if f"brg_{kind}_{code}" not in values]
    if missing:
        raise ParamsError(f"bridge.sp: missing {', '.join(missing)}")
    diff = {code: values[f"brg_diff_{code}"] for code in CODES}
    common = {code: values[f"brg_cm_{code}"] for code in CODES}
    return diff, common


def common_slope(diff, common):
    """Change of the common-mode residual per change of the differential one.

    Both move with C0 - Cc over the trim codes, so a least-squares line
    through the sixteen pairs carries an error in Cc over to both terms.
    """
    codes = sorted(diff)
    if len(codes) < 2 or sorted(common) != codes:
        raise ParamsError("bridge: the slope needs both residuals at two or more codes")
    x = np.array([diff[code] for code in codes])
    y = np.array([common[code] for code in codes])
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)) or np.ptp(x) == 0:
        raise ParamsError("bridge: the differential residual does not move with the code")
    slope, _ = np.polyfit(x, y, 1)
    return float(slope)


def front_figures(values):
    figures = {"leg_ohm": (values["leg_p_ohm"] + values["leg_n_ohm"]) / 2,
               "dac_a":   values["dac_a"]}

    # prefix in the deck, then the gain and pole names of the model
    for prefix, gain_name, a_name, b_name, c_name in (
            ("drv", "drv_gain_ohm",      "drv_a_s",      "drv_b_s2",      "drv_c_s"),
            ("sns", "sns_gain_ohm",      "sns_a_s",      "sns_b_s2",      "sns_c_s"),
            ("tst", "sns_gain_test_ohm", "sns_a_test_s", "sns_b_test_s2", "sns_c_test_s")):
        frequencies = [values[f"{prefix}_f_{point}"] for point in (0, 1, 2, 3)]
        if not np.allclose(frequencies, (GAIN_HZ,) + FIT_HZ, rtol=1e-6):
            raise ParamsError(f"frontend.sp: {prefix} response at {frequencies} Hz")
        responses = [complex(values[f"{prefix}_re_{point}"], values[f"{prefix}_im_{point}"])
                     for point in (1, 2, 3)]
        gain = values[f"{prefix}_re_0"]
        figures[gain_name] = gain
        figures[a_name], figures[b_name], figures[c_name] = fit_three_pole(gain, FIT_HZ, responses)

    if not math.isclose(values["sns_f_rin"], RIN_HZ, rel_tol=1e-6):
        raise ParamsError(f"frontend.sp: input resistance read at {values['sns_f_rin']} Hz")
    figures["sns_rin_ohm"] = values["sns_rin_re"]
    return figures


def clip_level(positive, negative):
    """Smaller of the two signs' largest output over DC inputs out to +-CLIP_A."""
    levels = []
    for table, sign in ((positive, 1), (negative, -1)):
        sweep = table["i-sweep"]
        if not math.isclose(sweep[-1], sign * CLIP_A, rel_tol=1e-6) or sweep[0] != 0:
            raise ParamsError(f"clip sweep runs from {sweep[0]} to {sweep[-1]} A")
        output = table["v(sense_p)"] - table["v(sense_n)"]
        levels.append(float(np.max(np.abs(output))))
    return min(levels)


def driver_step(table, vdd):
    time = table["time"]
    drive = table["v(dac_d)"]
    dp = table["v(dp)"]
    common = (dp + table["v(dn)"]) / 2
    fall = first_crossing(time, drive, vdd / 2, -1, 50e-9, 200e-9, "driver step, d falling")
    rise = first_crossing(time, drive, vdd / 2, +1, fall + 100e-9, time[-1], "driver step, d rising")

    after = time >= fall - 5e-9
    slew = float(np.max(np.abs(np.gradient(dp[after], time[after]))))

    kicks = [step_excursion(time, common, fall, fall + 150e-9, "driver common mode, falling step"),
             step_excursion(time, common, rise, rise + 150e-9, "driver common mode, rising step")]
    kick, tau = max(kicks, key=lambda entry: abs(entry[0]))
    return {"drv_slew_vps": slew, "drv_cm_kick_v": kick, "drv_cm_tau_s": tau}


def driver_response(gain, a, b, c, slew, time, current, step=20e-12):
    """Differential driver output of the model for a DAC current waveform.

    Integrated as the model does, each output held to slew V/s (0: no
    limit), on a grid of step from the state that the first current sample
    holds.
    """
    grid = np.arange(time[0], time[-1], step)
    drive = gain * np.interp(grid, time, current)
    limit = 2 * slew * step if slew > 0 else math.inf
    x = vd = float(drive[0])
    rate = 0.0
    output = np.empty_like(grid)
    for index, target in enumerate(drive):
        rate += (target - x - a * rate) / b * step
        x += rate * step
        change = (x - vd) / c * step
        vd += min(max(change, -limit), limit)
        output[index] = vd
    return grid, output


def nelder_mead(cost, start, scales, iterations):
    """Minimum of cost by the simplex method, a fixed number of iterations."""
    count = len(start)
    points = [np.asarray(start, dtype=float)]
    points += [points[0] + scales[index] * np.eye(count)[index] for index in range(count)]
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[index] for index in order]
        values = [values[index] for index in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            other = cost(expanded)
            points[-1], values[-1] = (expanded, other) if other < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            other = cost(contracted)
            if other < values[-1]:
                points[-1], values[-1] = contracted, other
            else:
                points = [points[0]] + [points[0] + 0.5 * (point - points[0]) for point in points[1:]]
                values = [values[0]] + [cost(point) for point in points[1:]]
    best = int(np.argmin(values))
    return points[best], values[best]


def step_residual(time, current, measured, gain, step):
    """rms difference of the model's response from a measured step, by pole set."""
    grid = np.arange(time[0], time[-1], step)
    reference = np.interp(grid, time, measured)

    def residual(a, b, c, slew):
        _, model = driver_response(gain, a, b, c, slew, time, current, step)
        return math.sqrt(float(np.mean((model - reference) ** 2)))
    return residual


def fit_driver_step(table, figures, step=20e-12, iterations=120):
    """Driver poles and slew fitted to the DAC step in the time domain.

    The small-signal fit starts the search, and the measured DAC current
    drives the model, so the DAC's own edge is no part of the fit. The slew
    limit is kept only where it binds: if the fitted poles alone stay under
    SLEW_BINDS times it, the output stage is taken not to slew and 0 is
    written. Returns the four figures and the rms residual in % of the step.
    """
    time = table["time"]
    current = (table["i(vdacp)"] - table["i(vdacn)"]) / 2
    gain = figures["drv_gain_ohm"]
    swing = 2 * abs(gain * figures["dac_a"])
    if swing == 0 or len(time) < 2:
        raise ParamsError("driver step: no step to fit")
    residual = step_residual(time, current, table["v(dp)"] - table["v(dn)"], gain, step)

    start = np.log([figures["drv_a_s"], figures["drv_b_s2"], figures["drv_c_s"],
                    figures["drv_slew_vps"]])
    best, _ = nelder_mead(lambda point: residual(*np.exp(point)), start, [0.2, 0.3, 0.2, 0.1],
                          iterations)
    a, b, c, slew = (float(value) for value in np.exp(best))
    _, linear = driver_response(gain, a, b, c, 0.0, time, current, step)
    if float(np.max(np.abs(np.diff(linear)))) / step / 2 <= SLEW_BINDS * slew:
        slew = 0.0
    fitted = {"drv_a_s": a, "drv_b_s2": b, "drv_c_s": c, "drv_slew_vps": slew}
    return fitted, 100 * residual(a, b, c, slew) / swing


def fit_sense_step(table, figures, step=20e-12, iterations=90):
    """Sense-stage poles fitted to a current step in the time domain.

    The stage is linear over the step (a fifth of its clip level), so the
    three poles alone are fitted, from the small-signal fit. Returns the
    three figures and the rms residual in % of the step.
    """
    time = table["time"]
    current = table["i(vsstep)"]
    gain = figures["sns_gain_ohm"]
    swing = abs(gain) * float(np.max(np.abs(current)))
    if swing == 0 or len(time) < 2:
        raise ParamsError("sense step: no step to fit")
    residual = step_residual(time, current, table["v(sense_p)"] - table["v(sense_n)"], gain, step)

    start = np.log([figures["sns_a_s"], figures["sns_b_s2"], figures["sns_c_s"]])
    best, _ = nelder_mead(lambda point: residual(*np.exp(point), 0.0), start, [0.2, 0.3, 0.2],
                          iterations)
    a, b, c = (float(value) for value in np.exp(best))
    return {"sns_a_s": a, "sns_b_s2": b, "sns_c_s": c}, 100 * residual(a, b, c, 0.0) / swing


def comparator_threshold(values):
    """Sign, offset and offset-loop gain from the two bisections."""
    signs = []
    thresholds = []
    for search in (0, 1):
        low_end = values[f"cmp_q_low_{search}"]
        high_end = values[f"cmp_q_high_{search}"]
        if low_end * high_end >= 0:
            raise ParamsError(f"comparator: same decision at both ends of +-{BRACKET_V * 1e3:g} mV")
        signs.append(1 if high_end > 0 else -1)
        low = values[f"cmp_low_{search}"]
        high = values[f"cmp_high_{search}"]
        if not -BRACKET_V <= low < high <= BRACKET_V or high - low > 1e-4:
            raise ParamsError(f"comparator: bisection ended at {low} to {high} V")
        thresholds.append((low + high) / 2)
    if signs[0] != signs[1]:
        raise ParamsError("comparator: sign changes with the offset-loop input")
    if values["cmp_aux_0"] != 0 or values["cmp_aux_1"] == 0:
        raise ParamsError("comparator: search 0 needs the offset-loop pair at 0 V, search 1 off it")
    # the threshold's own shift, so negative where auxp - auxn acts like
    # inp - inn; the comparator bench's aux_gain has the opposite sign
    return {"cmp_sign": signs[0],
            "cmp_offset_v": thresholds[0],
            "cmp_aux_gain": (thresholds[1] - thresholds[0]) / values["cmp_aux_1"]}


def decision_timing(table, vdd):
    time = table["time"]
    clk = table["v(clk)"]
    clkc = table["v(clkc)"]
    comp = table["v(comp)"]
    drive = table["v(dac_d)"]
    prbs = table["v(prbs)"]
    current = table["i(vsump)"] - table["i(vsumn)"]
    rises = crossings(time, clk, vdd / 2, +1)
    falls = crossings(time, clk, vdd / 2, -1)
    if len(rises) < 5 or len(falls) < 6:
        raise ParamsError("decision.sp: too few clock edges")

    figures = {}
    samples = [first_crossing(time, clkc, vdd / 2, +1, edge, edge + 10e-9, "clkc")
               - edge for edge in rises[1:5]]
    figures["cmp_sample_s"] = float(np.mean(samples))

    # the 5 mV pattern turns the decision over at the third and fourth clocks;
    # the slower of the two is kept
    delays = [any_crossing(time, comp, vdd / 2, edge, edge + 20e-9, "comparator decision")
              - edge for edge in rises[2:4]]
    figures["cmp_delay_s"] = max(delays)

    # normal mode: the DAC follows the decisions of the third and fourth clocks
    # d is read 15 ns after the edge, because test mode takes over at 540 ns,
    # 19.5 ns after the fifth rising edge
    pairs = []
    for edge in rises[3:5]:
        pairs.append((level_at(time, comp, edge - 1e-9, vdd, "comp before clk"),
                      level_at(time, drive, edge + 15e-9, vdd, "d after clk")))
    figures["rt_polarity"] = same_or_inverted(pairs, "retime")

    # one delay for the model, the mean of a rising and a falling edge
    edges = [current_edge(time, current, edge, "DAC edge") for edge in rises[3:5]]
    figures["rt_dac_delay_s"] = float(np.mean([delay for delay, _ in edges]))
    figures["rt_dac_edge_s"] = float(np.mean([rise for _, rise in edges]))

    # test mode: PRBS taken on the falling edges at 583 and 708 ns
    pairs = []
    for edge in falls[4:6]:
        pairs.append((level_at(time, prbs, edge - 1e-9, vdd, "prbs before clk"),
                      level_at(time, drive, edge + 15e-9, vdd, "d after clk")))
    figures["rt_test_polarity"] = same_or_inverted(pairs, "retime test path")
    edges = [current_edge(time, current, edge, "test-mode DAC edge") for edge in falls[4:6]]
    figures["rt_test_delay_s"] = float(np.mean([delay for delay, _ in edges]))
    return figures


def dc_loop_levels(table, vdd):
    """The DC loop's output (auxp - auxn) 2 ns before each rising clk edge,
    where the comparator is about to sample."""
    for name in ("time", "v(clk)", "aux"):
        if name not in table:
            raise ParamsError(f"dc_loop.sp: no column {name}")
    rises = crossings(table["time"], table["v(clk)"], vdd / 2, +1)
    if len(rises) <= DCL_REACH_CLOCK:
        raise ParamsError(f"dc_loop.sp: {len(rises)} clock edges, {DCL_REACH_CLOCK + 1} needed")
    return np.interp(rises - 2e-9, table["time"], table["aux"])


def dc_loop_figures(high, low, vdd):
    """Start, step a clock and reach of the DC loop from its runs with the
    bit high and low.

    The step is the change a clock with the bit high, so it is negative
    where a one lowers auxp - auxn. The levels reached at the end of the runs
    bound the model's DC loop, which the bench shows to reach them.
    """
    first, last = DCL_SLOPE_CLOCKS
    starts, steps, reached = [], [], []
    for table in (high, low):
        levels = dc_loop_levels(table, vdd)
        starts.append(float(levels[DCL_START_CLOCK]))
        steps.append(float(levels[last] - levels[first]) / (last - first))
        reached.append(float(levels[DCL_REACH_CLOCK]))
    down, up = steps
    if down * up >= 0:
        raise ParamsError("dc_loop.sp: the loop does not move against the bit both ways")
    if not 0.9 <= abs(down / up) <= 1.1:
        raise ParamsError(f"dc_loop.sp: steps of {down:.4g} and {up:.4g} V a clock")

    start = sum(starts) / 2
    low_v, high_v = sorted(reached)
    if not low_v < start < high_v:
        raise ParamsError(f"dc_loop.sp: start {start:.4g} V outside {low_v:.4g} to {high_v:.4g} V")
    return {"dcl_start_v": start, "dcl_step_v": (down - up) / 2,
            "dcl_low_v": low_v, "dcl_high_v": high_v}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Runner:
    """Fills the decks in and runs ngspice in the run folder."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.cpu = {}
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ParamsError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)
        # the kit's hvt pfet in the delay cells fails BSIM's checks at ss -40 C
        (self.folder / ".spiceinit").write_text("set ng_nomodcheck\n")

    def fill(self, name, code=None):
        text = (DECKS / name).read_text()
        for key, value in (("$SIGNOFF_HEADER", self.header), ("$SIGNOFF_NETLIST", self.netlist),
                           ("$TRIM_CODE", code)):
            if key in text:
                if value is None:
                    raise ParamsError(f"{name}: no value for {key}")
                text = text.replace(key, str(value))
        if "$SIGNOFF" in text or "$TRIM" in text:
            raise ParamsError(f"{name}: placeholder left unfilled")
        return text

    def run(self, name, outputs=(), code=None):
        deck = self.folder / name
        deck.write_text(self.fill(name, code))
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        log = deck.with_suffix(".log")
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=stream, stderr=subprocess.STDOUT)
        done = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (done.ru_utime - used.ru_utime) + (done.ru_stime - used.ru_stime)
        text = log.read_text(errors="replace")
        check_log(text, name)
        if result.returncode != 0:
            raise ParamsError(f"{name}: ngspice exited with {result.returncode}")
        return text


def kick_figures(tables, vdd):
    """Comparator kickback on the sense outputs: size of each sign, time and decay.

    Each table holds one run with the output held to one sign. The kick
    after a decision above the threshold and the one after a decision below
    are kept apart, each as the signed change of the output, because the
    regeneration need not kick the two ways alike. Time and decay are the
    mean of the two.
    """
    sizes, times, decays, signs = [], [], [], []
    for table in tables:
        time = table["time"]
        sense = table["v(sense_p)"] - table["v(sense_n)"]
        edges = crossings(time, table["v(clk)"], vdd / 2, +1)
        if len(edges) < 2:
            raise ParamsError("kick.sp: fewer than two clock edges")
        edge = edges[1]
        before = (time >= edge - 5e-9) & (time < edge)
        after = (time >= edge) & (time <= edge + 30e-9)
        if not before.any() or not after.any():
            raise ParamsError("kick.sp: no samples about the clock edge")
        base = float(np.mean(sense[before]))
        if base == 0:
            raise ParamsError("kick.sp: sense output at zero before the edge")
        sign = 1.0 if base > 0 else -1.0
        deviation = sign * (sense[after] - base)
        peak = int(np.argmax(np.abs(deviation)))
        size = float(deviation[peak])
        settled = np.flatnonzero(np.abs(deviation[peak:]) <= abs(size) / math.e)
        if size == 0 or not settled.size:
            raise ParamsError("kick.sp: the kick does not decay within 30 ns")
        sizes.append(sign * size)
        times.append(float(time[after][peak] - edge))
        decays.append(float(time[after][peak + settled[0]] - time[after][peak]))
        signs.append(sign)
    if sorted(signs) != [-1.0, 1.0]:
        raise ParamsError("kick.sp: the two runs do not hold opposite signs")
    above = signs.index(1.0)
    below = signs.index(-1.0)
    return {"cmp_kick_above_v": sizes[above], "cmp_kick_below_v": sizes[below],
            "cmp_kick_at_s": float(np.mean(times)),
            "cmp_kick_tau_s": max(float(np.mean(decays)), 1e-12)}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ParamsError(f"{name} is not set; run through a signoff command bench")
    return value


def extract(code=None, runner=None):
    """Every model parameter at the corner that signoff names."""
    if runner is None:
        runner = Runner(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"),
                        environment("SIGNOFF_NETLIST"))
    vdd = float(environment("SIGNOFF_VDD"))
    if code is not None and code not in CODES:
        raise ParamsError(f"trim code {code} outside 0 to 15")

    # bridge at every code
    names = [f"brg_{kind}_{index}" for kind in ("diff", "cm") for index in CODES]
    values = parse_values(runner.run("bridge.sp"), names, "bridge.sp")
    diff, common = bridge_figures(values)
    if code is None:
        code = nearest_code(diff)

    # driver and sense stage
    names = ["dac_a", "vdd_level", "leg_p_ohm", "leg_n_ohm", "sns_f_rin", "sns_rin_re"]
    names += [f"{prefix}_re_0" for prefix in ("drv", "sns", "tst")]
    names += [f"{prefix}_f_0" for prefix in ("drv", "sns", "tst")]
    names += [f"{prefix}_{part}_{point}" for prefix in ("drv", "sns", "tst")
              for part in ("f", "re", "im") for point in (1, 2, 3)]
    outputs = ("step.txt", "clip_pos.txt", "clip_neg.txt", "sense_step.txt")
    values = parse_values(runner.run("frontend.sp", outputs, code), names, "frontend.sp")
    if not math.isclose(values["vdd_level"], vdd, rel_tol=1e-9):
        raise ParamsError(f"frontend.sp ran at {values['vdd_level']} V, the corner is at {vdd} V")
    front = front_figures(values)
    front["sns_clip_v"] = clip_level(read_table(runner.folder / "clip_pos.txt"),
                                     read_table(runner.folder / "clip_neg.txt"))
    step = read_table(runner.folder / "step.txt")
    front.update(driver_step(step, vdd))
    fitted, _ = fit_driver_step(step, front)
    front.update(fitted)
    fitted, _ = fit_sense_step(read_table(runner.folder / "sense_step.txt"), front)
    front.update(fitted)

    # comparator and retime
    names = [f"cmp_{name}_{search}" for search in (0, 1)
             for name in ("aux", "q_low", "q_high", "low", "high")]
    values = parse_values(runner.run("decision.sp", ("decision.txt",)), names, "decision.sp")
    decision = comparator_threshold(values)
    decision.update(decision_timing(read_table(runner.folder / "decision.txt"), vdd))

    # kickback onto the sense outputs
    runner.run("kick.sp", ("kick_pos.txt", "kick_neg.txt"), code)
    decision.update(kick_figures([read_table(runner.folder / name)
                                  for name in ("kick_pos.txt", "kick_neg.txt")], vdd))

    # DC loop
    runner.run("dc_loop.sp", ("dc_loop_high.txt", "dc_loop_low.txt"))
    loop = dc_loop_figures(read_table(runner.folder / "dc_loop_high.txt"),
                           read_table(runner.folder / "dc_loop_low.txt"), vdd)

    params = {"vdd": vdd, "code": code, "rm_ohm": RM_OHM, "lm_h": LM_H, "cm_f": CM_F, "c0_f": C0_F,
              "brg_c_diff_f": diff[code], "brg_c_cm_f": common[code],
              "brg_cm_slope": common_slope(diff, common)}
    for group in (front, decision, loop):
        params.update(group)
    check_complete(params)
    return {name: int(params[name]) if name in INTEGERS else float(params[name])
            for name in NAMES}


def check_complete(params):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ParamsError(f"missing {', '.join(missing)}")
    for name in NAMES:
        if not math.isfinite(params[name]):
            raise ParamsError(f"{name} is not finite")


def format_value(name, value):
    if name in INTEGERS:
        if value != int(value):
            raise ParamsError(f"{name} is not an integer: {value}")
        return str(int(value))
    return repr(float(value))


def write_params(path, params, comment=None):
    """The parameter file, with an optional first line '# comment'."""
    check_complete(params)
    lines = [f"{name} {format_value(name, params[name])}" for name in NAMES]
    if comment is not None:
        if "\n" in comment:
            raise ParamsError("the comment must be one line")
        lines.insert(0, f"# {comment}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Every name of a parameter file; lines that start with # are comments."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or fields[0] in params:
            raise ParamsError(f"{path}:{number}: expected one 'name value' a name")
        try:
            params[fields[0]] = int(fields[1]) if fields[0] in INTEGERS else float(fields[1])
        except ValueError:
            raise ParamsError(f"{path}:{number}: not a number: {fields[1]}") from None
    check_complete(params)
    return params


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def report_cpu(runner):
    for name, seconds in runner.cpu.items():
        print(f"model_params: {name} took {seconds:.1f} s of CPU", file=sys.stderr)
    print(f"model_params: {sum(runner.cpu.values()):.1f} s of CPU in all", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model parameters from block runs")
    parser.add_argument("--code", type=int, help="trim code (default: the code nearest C0)")
    parser.add_argument("--out", help="parameter file (default: $SIGNOFF_DIR/model.params)")
    parser.add_argument("--copy", help="a parameter file to copy to --out, with --comment, instead of block runs")
    parser.add_argument("--comment", help="first line of the written file, after '# '")
    args = parser.parse_args(argv)

    if args.copy:
        try:
            if not args.out:
                raise ParamsError("--copy needs --out")
            write_params(args.out, read_params(args.copy), args.comment)
        except (ParamsError, OSError) as error:
            print(f"model_params: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        runner = Runner(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"),
                        environment("SIGNOFF_NETLIST"))
        params = extract(args.code, runner)
        out = Path(args.out) if args.out else runner.folder / "model.params"
        write_params(out, params, args.comment)
    except (ParamsError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    report_cpu(runner)

    print(f"trim_code = {params['code']}")
    print(f"rf_kohm = {params['sns_gain_ohm'] / 2 / 1e3!r}")
    print(f"residual_pct = {100 * params['brg_c_diff_f'] / params['c0_f']!r}")
    print(f"model_params: parameters in {out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
