# ------------------------------------------------------------------------------
# test_model_params.py  --  known answers for the model parameter extraction
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import model_params as params  # noqa: E402
from model_params import ParamsError  # noqa: E402

VDD = 1.8


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx with no absolute floor; its default of 1e-12 would pass
    any figure in nanoseconds or femtofarads."""
    return pytest.approx(expected, rel=rel, abs=abs)


def three_pole(gain, a, b, c, frequencies):
    s = 2j * np.pi * np.asarray(frequencies)
    return gain / ((1 + a * s + b * s ** 2) * (1 + c * s))


def edges(time, level_times, low=0.0, high=VDD, rise=0.5e-9):
    """Logic waveform that starts at low and toggles at each time, linear edges."""
    value = np.full_like(time, low)
    state = False
    for instant in level_times:
        ramp = np.clip((time - instant) / rise + 0.5, 0, 1)
        value = value + (high - low) * (ramp if not state else -ramp)
        state = not state
    return value


# ------------------------------------------------------------------------------
# Two-pole fit
# ------------------------------------------------------------------------------

def test_fit_returns_the_poles_of_a_three_pole_response():
    response = three_pole(2e5, 2.7e-8, 4.3e-16, 5.8e-9, params.FIT_HZ)
    a, b, c = params.fit_three_pole(2e5, params.FIT_HZ, response)
    assert a == approx(2.7e-8, rel=1e-6)
    assert b == approx(4.3e-16, rel=1e-6)
    assert c == approx(5.8e-9, rel=1e-6)


def test_fit_keeps_signs_with_an_inverting_gain():
    response = three_pole(-1e5, 4.9e-9, 1.25e-17, 4.8e-9, params.FIT_HZ)
    a, b, c = params.fit_three_pole(-1e5, params.FIT_HZ, response)
    assert (a, b, c) == (approx(4.9e-9, rel=1e-6), approx(1.25e-17, rel=1e-6), approx(4.8e-9, rel=1e-6))


def test_fit_tells_a_from_twice_a():
    slow = params.fit_three_pole(1e5, params.FIT_HZ, three_pole(1e5, 2e-8, 3e-16, 2e-9, params.FIT_HZ))
    fast = params.fit_three_pole(1e5, params.FIT_HZ, three_pole(1e5, 1e-8, 3e-16, 2e-9, params.FIT_HZ))
    assert slow[0] == approx(2 * fast[0], rel=1e-6)


def test_fit_rejects_bad_input_and_unstable_poles():
    with pytest.raises(ParamsError):
        params.fit_three_pole(1e5, params.FIT_HZ, [1e5, 0, 1e5])
    with pytest.raises(ParamsError):
        params.fit_three_pole(1e5, params.FIT_HZ, [1e5])
    with pytest.raises(ParamsError):
        params.fit_three_pole(1e5, params.FIT_HZ, [1e5, complex("nan"), 1e5])
    with pytest.raises(ParamsError):
        params.fit_three_pole(1e5, params.FIT_HZ, three_pole(1e5, -1e-8, 3e-17, 2e-9, params.FIT_HZ))


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
dac_a = 5.021869486004915e-06
leg_p_ohm = 4.999660845710656e+04
"""


def test_parser_reads_printed_values():
    values = params.parse_values(LOG, ["dac_a", "leg_p_ohm"], "deck")
    assert values == {"dac_a": 5.021869486004915e-06, "leg_p_ohm": 4.999660845710656e+04}


def test_parser_fails_on_a_missing_value():
    with pytest.raises(ParamsError, match="missing leg_n_ohm"):
        params.parse_values(LOG, ["dac_a", "leg_n_ohm"], "deck")


@pytest.mark.parametrize("line", ["dac_a = 5.02e-0x", "dac_a = nan", "dac_a = inf",
                                  "dac_a = 4.999660845710656e+04,0.000000000000000e+00"])
def test_parser_fails_on_a_garbled_value(line):
    with pytest.raises(ParamsError):
        params.parse_values(line + "\n", ["dac_a"], "deck")


def test_parser_fails_on_a_value_printed_twice():
    with pytest.raises(ParamsError, match="twice"):
        params.parse_values(LOG + LOG, ["dac_a"], "deck")


@pytest.mark.parametrize("line", ["Error: no such vector clk",
                                  "Note: Transient op started",
                                  "Fatal: Pclm = -0.186547 is not positive.",
                                  "tran simulation(s) aborted"])
def test_log_check_fails_a_broken_run(line):
    with pytest.raises(ParamsError):
        params.check_log(LOG + line + "\n", "deck")


