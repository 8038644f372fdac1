# ------------------------------------------------------------------------------
# test_measure.py  --  known answers for the bench measurements
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

FS = 8e6
FIN = 2.01e6
SINC = float(np.sinc(FIN / FS))


def first_order_bits(amplitude, count, fin=FIN):
    """Band-pass first-order style bitstream: a quantised sine with error feedback at fs/4."""
    index = np.arange(count)
    signal = amplitude * np.sin(2 * np.pi * fin / FS * index + 0.3) / SINC
    bits = np.empty(count)
    error = np.zeros(count + 2)
    for k in range(count):
        # adding the error of two clocks back gives NTF = 1 + z^-2, a zero at fs/4
        value = signal[k] + error[k]
        bits[k] = 1.0 if value >= 0 else -1.0
        error[k + 2] = bits[k] - value
    return bits


# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------

def test_tone_of_pure_sine_is_referred_through_sinc():
    index = np.arange(200)
    samples = 0.5 * np.sin(2 * np.pi * FIN / FS * index + 1.0)
    expected = 20 * math.log10(0.5 * SINC)
    assert measure.tone_dbfs(samples, FIN, FS) == pytest.approx(expected, abs=0.05)


def test_tone_of_bitstream_reads_its_input_level():
    bits = first_order_bits(0.5, 200)
    assert set(np.unique(bits)) == {-1.0, 1.0}
    assert measure.tone_dbfs(bits, FIN, FS) == pytest.approx(-6.02, abs=0.5)


def test_tone_tells_half_from_full_amplitude():
    full = measure.tone_dbfs(first_order_bits(0.5, 200), FIN, FS)
    half = measure.tone_dbfs(first_order_bits(0.25, 200), FIN, FS)
    assert full - half == pytest.approx(6.02, abs=0.8)


def test_tone_rejects_short_or_bad_input():
    with pytest.raises(MeasureError):
        measure.tone_dbfs(np.ones(4), FIN, FS)
    with pytest.raises(MeasureError):
        measure.tone_dbfs(np.ones(200), 5e6, FS)


# ------------------------------------------------------------------------------
# Peak and words
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# SQNR
# ------------------------------------------------------------------------------

COUNT = 2048
TONE_BIN = 515
FC = FS / 4


def two_tones(second_bin, second_amplitude):
    index = np.arange(COUNT)
    return (np.sin(2 * np.pi * TONE_BIN * index / COUNT + 0.4)
            + second_amplitude * np.sin(2 * np.pi * second_bin * index / COUNT))


def test_sqnr_known_answer_from_a_second_tone():
    fin = TONE_BIN * FS / COUNT
    # a second tone 40 dB down, in band, reads as the noise
    assert measure.sqnr_db(two_tones(519, 0.01), fin, FS, FC, 31.25e3) == pytest.approx(40, abs=0.01)
    # at half the amplitude it reads 6 dB better
    assert measure.sqnr_db(two_tones(519, 0.005), fin, FS, FC, 31.25e3) == pytest.approx(46.02, abs=0.01)


def test_sqnr_ignores_what_lies_outside_the_band():
    fin = TONE_BIN * FS / COUNT
    # bin 530 is 70 kHz above fc, outside fc +- 31.25 kHz
    signal = two_tones(530, 0.3) + 0.001 * np.sin(2 * np.pi * 505 * np.arange(COUNT) / COUNT)
    assert measure.sqnr_db(signal, fin, FS, FC, 31.25e3) == pytest.approx(60, abs=0.05)


def test_sqnr_refuses_a_tone_off_its_bin_or_out_of_band():
    with pytest.raises(MeasureError):
        measure.sqnr_db(two_tones(519, 0.01), 2.01e6, FS, FC, 31.25e3)
    with pytest.raises(MeasureError):
        measure.sqnr_db(two_tones(519, 0.01), 540 * FS / COUNT, FS, FC, 31.25e3)
    with pytest.raises(MeasureError):
        measure.sqnr_db(np.ones(10), TONE_BIN * FS / COUNT, FS, FC, 31.25e3)


