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
    sense = [0.02, -0.02, 0.001, -0.03]
    aux = [0.0] * 4
    assert measure.wrong_decisions(sense, aux, [1, -1, -1, -1], 0.09, 2e-3) == (0, 3)
    assert measure.wrong_decisions(sense, aux, [-1, -1, -1, 1], 0.09, 2e-3) == (2, 3)
    assert measure.wrong_decisions(sense, aux, [1, 1, 1, -1], 0.09, 2e-3) == (1, 3)
    with pytest.raises(MeasureError):
        measure.wrong_decisions(sense, aux, [1, -1], 0.09, 2e-3)
    with pytest.raises(MeasureError):
        measure.wrong_decisions(sense, aux[:2], [1, -1, 1, 1], 0.09, 2e-3)


def test_wrong_decisions_use_the_signed_gain():
    # 3 mV against -50 mV of aux: at +0.089 the comparator sees -1.45 mV,
    # inside the margin; at -0.089 it sees +7.45 mV, and a 0 decision is wrong
    sense = [0.003, 0.02, -0.02, 0.01]
    aux = [-0.05, 0.0, 0.0, 0.0]
    decisions = [-1, 1, -1, 1]
    assert measure.wrong_decisions(sense, aux, decisions, 0.089, 2e-3) == (0, 3)
    assert measure.wrong_decisions(sense, aux, decisions, -0.089, 2e-3) == (1, 4)
    # 5 mV turned over by +0.12 x -0.1 V: the decision follows the sum
    assert measure.wrong_decisions([0.005, 0.02], [-0.1, 0.0], [-1, 1], 0.12, 2e-3) == (0, 2)
    assert measure.wrong_decisions([0.005, 0.02], [-0.1, 0.0], [1, 1], 0.12, 2e-3) == (1, 2)


def test_wrong_decisions_refuse_to_go_blind():
    # two of five clear the margin: fewer than half judged is an error
    sense = [0.02, -0.02, 0.001, -0.0015, 0.0005]
    with pytest.raises(MeasureError, match="only 2 of 5"):
        measure.wrong_decisions(sense, [0.0] * 5, [1, -1, 1, 1, 1], 0.09, 2e-3)
    # three of five is enough
    sense[2] = 0.004
    assert measure.wrong_decisions(sense, [0.0] * 5, [1, -1, 1, 1, 1], 0.09, 2e-3) == (0, 3)
    with pytest.raises(MeasureError):
        measure.wrong_decisions(sense, [0.0] * 5, [1, -1, 1, 1, 1], float("nan"), 2e-3)