def test_log_check_passes_a_clean_run():
    params.check_log(LOG + "Warning: redefinition of .subckt sky130_fd_sc_hd__clkinv_1, ignored\n",
                     "deck")


def test_table_reader_fails_on_garbled_or_missing_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 1\n 1e-9 2\n")
    assert list(params.read_table(good)["v(a)"]) == [1.0, 2.0]
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(a)\n 0 1\n 1e-9 x\n")
    with pytest.raises(ParamsError):
        params.read_table(bad)
    short = tmp_path / "short.txt"
    short.write_text(" time v(a)\n 0 1\n 1e-9\n")
    with pytest.raises(ParamsError):
        params.read_table(short)
    with pytest.raises(ParamsError):
        params.read_table(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Trim code
# ------------------------------------------------------------------------------

def test_nearest_code_takes_the_smallest_magnitude_in_both_orders():
    assert params.nearest_code({6: 4.6e-14, 7: -3.3e-15, 8: -4.8e-14}) == 7
    assert params.nearest_code({6: -3.3e-15, 7: 4.6e-14, 8: -4.8e-14}) == 6
    assert params.nearest_code({1: 2e-14, 2: -1e-14}) == 2
    assert params.nearest_code({1: -1e-14, 2: 2e-14}) == 1


def test_nearest_code_fails_without_residuals():
    with pytest.raises(ParamsError):
        params.nearest_code({})
    with pytest.raises(ParamsError):
        params.nearest_code({0: 1e-14, 1: float("nan")})


def test_bridge_figures_fail_on_a_missing_code():
    values = {f"brg_{kind}_{code}": 1e-15 for kind in ("diff", "cm") for code in range(15)}
    with pytest.raises(ParamsError, match="brg_diff_15"):
        params.bridge_figures(values)


# ------------------------------------------------------------------------------
# Driver and sense responses
# ------------------------------------------------------------------------------

def front_values(dac_a=5.02e-6, frequency=4e6):
    values = {"dac_a": dac_a, "leg_p_ohm": 49e3, "leg_n_ohm": 51e3,
              "sns_f_rin": 2e6, "sns_rin_re": 2.4e3}
    for prefix, gain, a, b, c in (("drv", 9.6e4, 4.9e-9, 1.25e-17, 4.8e-9),
                                  ("sns", 2.1e5, 2.7e-8, 4.3e-16, 5.8e-9),
                                  ("tst", 8.3e5, 9.3e-8, 1.7e-15, 5.9e-9)):
        frequencies = (10e3, frequency, 8e6, 16e6)
        responses = three_pole(gain, a, b, c, frequencies[1:])
        values[f"{prefix}_f_0"] = frequencies[0]
        values[f"{prefix}_re_0"] = gain
        for point, (hertz, response) in enumerate(zip(frequencies[1:], responses), start=1):
            values[f"{prefix}_f_{point}"] = hertz
            values[f"{prefix}_re_{point}"] = response.real
            values[f"{prefix}_im_{point}"] = response.imag
    return values


def test_front_figures_keep_names_and_signs():
    figures = params.front_figures(front_values())
    assert figures["leg_ohm"] == approx(50e3)
    assert figures["dac_a"] == approx(5.02e-6)
    assert figures["drv_gain_ohm"] == approx(9.6e4)
    assert figures["drv_a_s"] == approx(4.9e-9)
    assert figures["sns_b_s2"] == approx(4.3e-16)
    assert figures["sns_c_s"] == approx(5.8e-9)
    assert figures["sns_gain_test_ohm"] == approx(8.3e5)
    assert figures["sns_a_test_s"] == approx(9.3e-8)
    assert figures["sns_rin_ohm"] == approx(2.4e3)
    assert params.front_figures(front_values(dac_a=-5.02e-6))["dac_a"] == approx(-5.02e-6)


def test_front_figures_fail_on_a_wrong_frequency():
    with pytest.raises(ParamsError):
        params.front_figures(front_values(frequency=5e6))


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------

def test_step_excursion_reads_peak_and_decay():
    time = np.linspace(0, 300e-9, 30001)
    value = 0.9 - 0.02 * np.exp(-(time - 100e-9) / 8e-9) * (time >= 100e-9)
    peak, tau = params.step_excursion(time, value, 100e-9, 250e-9, "test")
    assert peak == approx(-0.02, rel=1e-3)
    assert tau == approx(8e-9, rel=1e-3)


def test_step_excursion_fails_when_it_never_decays():
    time = np.linspace(0, 300e-9, 3001)
    value = 0.9 + 0.02 * (time >= 100e-9)
    with pytest.raises(ParamsError):
        params.step_excursion(time, value, 100e-9, 250e-9, "test")


def driver_table(first_kick, second_kick, fall_slope, rise_slope=None):
    """d falls at 100 ns and rises at 300 ns; each step kicks the common mode
    to its peak in 1 ns, and it decays from there with 10 ns. dp ramps down
    and up for 10 ns after each step."""
    rise_slope = fall_slope if rise_slope is None else rise_slope
    time = np.linspace(0, 500e-9, 50001)
    drive = edges(time, [100e-9, 300e-9], low=VDD, high=0)
    common = 0.9
    for start, kick in ((100e-9, first_kick), (300e-9, second_kick)):
        since = time - start
        shape = np.where(since < 1e-9, np.clip(since / 1e-9, 0, 1),
                         np.exp(-(since - 1e-9) / 10e-9))
        common = common + kick * shape
    fall = np.clip((time - 102e-9) * fall_slope, 0, 10e-9 * fall_slope)
    rise = np.clip((time - 302e-9) * rise_slope, 0, 10e-9 * rise_slope)
    dp = common + 0.25 - fall + rise
    dn = 2 * common - dp
    return {"time": time, "v(dac_d)": drive, "v(dp)": dp, "v(dn)": dn}


def test_driver_step_takes_the_larger_kick_in_both_orders():
    figures = params.driver_step(driver_table(0.01, -0.03, 3e7), VDD)
    assert figures["drv_cm_kick_v"] == approx(-0.03, rel=1e-2)
    assert figures["drv_cm_tau_s"] == approx(10e-9, rel=1e-2)
    figures = params.driver_step(driver_table(-0.03, 0.01, 3e7), VDD)
    assert figures["drv_cm_kick_v"] == approx(-0.03, rel=1e-2)
    figures = params.driver_step(driver_table(0.02, 0.01, 3e7), VDD)
    assert figures["drv_cm_kick_v"] == approx(0.02, rel=1e-2)


def test_driver_step_takes_the_faster_edge_of_either_sign():
    figures = params.driver_step(driver_table(1e-3, 2e-3, 6e7, 3e7), VDD)
    assert figures["drv_slew_vps"] == approx(6e7, rel=2e-2)
    figures = params.driver_step(driver_table(1e-3, 2e-3, 3e7, 6e7), VDD)
    assert figures["drv_slew_vps"] == approx(6e7, rel=2e-2)


def test_current_edge_reads_zero_crossing_and_rise_time():
    time = np.linspace(0, 100e-9, 100001)
    current = -10e-6 + 20e-6 * np.clip((time - 54e-9) / 1e-9, 0, 1)
    delay, rise = params.current_edge(time, current, 50e-9, "test")
    assert delay == approx(4.5e-9, abs=2e-12)
    assert rise == approx(0.8e-9, abs=2e-12)


def test_current_edge_fails_without_a_sign_change():
    time = np.linspace(0, 100e-9, 10001)
    current = 5e-6 + 5e-6 * (time > 54e-9)
    with pytest.raises(ParamsError):
        params.current_edge(time, current, 50e-9, "test")


def dc_loop_run(start, step, reach, clocks=165):
    """DC loop output of one bench run: a ramp of step a clock from start after
    reset ends at clock 2, up to reach; each count lands on a falling clk edge."""
    period = 125e-9
    time = np.arange(0, clocks * period, 1e-9)
    rises = 20.5e-9 + period * np.arange(clocks)
    falls = rises + 63e-9
    clock = edges(time, np.sort(np.concatenate((rises, falls))), rise=1e-9)
    level = np.full_like(time, start)
    for index, fall in enumerate(falls[2:], start=1):
        value = start + step * index
        level[time >= fall] = min(value, reach) if step > 0 else max(value, reach)
    return {"time": time, "v(clk)": clock, "aux": level}


def test_dc_loop_figures_known_answer():
    high = dc_loop_run(0.7e-3, -1.1e-3, -0.15)
    low = dc_loop_run(0.7e-3, 1.1e-3, 0.16)
    figures = params.dc_loop_figures(high, low, VDD)
    assert figures["dcl_start_v"] == approx(0.7e-3)
    assert figures["dcl_step_v"] == approx(-1.1e-3)
    assert figures["dcl_low_v"] == approx(-0.15)
    assert figures["dcl_high_v"] == approx(0.16)


def test_dc_loop_figures_keep_the_sign_of_a_turned_loop():
    high = dc_loop_run(-0.7e-3, 1.1e-3, 0.16)
    low = dc_loop_run(-0.7e-3, -1.1e-3, -0.15)
    figures = params.dc_loop_figures(high, low, VDD)
    assert figures["dcl_step_v"] == approx(1.1e-3)
    assert figures["dcl_low_v"] == approx(-0.15)
    assert figures["dcl_high_v"] == approx(0.16)


def test_dc_loop_figures_fail_on_a_loop_that_does_not_count():
    with pytest.raises(ParamsError, match="both ways"):
        params.dc_loop_figures(dc_loop_run(0.0, 0.0, 0.0), dc_loop_run(0.0, 0.0, 0.0), VDD)
    with pytest.raises(ParamsError, match="both ways"):
        params.dc_loop_figures(dc_loop_run(0.0, -1.1e-3, -0.15), dc_loop_run(0.0, -1.1e-3, -0.15), VDD)


def test_dc_loop_figures_fail_on_unequal_steps():
    for down, up in ((-2.2e-3, 1.1e-3), (-1.1e-3, 2.2e-3)):
        with pytest.raises(ParamsError, match="steps"):
            params.dc_loop_figures(dc_loop_run(0.0, down, -0.3), dc_loop_run(0.0, up, 0.3), VDD)


def test_dc_loop_figures_fail_on_a_short_or_garbled_run():
    low = dc_loop_run(0.7e-3, 1.1e-3, 0.16)
    with pytest.raises(ParamsError, match="clock edges"):
        params.dc_loop_figures(dc_loop_run(0.7e-3, -1.1e-3, -0.15, clocks=150), low, VDD)
    high = dc_loop_run(0.7e-3, -1.1e-3, -0.15)
    del high["aux"]
    with pytest.raises(ParamsError, match="aux"):
        params.dc_loop_figures(high, low, VDD)


def test_dc_loop_figures_fail_with_the_start_outside_the_reach():
    high = dc_loop_run(0.7e-3, -1.1e-3, -0.15)
    low = dc_loop_run(0.7e-3, 1.1e-3, 0.16)
    for table in (high, low):
        table["aux"][table["time"] < 300e-9] = 0.2
    with pytest.raises(ParamsError, match="start"):
        params.dc_loop_figures(high, low, VDD)


def clip_table(sign, peak):
    sweep = sign * np.arange(0, 20.5e-6, 0.5e-6)
    output = sign * np.minimum(np.abs(sweep) * 2e5, peak)
    return {"i-sweep": sweep, "v(sense_p)": 0.9 + output / 2, "v(sense_n)": 0.9 - output / 2}


def test_clip_level_takes_the_smaller_sign_in_both_orders():
    assert params.clip_level(clip_table(1, 1.7), clip_table(-1, 1.6)) == approx(1.6)
    assert params.clip_level(clip_table(1, 1.6), clip_table(-1, 1.7)) == approx(1.6)


def test_clip_level_fails_on_a_short_sweep():
    short = {name: values[:-4] for name, values in clip_table(1, 1.7).items()}
    with pytest.raises(ParamsError):
        params.clip_level(short, clip_table(-1, 1.7))


# ------------------------------------------------------------------------------
# Comparator and retime
# ------------------------------------------------------------------------------

def searches(low_end=-0.9, high_end=0.9, offset=40e-6, shifted=-18.4e-3):
    values = {}
    for search, threshold in ((0, offset), (1, shifted)):
        values[f"cmp_aux_{search}"] = 0.2 * search
        values[f"cmp_q_low_{search}"] = low_end
        values[f"cmp_q_high_{search}"] = high_end
        values[f"cmp_low_{search}"] = threshold - 39e-6
        values[f"cmp_high_{search}"] = threshold + 39e-6
    return values


def test_comparator_threshold_reads_sign_offset_and_aux_gain():
    figures = params.comparator_threshold(searches())
    assert figures["cmp_sign"] == 1
    assert figures["cmp_offset_v"] == approx(40e-6, abs=1e-12)
    assert figures["cmp_aux_gain"] == approx(-(40e-6 + 18.4e-3) / 0.2, rel=1e-9)
    figures = params.comparator_threshold(searches(0.9, -0.9, -1e-3, 17e-3))
    assert figures["cmp_sign"] == -1
    assert figures["cmp_offset_v"] == approx(-1e-3, abs=1e-12)
    assert figures["cmp_aux_gain"] == approx(0.09, rel=1e-9)


def test_comparator_threshold_fails_without_a_bracket():
    with pytest.raises(ParamsError):
        params.comparator_threshold(searches(0.9, 0.9))
    wide = searches()
    wide["cmp_high_0"] = 1e-3
    with pytest.raises(ParamsError):
        params.comparator_threshold(wide)
    unshifted = searches()
    unshifted["cmp_aux_1"] = 0
    with pytest.raises(ParamsError):
        params.comparator_threshold(unshifted)


def test_polarity_follows_or_inverts_and_fails_when_mixed():
    assert params.same_or_inverted([(True, True), (False, False)], "test") == 1
    assert params.same_or_inverted([(True, False), (False, True)], "test") == -1
    with pytest.raises(ParamsError):
        params.same_or_inverted([(True, True), (False, True)], "test")


def decision_table(rise_delay, fall_delay, inverted=False, comparator_inverted=False):
    """Clock, comparator, d and DAC current as decision.sp schedules them."""
    time = np.arange(0, 730e-9, 10e-12)
    period = 125e-9
    rises = [20.5e-9 + k * period for k in range(6)]
    falls = [83e-9 + k * period for k in range(6)]
    clock = edges(time, sorted(rises + falls))
    clkc = edges(time, sorted([edge + 0.55e-9 for edge in rises] +
                              [edge + 0.55e-9 for edge in falls]))
    # decisions: low after the second clock, high after the third, low after
    # the fourth
    comp = edges(time, [rises[2] + rise_delay, rises[3] + fall_delay])
    # d takes the decision one clock later, then follows the PRBS in test mode
    prbs = edges(time, [560e-9, 620e-9])
    d_times = [rises[3] + 4.6e-9, rises[4] + 4.8e-9, falls[4] + 4.7e-9, falls[5] + 4.9e-9]
    drive = edges(time, d_times)
    if comparator_inverted:
        # decisions high, low, high, so d is high until the test-mode entry at
        # 540 ns, then low until the PRBS comes in at 583 ns
        comp = VDD - comp
        drive = VDD - edges(time, sorted(d_times + [540.5e-9]))
    if inverted:
        drive = VDD - drive
    current = 5e-6 * (drive - VDD / 2) / (VDD / 2)
    return {"time": time, "v(clk)": clock, "v(clkc)": clkc, "v(comp)": comp,
            "v(dac_d)": drive, "v(prbs)": prbs, "i(vsump)": current, "i(vsumn)": -current}


def test_decision_timing_reads_the_schedule():
    figures = params.decision_timing(decision_table(2.8e-9, 2.6e-9), VDD)
    assert figures["cmp_sample_s"] == approx(0.55e-9, abs=1e-12)
    assert figures["cmp_delay_s"] == approx(2.8e-9, abs=1e-12)
    assert figures["rt_polarity"] == 1
    assert figures["rt_test_polarity"] == 1
    assert figures["rt_dac_delay_s"] == approx(4.7e-9, abs=2e-11)
    assert figures["rt_test_delay_s"] == approx(4.8e-9, abs=2e-11)
    assert figures["rt_dac_edge_s"] == approx(0.4e-9, abs=2e-11)


def test_decision_timing_takes_the_slower_decision_in_both_orders():
    figures = params.decision_timing(decision_table(2.6e-9, 2.9e-9), VDD)
    assert figures["cmp_delay_s"] == approx(2.9e-9, abs=1e-12)


def test_decision_timing_reads_an_inverted_retime():
    figures = params.decision_timing(decision_table(2.8e-9, 2.6e-9, inverted=True), VDD)
    assert figures["rt_polarity"] == -1
    assert figures["rt_test_polarity"] == -1


def test_decision_timing_reads_an_inverted_comparator_before_test_mode():
    table = decision_table(2.8e-9, 2.6e-9, comparator_inverted=True)
    figures = params.decision_timing(table, VDD)
    assert figures["rt_polarity"] == 1
    assert figures["rt_test_polarity"] == 1
    assert figures["cmp_delay_s"] == approx(2.8e-9, abs=1e-12)


def test_decision_timing_fails_on_a_short_run():
    table = decision_table(2.8e-9, 2.6e-9)
    short = {name: values[: len(values) // 2] for name, values in table.items()}
    with pytest.raises(ParamsError):
        params.decision_timing(short, VDD)


# ------------------------------------------------------------------------------
# Decks and parameter file
# ------------------------------------------------------------------------------

def complete_params():
    values = {name: 1.5e-9 for name in params.NAMES}
    values.update({"code": 7, "cmp_sign": 1, "rt_polarity": -1, "rt_test_polarity": 1})
    return values


def test_parameter_file_holds_every_name_in_order(tmp_path):
    out = tmp_path / "model.params"
    params.write_params(out, complete_params())
    lines = out.read_text().splitlines()
    assert [line.split()[0] for line in lines] == params.NAMES
    assert "code 7" in lines and "rt_polarity -1" in lines
    assert f"dac_a {1.5e-9!r}" in lines


def test_parameter_file_fails_on_a_missing_or_bad_value(tmp_path):
    values = complete_params()
    del values["dcl_step_v"]
    with pytest.raises(ParamsError, match="dcl_step_v"):
        params.write_params(tmp_path / "model.params", values)
    values = complete_params()
    values["sns_clip_v"] = math.nan
    with pytest.raises(ParamsError, match="sns_clip_v"):
        params.write_params(tmp_path / "model.params", values)
    values = complete_params()
    values["code"] = 7.5
    with pytest.raises(ParamsError):
        params.write_params(tmp_path / "model.params", values)


@pytest.mark.parametrize("deck", ["bridge.sp", "frontend.sp", "decision.sp", "dc_loop.sp"])
def test_decks_are_filled_completely(tmp_path, deck):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    runner = params.Runner(tmp_path / "run", header, netlist)
    text = runner.fill(deck, code=7)
    assert f".include {header}" in text and f".include {netlist}" in text
    assert "set num_threads=1" in text
    assert "$" not in text.replace("$&", "").split(".control")[0]
    assert (tmp_path / "run" / ".spiceinit").read_text() == "set ng_nomodcheck\n"


def test_deck_with_a_code_fails_without_one(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    runner = params.Runner(tmp_path / "run", header, netlist)
    with pytest.raises(ParamsError):
        runner.fill("frontend.sp")


def test_runner_fails_without_its_inputs(tmp_path):
    with pytest.raises(ParamsError):
        params.Runner(tmp_path / "run", tmp_path / "absent.spice", tmp_path / "absent.spice")


def test_command_fails_with_one_line_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert params.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1


# ------------------------------------------------------------------------------
# Comparator kickback
# ------------------------------------------------------------------------------

def kick_table(base, size, at, tau, vdd=1.8):
    time = np.arange(0, 260e-9, 0.05e-9)
    clock = np.where(((time - 100e-9) % 125e-9 < 62.5e-9) & (time >= 100e-9), vdd, 0.0)
    peak = 225e-9 + at
    sign = 1.0 if base > 0 else -1.0
    sense = np.full_like(time, base)
    late = time >= peak
    sense[late] += sign * size * np.exp(-(time[late] - peak) / tau)
    return {"time": time, "v(clk)": clock, "v(sense_p)": vdd / 2 + sense / 2,
            "v(sense_n)": vdd / 2 - sense / 2}


def test_kick_known_answer():
    tables = [kick_table(5e-3, 13e-3, 4e-9, 1e-9), kick_table(-5e-3, 11e-3, 3e-9, 2e-9)]
    figures = params.kick_figures(tables, 1.8)
    assert figures["cmp_kick_above_v"] == pytest.approx(13e-3, rel=0.01)
    assert figures["cmp_kick_below_v"] == pytest.approx(-11e-3, rel=0.01)
    assert figures["cmp_kick_at_s"] == pytest.approx(3.5e-9, abs=0.1e-9)
    assert figures["cmp_kick_tau_s"] == pytest.approx(1.5e-9, abs=0.1e-9)


def test_kick_sign_follows_the_run_in_both_orders():
    tables = [kick_table(-5e-3, 11e-3, 3e-9, 2e-9), kick_table(5e-3, 13e-3, 4e-9, 1e-9)]
    figures = params.kick_figures(tables, 1.8)
    assert figures["cmp_kick_above_v"] == pytest.approx(13e-3, rel=0.01)
    assert figures["cmp_kick_below_v"] == pytest.approx(-11e-3, rel=0.01)


def test_kick_against_the_decision_is_negative():
    tables = [kick_table(5e-3, -6e-3, 4e-9, 1e-9), kick_table(-5e-3, -6e-3, 4e-9, 1e-9)]
    figures = params.kick_figures(tables, 1.8)
    assert figures["cmp_kick_above_v"] == pytest.approx(-6e-3, rel=0.01)
    assert figures["cmp_kick_below_v"] == pytest.approx(6e-3, rel=0.01)


def test_kick_of_one_direction_after_either_decision():
    # +8 mV on the output whichever way the input lay
    tables = [kick_table(5e-3, 8e-3, 4e-9, 1e-9), kick_table(-5e-3, -8e-3, 4e-9, 1e-9)]
    figures = params.kick_figures(tables, 1.8)
    assert figures["cmp_kick_above_v"] == pytest.approx(8e-3, rel=0.01)
    assert figures["cmp_kick_below_v"] == pytest.approx(8e-3, rel=0.01)


def test_kick_runs_of_one_sign_fail():
    tables = [kick_table(5e-3, 13e-3, 4e-9, 1e-9), kick_table(4e-3, 13e-3, 4e-9, 1e-9)]
    with pytest.raises(ParamsError):
        params.kick_figures(tables, 1.8)


def test_kick_without_clock_fails():
    table = kick_table(5e-3, 13e-3, 4e-9, 1e-9)
    table["v(clk)"] = np.zeros_like(table["time"])
    with pytest.raises(ParamsError):
        params.kick_figures([table, kick_table(-5e-3, 13e-3, 4e-9, 1e-9)], 1.8)


def test_transient_operating_point_voids_every_deck():
    text = LOG + "Note: Transient op started\nNote: Transient op finished successfully\n"
    for deck in ("frontend.sp", "kick.sp", "decision.sp"):
        with pytest.raises(ParamsError):
            params.check_log(text, deck)


# ------------------------------------------------------------------------------
# Bridge slope, driver slew and the parameter file
# ------------------------------------------------------------------------------

def test_common_slope_known_answer():
    diff = {code: 300e-15 - 40e-15 * code for code in params.CODES}
    common = {code: 0.9 * diff[code] - 70e-15 for code in params.CODES}
    assert params.common_slope(diff, common) == approx(0.9, rel=1e-9)
    common = {code: -2 * diff[code] for code in params.CODES}
    assert params.common_slope(diff, common) == approx(-2.0, rel=1e-9)


def test_common_slope_fails_without_a_moving_residual():
    diff = {code: 1e-15 for code in params.CODES}
    with pytest.raises(ParamsError):
        params.common_slope(diff, dict(diff))
    with pytest.raises(ParamsError):
        params.common_slope({0: 1e-15}, {0: 2e-15})
    with pytest.raises(ParamsError):
        params.common_slope({0: 1e-15, 1: 2e-15}, {0: 2e-15, 2: 3e-15})


def step_table(a, b, c, slew, gain=1e5, current=5e-6):
    """DAC steps down at 50 ns and up at 200 ns through the model's driver,
    on a 50 ps grid."""
    time = np.arange(0, 350e-9, 50e-12)
    drive = np.where((time >= 50e-9) & (time < 200e-9), -current, current)
    grid, vd = params.driver_response(gain, a, b, c, slew, time, drive, 50e-12)
    drive = drive[:len(grid)]
    return {"time": grid, "i(vdacp)": drive, "i(vdacn)": -drive, "v(dp)": 0.9 + vd / 2,
            "v(dn)": 0.9 - vd / 2}


def test_driver_response_settles_to_the_gain_and_crosses_at_the_triple_pole_time():
    # three equal poles of 3 ns cross zero 2.674 tau after the step
    time = np.arange(0, 200e-9, 10e-12)
    drive = np.where(time < 50e-9, -5e-6, 5e-6)
    grid, vd = params.driver_response(1e5, 6e-9, 9e-18, 3e-9, 0.0, time, drive, 10e-12)
    assert vd[0] == approx(-0.5, rel=1e-9)
    assert vd[-1] == approx(0.5, rel=1e-3)
    zero = params.first_crossing(grid, vd, 0.0, +1, 50e-9, 100e-9, "test")
    assert zero - 50e-9 == approx(2.674 * 3e-9, abs=0.05e-9)


def test_driver_response_holds_each_output_to_the_slew():
    time = np.arange(0, 200e-9, 10e-12)
    drive = np.where(time < 50e-9, -5e-6, 5e-6)
    grid, vd = params.driver_response(1e5, 6e-9, 9e-18, 3e-9, 20e6, time, drive, 10e-12)
    assert np.max(np.diff(vd)) / 10e-12 == approx(2 * 20e6, rel=1e-6)


FIT_START = {"drv_gain_ohm": 1e5, "dac_a": 5e-6}


def test_driver_fit_finds_poles_and_slew_of_a_slewing_step():
    table = step_table(6e-9, 1.4e-17, 4.4e-9, 30e6)
    start = dict(FIT_START, drv_a_s=4.8e-9, drv_b_s2=1.2e-17, drv_c_s=4.8e-9, drv_slew_vps=34e6)
    fitted, residual = params.fit_driver_step(table, start, step=50e-12)
    assert fitted["drv_slew_vps"] == approx(30e6, rel=0.03)
    assert residual < 0.3
    # the model's zero crossing lands within 0.1 ns of the step it was fitted to
    grid, vd = params.driver_response(1e5, fitted["drv_a_s"], fitted["drv_b_s2"], fitted["drv_c_s"],
                                      fitted["drv_slew_vps"], table["time"], table["i(vdacp)"], 50e-12)
    zero = params.first_crossing(grid, vd, 0.0, +1, 200e-9, 260e-9, "fit")
    truth = params.first_crossing(table["time"], table["v(dp)"] - table["v(dn)"], 0.0, +1,
                                  200e-9, 260e-9, "truth")
    assert abs(zero - truth) < 0.1e-9


def test_driver_fit_writes_no_slew_where_the_step_is_linear():
    table = step_table(6e-9, 1.4e-17, 4.4e-9, 0.0)
    start = dict(FIT_START, drv_a_s=4.8e-9, drv_b_s2=1.2e-17, drv_c_s=4.8e-9, drv_slew_vps=34e6)
    fitted, residual = params.fit_driver_step(table, start, step=50e-12)
    assert fitted["drv_slew_vps"] == 0.0
    assert residual < 0.3


def test_driver_fit_residual_of_a_bad_fit_is_large():
    table = step_table(6e-9, 1.4e-17, 4.4e-9, 30e6)
    start = dict(FIT_START, drv_a_s=12e-9, drv_b_s2=5.6e-17, drv_c_s=8.8e-9, drv_slew_vps=30e6)
    _, residual = params.fit_driver_step(table, start, step=50e-12, iterations=0)
    assert residual > 3


def test_parameter_file_comment_line_round_trip(tmp_path):
    values = {name: (1 if name in params.INTEGERS else 0.5) for name in params.NAMES}
    path = tmp_path / "model.params"
    params.write_params(path, values, "written by make model_case")
    lines = path.read_text().splitlines()
    assert lines[0] == "# written by make model_case"
    assert lines[1].split()[0] == params.NAMES[0]
    assert params.read_params(path) == values
    with pytest.raises(ParamsError):
        params.write_params(path, values, "two\nlines")


@pytest.mark.parametrize("text", ["vdd 1.8\n", "vdd one\n", "vdd 1.8 2\n"])
def test_parameter_file_reader_fails_on_a_short_or_garbled_file(tmp_path, text):
    path = tmp_path / "model.params"
    path.write_text(text)
    with pytest.raises(ParamsError):
        params.read_params(path)


def test_case_file_reads_with_its_comment_line():
    case = Path(__file__).resolve().parent / "cases" / "model_tt.params"
    lines = case.read_text().splitlines()
    assert lines[0].startswith("# ")
    assert params.read_params(case)["code"] in params.CODES


def test_sense_fit_recovers_the_poles_of_a_current_step():
    time = np.arange(0, 400e-9, 50e-12)
    current = np.where((time >= 100e-9) & (time < 300e-9), 1e-6, 0.0)
    grid, sense = params.driver_response(2e5, 2.6e-8, 4.2e-16, 6.1e-9, 0.0, time, current, 50e-12)
    table = {"time": grid, "i(vsstep)": current[:len(grid)], "v(sense_p)": 0.9 + sense / 2,
             "v(sense_n)": 0.9 - sense / 2}
    start = {"sns_gain_ohm": 2e5, "sns_a_s": 2.2e-8, "sns_b_s2": 5e-16, "sns_c_s": 5e-9}
    fitted, residual = params.fit_sense_step(table, start, step=50e-12)
    assert residual < 0.2
    assert fitted["sns_a_s"] == approx(2.6e-8, rel=0.05)
    assert fitted["sns_c_s"] == approx(6.1e-9, rel=0.1)
    _, residual = params.fit_sense_step(table, start, step=50e-12, iterations=0)
    assert residual > 1


def test_sense_fit_fails_without_a_step():
    time = np.arange(0, 100e-9, 50e-12)
    table = {"time": time, "i(vsstep)": np.zeros_like(time), "v(sense_p)": np.full_like(time, 0.9),
             "v(sense_n)": np.full_like(time, 0.9)}
    with pytest.raises(ParamsError):
        params.fit_sense_step(table, {"sns_gain_ohm": 2e5, "sns_a_s": 2e-8, "sns_b_s2": 4e-16,
                                      "sns_c_s": 6e-9})