def test_wrong_decisions_counts_either_sign():
    sense = [0.02, -0.02, 0.004, -0.03]
    assert measure.wrong_decisions(sense, [1, -1, -1, -1], 5e-3) == 0
    assert measure.wrong_decisions(sense, [-1, -1, -1, 1], 5e-3) == 2
    assert measure.wrong_decisions(sense, [1, 1, 1, -1], 5e-3) == 1
    with pytest.raises(MeasureError):
        measure.wrong_decisions(sense, [1, -1], 5e-3)


def test_peak_takes_the_larger_magnitude_in_either_order():
    assert measure.peak_abs([0.1, -0.3]) == pytest.approx(0.3)
    assert measure.peak_abs([-0.3, 0.1]) == pytest.approx(0.3)
    assert measure.peak_abs([0.25, -0.05]) == pytest.approx(0.25)
    assert measure.peak_abs([-0.05, 0.25]) == pytest.approx(0.25)


def test_peak_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.peak_abs([])


def test_signed_word_known_answers():
    assert measure.signed_word([-1, 1, 1, 1]) == 7
    assert measure.signed_word([1, 1, 1, 1]) == -1
    assert measure.signed_word([1, -1, -1, -1]) == -8
    assert measure.signed_word([-1, -1, 1, -1]) == 2
    with pytest.raises(MeasureError):
        measure.signed_word([])
    with pytest.raises(MeasureError):
        measure.signed_word([1, 0.5])


def test_logic_levels_refuse_a_mid_rail_sample():
    assert list(measure.logic_levels([0.05, 1.75], 1.8)) == [-1.0, 1.0]
    with pytest.raises(MeasureError):
        measure.logic_levels([0.05, 0.9], 1.8)


# ------------------------------------------------------------------------------
# Whole modulator run
# ------------------------------------------------------------------------------