def test_ramp_threshold_known_answer_and_refusals():
    inputs = np.linspace(-0.02, 0.02, 41)
    decisions = np.where(inputs > 0.0042, 1.0, -1.0)
    assert measure.ramp_threshold(inputs, decisions) == pytest.approx(0.0045, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.ramp_threshold(inputs, np.ones(41))
    with pytest.raises(MeasureError):
        measure.ramp_threshold(inputs, -decisions)
    # turns within a millivolt are chatter about one threshold; over it, an error
    fine = np.arange(-100, 100) * 1e-4
    chatter = np.where(fine > 0.00215, 1.0, -1.0)
    chatter[123] = -1.0
    assert measure.ramp_threshold(fine, chatter) == pytest.approx(0.00225, abs=1e-9)
    twice = decisions.copy()
    twice[5] = 1.0
    with pytest.raises(MeasureError):
        measure.ramp_threshold(inputs, twice)
    with pytest.raises(MeasureError):
        measure.ramp_threshold(inputs[::-1], decisions)
    with pytest.raises(MeasureError):
        measure.ramp_threshold(inputs[:10], decisions)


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

def write_run(folder, bits, sense, params_text=None, garble=False, flip=(), aux=0.0,
              gain=0.089, offset=0.0):
    """A run file whose comparator decides each clock on the sign of sense plus
    gain times aux, except at flip, with two replicas on a ramp whose
    thresholds give that gain and offset."""
    period = 1 / FS
    tstart = 100 * period
    step = 1e-9
    time = np.arange(0, tstart + (len(bits) + 1) * period + step, step)
    clock = np.floor((time - tstart) / period).astype(int)
    bit_wave = np.where(clock < 0, 0.0,
                        np.where(bits[np.clip(clock, 0, len(bits) - 1)] > 0, 1.8, 0.0))
    sense_wave = sense(time)
    aux_wave = np.broadcast_to(aux(time) if callable(aux) else aux, time.shape)

    # comparator clock 1 ns late, decision held until the next edge
    clkc_wave = np.where(((time - 1e-9) % period) < period / 2, 1.8, 0.0)
    edge_times = np.arange(1e-9, time[-1], period)
    edge_input = np.interp(edge_times, time, sense_wave + gain * aux_wave)
    decided = np.where(edge_input >= 0, 1.8, 0.0)
    for index in flip:
        decided[index] = 1.8 - decided[index]
    latest = np.clip(np.searchsorted(edge_times, time, side="right") - 1, 0, len(edge_times) - 1)
    comp_wave = decided[latest]

    # replicas on a +-25 mV ramp, clocked on the whole nanosecond
    ramp = -0.025 + 0.05 * time / time[-1]
    replica_clock = np.where((time % period) < period / 2, 1.8, 0.0)
    replica_edges = np.arange(0, time[-1], period)
    replica_input = np.interp(replica_edges, time, ramp)
    replica_latest = np.clip(np.searchsorted(replica_edges, time, side="right") - 1, 0,
                             len(replica_edges) - 1)
    replica = {}
    for name, shift in (("q_pos", 0.1), ("q_neg", -0.1)):
        decided_replica = np.where(replica_input + gain * shift - offset > 0, 1.8, 0.0)
        replica[name] = decided_replica[replica_latest]

    lines = ["time bit sense comp clkc aux clkc_rep rep_in q_pos q_neg"]
    lines += [f"{t:.9e} {b:.6e} {s:.6e} {c:.3f} {k:.3f} {a:.5f} {r:.3f} {i:.7e} {p:.3f} {n:.3f}"
              for t, b, s, c, k, a, r, i, p, n
              in zip(time, bit_wave, sense_wave, comp_wave, clkc_wave, aux_wave,
                     replica_clock, ramp, replica["q_pos"], replica["q_neg"])]
    if garble:
        lines[len(lines) // 2] = "1.0e-6 nan-ish 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0"
    (folder / "modulator.txt").write_text("\n".join(lines) + "\n")
    if params_text is None:
        params_text = (f"fs {FS}\nfin {FIN}\nvdd 1.8\ntstart {tstart}\n"
                       f"clocks {len(bits)}\ndelay 5e-9\nrep_aux 0.1\n")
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
    figures = measure.modulator_short(tmp_path)
    assert figures["wrong_decisions"] == 2
    assert figures["decisions"] == 200
    assert figures["decisions_judged"] == 200
    # edge 150 sits at 3 mV, judged; at 1.5 mV it is inside the margin
    write_run(tmp_path, bits, alternating_sense, flip=(150,))
    assert measure.modulator_short(tmp_path)["wrong_decisions"] == 1
    write_run(tmp_path, bits, lambda t: 0.5 * alternating_sense(t), flip=(150,))
    figures = measure.modulator_short(tmp_path)
    assert figures["wrong_decisions"] == 0
    assert figures["decisions_judged"] == 198
    # edge 50 is before the retained window
    write_run(tmp_path, bits, alternating_sense, flip=(50,))
    assert measure.modulator_short(tmp_path)["wrong_decisions"] == 0


def test_modulator_measures_the_gain_from_its_replicas(tmp_path):
    bits = first_order_bits(0.5, 200)
    for gain in (0.089, -0.06):
        write_run(tmp_path, bits, alternating_sense, gain=gain, offset=0.003)
        # a ramp step is 0.05 V over 301 clocks, 0.17 mV, about 1 mV/V of gain
        assert measure.modulator_short(tmp_path)["aux_gain"] == pytest.approx(gain, abs=2e-3)


def test_wrong_decisions_follow_the_dc_loop_shift(tmp_path):
    bits = first_order_bits(0.5, 200)

    # aux against sense: 20 mV + 0.089 x -0.3 V = -6.7 mV, so the comparator's
    # decisions go against the sign of sense alone and are right
    def aux(time):
        return -15 * alternating_sense(time)

    write_run(tmp_path, bits, alternating_sense, aux=aux)
    figures = measure.modulator_short(tmp_path)
    assert figures["wrong_decisions"] == 0
    assert figures["aux_gain"] == pytest.approx(0.089, abs=2e-3)
    write_run(tmp_path, bits, alternating_sense, aux=aux, flip=(120,))
    assert measure.modulator_short(tmp_path)["wrong_decisions"] == 1

    # the same run with the replicas' columns exchanged reads the gain's sign
    # turned over, and every judged decision is then wrong
    write_run(tmp_path, bits, alternating_sense, aux=aux)
    lines = (tmp_path / "modulator.txt").read_text().splitlines()
    lines[0] = lines[0].replace("q_pos q_neg", "q_neg q_pos")
    (tmp_path / "modulator.txt").write_text("\n".join(lines) + "\n")
    figures = measure.modulator_short(tmp_path)
    assert figures["aux_gain"] == pytest.approx(-0.089, abs=2e-3)
    assert figures["wrong_decisions"] == figures["decisions_judged"] == 200


def test_modulator_run_with_too_few_clear_decisions_fails(tmp_path):
    bits = first_order_bits(0.5, 200)
    write_run(tmp_path, bits, lambda t: 0.05 * alternating_sense(t))
    with pytest.raises(MeasureError, match="decisions clear"):
        measure.modulator_short(tmp_path)


def test_modulator_run_without_a_replica_turnover_fails(tmp_path):
    bits = first_order_bits(0.5, 200)
    # an offset past the ramp's 25 mV leaves one replica deciding 0 throughout
    write_run(tmp_path, bits, alternating_sense, offset=0.03)
    with pytest.raises(MeasureError, match="ramp decisions do not turn"):
        measure.modulator_short(tmp_path)
    write_run(tmp_path, bits, alternating_sense)
    text = (tmp_path / "modulator.txt").read_text().replace(" q_neg", " other", 1)
    (tmp_path / "modulator.txt").write_text(text)
    with pytest.raises(MeasureError, match="q_neg"):
        measure.modulator_short(tmp_path)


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


# ------------------------------------------------------------------------------
# Sense residue after a DAC swap
# ------------------------------------------------------------------------------

SWAPS = (1.129e-6, 1.629e-6)


def swap_waves(late_share, peak=0.07, bias=0.02, swaps=SWAPS, drop_falling=False):
    """DAC drive rising at swaps[0] and falling at swaps[1], comparator clock
    rising 1 ns after each whole clock, and a sense step that peaks at peak
    40 ns after each swap and holds late_share of it at the next sample, with
    a direction-free bump of bias on every swap."""
    period = 1 / FS
    time = np.arange(0, 2.9e-6, 0.2e-9)
    drive = np.where((time >= swaps[0]) & ((time < swaps[1]) | drop_falling), 1.8, 0.0)
    clock = np.where(((time - 1e-9) % period) < period / 2, 1.8, 0.0)
    sample_delay = np.ceil((swaps[0] - 1e-9) / period) * period + 1e-9 - swaps[0]
    sense = np.zeros(time.size)
    for swap, direction in zip(swaps, (1, -1)):
        offset = time - swap
        after = offset >= 0
        shape = np.where(after, (offset / 40e-9) * np.exp(1 - offset / 40e-9), 0.0)
        # a tail that rises to late_share of the peak by the sample
        tail = np.where(after, late_share * np.clip(offset / sample_delay, 0, 1) ** 4, 0.0)
        window = (offset >= 0) & (offset < 0.45e-6)
        sense += np.where(window, direction * peak * (shape + tail) + bias * shape, 0.0)
    return time, sense, drive, clock


def test_swap_residue_known_answer():
    time, sense, drive, clock = swap_waves(0.04)
    share, peak, late, bias = measure.swap_residue(time, sense, drive, clock, 1.8, 1 / FS)
    # the step's own shape has decayed to exp(-2) of its peak by the sample
    period = 1 / FS
    sample_delay = np.ceil((SWAPS[0] - 1e-9) / period) * period + 1e-9 - SWAPS[0]
    expected_late = 0.07 * (0.04 + sample_delay / 40e-9 * np.exp(1 - sample_delay / 40e-9))
    assert late == pytest.approx(expected_late, rel=1e-3)
    assert peak == pytest.approx(0.07, rel=1e-3)
    assert share == pytest.approx(expected_late / 0.07, rel=2e-3)
    # the direction-free bump is reported apart and does not reach the share
    # (the grid puts the clock's crossing up to 0.2 ns off the whole nanosecond)
    assert bias == pytest.approx(0.02 * sample_delay / 40e-9 * np.exp(1 - sample_delay / 40e-9),
                                 rel=1e-2)
    time, sense, drive, clock = swap_waves(0.04, bias=0.0)
    assert measure.swap_residue(time, sense, drive, clock, 1.8, 1 / FS)[0] == pytest.approx(share,
                                                                                           rel=2e-3)


def test_swap_residue_reads_a_negative_step():
    time, sense, drive, clock = swap_waves(0.04, peak=-0.05)
    share, peak, late, _ = measure.swap_residue(time, sense, drive, clock, 1.8, 1 / FS)
    assert peak == pytest.approx(0.05, rel=1e-3)
    assert late < 0
    time, sense, drive, clock = swap_waves(0.04, peak=0.05)
    assert measure.swap_residue(time, sense, drive, clock, 1.8, 1 / FS)[0] == pytest.approx(share,
                                                                                           rel=2e-3)


def test_swap_residue_refuses_missing_swaps():
    time, sense, drive, clock = swap_waves(0.04, drop_falling=True)
    with pytest.raises(MeasureError):
        measure.swap_residue(time, sense, drive, clock, 1.8, 1 / FS)
    time, sense, drive, clock = swap_waves(0.04)
    # a comparator clock at a third of the rate leaves no sample one clock on
    with pytest.raises(MeasureError):
        measure.swap_residue(time, sense, drive, np.where(((time - 1e-9) % (3 / FS)) < 0.5 / FS,
                                                          1.8, 0.0), 1.8, 1 / FS)


def write_swaps(folder, shares, params_text=None, drop=None, turn_at=None):
    for sign, share in zip(("1", "-1"), shares):
        time, sense, drive, clock = swap_waves(share)
        # decisions held at one, or turned to zero from turn_at on
        comp = np.where((turn_at is not None) & (time >= (turn_at or 0)), 0.0, 1.8)
        names = ["sense", "d", "clkc", "comp"]
        lines = [" ".join(["time"] + [name if name != drop else "other" for name in names])]
        lines += [f"{t:.9e} {s:.6e} {d:.3f} {c:.3f} {q:.2f}"
                  for t, s, d, c, q in zip(time, sense, drive, clock, comp)]
        (folder / f"spike_{sign}.txt").write_text("\n".join(lines) + "\n")
    if params_text is None:
        params_text = f"fs {FS}\nvdd 1.8\nresidual_pct 1.25\n"
    (folder / "spike.params").write_text(params_text)


def test_spike_residue_takes_the_worse_residual_in_either_order(tmp_path):
    write_swaps(tmp_path, (0.08, 0.02))
    figures = measure.spike_residue(tmp_path)
    worse = figures["residue_positive_pct"]
    assert worse > figures["residue_negative_pct"] + 5
    assert figures["residue_pct"] == pytest.approx(worse)
    write_swaps(tmp_path, (0.02, 0.08))
    figures = measure.spike_residue(tmp_path)
    assert figures["residue_pct"] == pytest.approx(figures["residue_negative_pct"])
    assert figures["residue_pct"] == pytest.approx(worse)


def test_spike_residue_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.spike_residue(tmp_path)
    write_swaps(tmp_path, (0.04, 0.04))
    (tmp_path / "spike_-1.txt").unlink()
    with pytest.raises(MeasureError):
        measure.spike_residue(tmp_path)
    write_swaps(tmp_path, (0.04, 0.04), drop="clkc")
    with pytest.raises(MeasureError, match="clkc"):
        measure.spike_residue(tmp_path)
    write_swaps(tmp_path, (0.04, 0.04), drop="comp")
    with pytest.raises(MeasureError, match="comp"):
        measure.spike_residue(tmp_path)
    # a decision that turns over lets the comparator's kick follow the swap
    write_swaps(tmp_path, (0.04, 0.04), turn_at=1.7e-6)
    with pytest.raises(MeasureError, match="decisions change"):
        measure.spike_residue(tmp_path)
    write_swaps(tmp_path, (0.04, 0.04), params_text="fs 8e6\nvdd 1.8\n")
    with pytest.raises(MeasureError):
        measure.spike_residue(tmp_path)
    write_swaps(tmp_path, (0.04, 0.04))
    text = (tmp_path / "spike_1.txt").read_text().splitlines()
    text[500] = "1.0e-7 0.01 garbled 0.0 1.8"
    (tmp_path / "spike_1.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        measure.spike_residue(tmp_path)