def write_run(folder, bits, sense, params_text=None, garble=False, flip=(), aux=0.0):
    """A run file whose comparator decides each clock on the sign of sense, except at flip."""
    period = 1 / FS
    tstart = 100 * period
    step = 1e-9
    time = np.arange(0, tstart + (len(bits) + 1) * period + step, step)
    clock = np.floor((time - tstart) / period).astype(int)
    bit_wave = np.where(clock < 0, 0.0,
                        np.where(bits[np.clip(clock, 0, len(bits) - 1)] > 0, 1.8, 0.0))
    sense_wave = sense(time)

    # comparator clock 1 ns late, decision held until the next edge
    clkc_wave = np.where(((time - 1e-9) % period) < period / 2, 1.8, 0.0)
    edge_times = np.arange(1e-9, time[-1], period)
    edge_sense = np.interp(edge_times, time, sense_wave)
    decided = np.where(edge_sense >= 0, 1.8, 0.0)
    for index in flip:
        decided[index] = 1.8 - decided[index]
    latest = np.clip(np.searchsorted(edge_times, time, side="right") - 1, 0, len(edge_times) - 1)
    comp_wave = decided[latest]

    lines = ["time bit sense comp clkc aux"]
    lines += [f"{t:.9e} {b:.6e} {s:.6e} {c:.3f} {k:.3f} {aux:.4f}"
              for t, b, s, c, k in zip(time, bit_wave, sense_wave, comp_wave, clkc_wave)]
    if garble:
        lines[len(lines) // 2] = "1.0e-6 nan-ish 0.0 0.0 0.0 0.0"
    (folder / "modulator.txt").write_text("\n".join(lines) + "\n")
    if params_text is None:
        params_text = (f"fs {FS}\nfin {FIN}\nvdd 1.8\ntstart {tstart}\n"
                       f"clocks {len(bits)}\ndelay 5e-9\n")
    (folder / "modulator.params").write_text(params_text)


def test_modulator_run_known_answer(tmp_path):
    bits = first_order_bits(0.5, 200)
    write_run(tmp_path, bits, lambda t: np.where(t > 20e-6, -0.042, 0.01))
    figures = measure.modulator_short(tmp_path)
    assert figures["tone_dbfs"] == pytest.approx(measure.tone_dbfs(bits, FIN, FS), abs=1e-6)
    assert figures["sense_peak_v"] == pytest.approx(0.042)
    assert figures["wrong_decisions"] == 0
    assert figures["ones_share"] == pytest.approx(np.mean(bits > 0))


def alternating_sense(time):
    """+-20 mV, changing sign every clock, with two small samples of 3 mV."""
    clock = np.floor(time * FS).astype(int)
    level = np.where(clock % 2 == 0, 0.02, -0.02)
    return np.where((clock == 150) | (clock == 151), 0.15 * level, level)


def test_modulator_counts_wrong_decisions_over_the_margin(tmp_path):
    bits = first_order_bits(0.5, 200)
    # edges 120 and 130 are inside the window and clear of the margin
    write_run(tmp_path, bits, alternating_sense, flip=(120, 130))
    assert measure.modulator_short(tmp_path)["wrong_decisions"] == 2
    # edge 150 sits at 3 mV, inside the margin, so it is not counted
    write_run(tmp_path, bits, alternating_sense, flip=(150,))
    assert measure.modulator_short(tmp_path)["wrong_decisions"] == 0
    # edge 50 is before the retained window
    write_run(tmp_path, bits, alternating_sense, flip=(50,))
    assert measure.modulator_short(tmp_path)["wrong_decisions"] == 0


def test_wrong_decisions_allow_for_the_dc_loop_shift(tmp_path):
    bits = first_order_bits(0.5, 200)
    # 20 mV against a margin of 5 mV + 0.12 x 0.1 V = 17 mV: still wrong
    write_run(tmp_path, bits, alternating_sense, flip=(120,), aux=0.1)
    assert measure.modulator_short(tmp_path)["wrong_decisions"] == 1
    # with 0.15 V on aux the margin is 23 mV, either sign of aux
    write_run(tmp_path, bits, alternating_sense, flip=(120,), aux=0.15)
    assert measure.modulator_short(tmp_path)["wrong_decisions"] == 0
    write_run(tmp_path, bits, alternating_sense, flip=(120,), aux=-0.15)
    assert measure.modulator_short(tmp_path)["wrong_decisions"] == 0


def test_modulator_run_ignores_sense_before_the_window(tmp_path):
    bits = first_order_bits(0.5, 200)
    write_run(tmp_path, bits, lambda t: np.where(t < 5e-6, 0.5, 0.02))
    assert measure.modulator_short(tmp_path)["sense_peak_v"] == pytest.approx(0.02)


def test_modulator_run_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.modulator_short(tmp_path)
    bits = first_order_bits(0.5, 200)
    write_run(tmp_path, bits, lambda t: 0.01 + 0 * t, garble=True)
    with pytest.raises(MeasureError):
        measure.modulator_short(tmp_path)
    write_run(tmp_path, bits, lambda t: 0.01 + 0 * t, params_text="fs 8e6\n")
    with pytest.raises(MeasureError):
        measure.modulator_short(tmp_path)
    write_run(tmp_path, bits, lambda t: 0.01 + 0 * t)
    text = (tmp_path / "modulator.txt").read_text().replace(" aux", " other", 1)
    (tmp_path / "modulator.txt").write_text(text)
    with pytest.raises(MeasureError):
        measure.modulator_short(tmp_path)


def test_long_run_needs_its_tone_on_a_bin(tmp_path):
    bits = first_order_bits(0.5, 200)
    write_run(tmp_path, bits, lambda t: 0.01 + 0 * t)
    with pytest.raises(MeasureError, match="not on an FFT bin"):
        measure.modulator_long(tmp_path)


def test_command_line_fails_without_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["modulator"]) == 2
    assert measure.main(["modulator", "/nonexistent/run"]) == 1


# ------------------------------------------------------------------------------
# Start from rest against an offset
# ------------------------------------------------------------------------------

def write_offset_runs(folder, positive, negative, params_text=None):
    period = 1 / FS
    tstart = 100 * period
    time = np.arange(0, tstart + (len(positive) + 1) * period + 1e-9, 1e-9)
    clock = np.clip(np.floor((time - tstart) / period).astype(int), 0, len(positive) - 1)
    for sign, bits in (("1", positive), ("-1", negative)):
        wave = np.where(np.asarray(bits)[clock] > 0, 1.8, 0.0)
        lines = ["time bit"] + [f"{t:.9e} {v:.3f}" for t, v in zip(time, wave)]
        (folder / f"offset_{sign}.txt").write_text("\n".join(lines) + "\n")
    if params_text is None:
        params_text = f"fs {FS}\nvdd 1.8\ntstart {tstart}\nclocks {len(positive)}\ndelay 5e-9\n"
    (folder / "offset.params").write_text(params_text)


def test_bit_changes_and_longest_run_known_answers():
    bits = [1, 1, -1, -1, -1, 1, -1, -1, -1, -1]
    assert measure.bit_changes(bits) == 3
    assert measure.longest_run(bits) == 4
    assert measure.longest_run([1] * 7) == 7
    assert measure.bit_changes([1] * 7) == 0


def test_offset_start_takes_the_worse_sign_in_either_order(tmp_path):
    alive = [1, 1, -1, -1] * 25
    stuck = [1] * 60 + [1, -1] * 20
    write_offset_runs(tmp_path, alive, stuck)
    figures = measure.offset_start(tmp_path)
    assert figures["changes_positive"] == 49
    assert figures["changes_negative"] == 39
    assert figures["longest_run_negative"] == 61
    assert figures["changes_min"] == 39
    write_offset_runs(tmp_path, stuck, alive)
    assert measure.offset_start(tmp_path)["changes_min"] == 39
    assert measure.offset_start(tmp_path)["ones_share_positive"] == pytest.approx(0.8)


def test_offset_start_missing_or_garbled_input_fails(tmp_path):
    alive = [1, 1, -1, -1] * 25
    with pytest.raises(MeasureError):
        measure.offset_start(tmp_path)
    write_offset_runs(tmp_path, alive, alive)
    (tmp_path / "offset_-1.txt").unlink()
    with pytest.raises(MeasureError):
        measure.offset_start(tmp_path)
    write_offset_runs(tmp_path, alive, alive, params_text="fs 8e6\nvdd 1.8\n")
    with pytest.raises(MeasureError):
        measure.offset_start(tmp_path)


# ------------------------------------------------------------------------------
# Test-mode run
# ------------------------------------------------------------------------------

def steps_waves(step, bias, directions=(-1, 1, -1, 1, -1, 1, -1, 1)):
    """DAC drive, comparator clock and a sense output that steps by step times
    the edge direction, plus bias, at the sample after each DAC edge."""
    period = 1 / FS
    time = np.arange(0, (4 * len(directions) + 8) * period, 1e-9)
    clock = np.where((time % period) < period / 2, 1.8, 0.0)
    level = 0 if directions[0] > 0 else 1
    drive = np.full(time.size, 1.8 * level)
    sense = np.zeros(time.size)
    for index, direction in enumerate(directions):
        # DAC edge at a falling clock edge, sampled half a clock later
        start = (4 * index + 2.5) * period
        level += direction
        drive[time >= start] = 1.8 * level
        sense[time >= start] = direction * step + bias
    return time, sense, drive, clock


def test_edge_steps_separate_step_from_bias():
    time, sense, drive, clock = steps_waves(0.08, 0.03)
    step, bias = measure.edge_steps(time, sense, drive, clock, 1.8, 8)
    assert step == pytest.approx(0.08, abs=1e-4)
    assert bias == pytest.approx(0.03, abs=1e-4)
    time, sense, drive, clock = steps_waves(-0.05, -0.02)
    step, bias = measure.edge_steps(time, sense, drive, clock, 1.8, 8)
    assert step == pytest.approx(-0.05, abs=1e-4)
    assert bias == pytest.approx(-0.02, abs=1e-4)


def test_edge_steps_refuse_unequal_or_missing_edges():
    time, sense, drive, clock = steps_waves(0.08, 0.03, directions=(1, -1, 1))
    with pytest.raises(MeasureError):
        measure.edge_steps(time, sense, drive, clock, 1.8, 3)
    with pytest.raises(MeasureError):
        measure.edge_steps(time, sense, drive, clock, 1.8, 8)


def write_levels(folder, above1, above0, sum1, sum0, valid=(1, 1), done=(1, 1),
                 edges=(8, 8), drop=None):
    lines = ["vdd 1.8"]
    values = {"above1": above1, "above0": above0, "valid1": valid[0], "valid0": valid[1],
              "done1": done[0], "done0": done[1]}
    for part, total, count in ((1, sum1, edges[0]), (0, sum0, edges[1])):
        word = total & 0xFF
        for bit in range(8):
            values[f"sa{part}_{bit}"] = (word >> bit) & 1
        for bit in range(4):
            values[f"ea{part}_{bit}"] = (count >> bit) & 1
    for name, value in values.items():
        if name != drop:
            lines.append(f"{name} {1.8 * value:.4f}")
    (folder / "testmode.levels").write_text("\n".join(lines) + "\n")
    time, above, drive, clock = steps_waves(-0.08, 0.03)
    _, below, _, _ = steps_waves(0.1, 0.05)
    lines = ["time sense_above sense_below d_above d_below clkc_above clkc_below"]
    lines += [f"{t:.9e} {a:.5f} {b:.5f} {d:.2f} {d:.2f} {c:.2f} {c:.2f}"
              for t, a, b, d, c in zip(time, above, below, drive, clock)]
    (folder / "testmode.txt").write_text("\n".join(lines) + "\n")


def test_testmode_both_signs_right(tmp_path):
    write_levels(tmp_path, above1=1, above0=0, sum1=-6, sum0=8)
    figures = measure.testmode(tmp_path)
    steps = {name: figures.pop(name) for name in ("step_above_mv", "step_below_mv", "bias_mv")}
    assert figures == {"sum_above": -6, "sum_below": 8, "edges_above": 8, "edges_below": 8,
                       "right_signs": 2, "worst_share": 0.75}
    assert steps["step_above_mv"] == pytest.approx(-80, abs=0.1)
    assert steps["step_below_mv"] == pytest.approx(100, abs=0.1)
    assert steps["bias_mv"] == pytest.approx(40, abs=0.1)


def test_testmode_swapped_signs_score_zero(tmp_path):
    write_levels(tmp_path, above1=0, above0=1, sum1=6, sum0=-4)
    figures = measure.testmode(tmp_path)
    assert figures["right_signs"] == 0
    assert figures["worst_share"] == -0.75


def test_testmode_worst_share_in_either_order(tmp_path):
    write_levels(tmp_path, above1=1, above0=0, sum1=-8, sum0=4)
    assert measure.testmode(tmp_path)["worst_share"] == 0.5
    write_levels(tmp_path, above1=1, above0=0, sum1=-4, sum0=8)
    assert measure.testmode(tmp_path)["worst_share"] == 0.5


def test_testmode_one_wrong_part_in_either_order(tmp_path):
    write_levels(tmp_path, above1=1, above0=1, sum1=-6, sum0=-4)
    assert measure.testmode(tmp_path)["right_signs"] == 1
    write_levels(tmp_path, above1=0, above0=0, sum1=4, sum0=6)
    assert measure.testmode(tmp_path)["right_signs"] == 1


def test_testmode_no_decision_is_not_a_right_sign(tmp_path):
    # a stuck comparator sums to zero and the correlator withholds its decision
    write_levels(tmp_path, above1=0, above0=0, sum1=0, sum0=6, valid=(0, 1))
    figures = measure.testmode(tmp_path)
    assert figures["right_signs"] == 1
    assert figures["worst_share"] == 0


def test_testmode_unfinished_or_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.testmode(tmp_path)
    write_levels(tmp_path, above1=1, above0=0, sum1=-6, sum0=5, done=(1, 0))
    with pytest.raises(MeasureError):
        measure.testmode(tmp_path)
    write_levels(tmp_path, above1=1, above0=0, sum1=-6, sum0=5, drop="ea0_3")
    with pytest.raises(MeasureError):
        measure.testmode(tmp_path)
    write_levels(tmp_path, above1=1, above0=0, sum1=-6, sum0=5, edges=(8, 0))
    with pytest.raises(MeasureError):
        measure.testmode(tmp_path)
    write_levels(tmp_path, above1=1, above0=0, sum1=-6, sum0=5)
    (tmp_path / "testmode.txt").unlink()
    with pytest.raises(MeasureError):
        measure.testmode(tmp_path)
    (tmp_path / "testmode.levels").write_text("vdd 1.8\nabove1 high\n")
    with pytest.raises(MeasureError):
        measure.testmode(tmp_path)
