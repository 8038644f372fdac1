# ------------------------------------------------------------------------------
# test_agreement.py  --  known answers for the model against transistors
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import agreement  # noqa: E402
from measure import MeasureError  # noqa: E402

FS = 8e6


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def test_rms_known_answer():
    assert agreement.rms([3.0, -4.0]) == pytest.approx(math.sqrt(12.5))
    assert agreement.rms(0.02 * np.sin(2 * np.pi * np.arange(400) / 8)) == pytest.approx(
        0.02 / math.sqrt(2), rel=1e-9)
    with pytest.raises(MeasureError):
        agreement.rms([])


def test_level_error_has_the_model_over_the_transistors():
    assert agreement.level_error_db(0.02, 0.01) == pytest.approx(6.0206, abs=1e-4)
    assert agreement.level_error_db(0.01, 0.02) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        agreement.level_error_db(0.0, 0.01)
    with pytest.raises(MeasureError):
        agreement.level_error_db(0.01, -0.01)


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def write_wave(path, skip=100, clocks=8, kick=0.03):
    """A model wave on the nanosecond grid: sense holds 10 mV times the clock
    index, and a kick of kick starts 2 ns after each rising clock edge."""
    lines = []
    for step in range(skip * 125, (skip + clocks) * 125 + 2):
        clock, phase = divmod(step, 125)
        value = 0.01 * clock + (kick if phase >= 2 else 0.0)
        lines.append(f"{step + 0.1:.1f} {value:.6e} 1")
    path.write_text("\n".join(lines) + "\n")


def write_params(path, sample_s=1.2e-9, drop=False):
    lines = ["leg_ohm 50000", "dac_a 5e-06"]
    if not drop:
        lines.append(f"cmp_sample_s {sample_s}")
    path.write_text("\n".join(lines) + "\n")


def test_model_samples_read_the_held_value_before_the_kick(tmp_path):
    write_wave(tmp_path / "run.wave")
    write_params(tmp_path / "model.params")
    samples = agreement.model_samples(tmp_path / "run.wave", tmp_path / "model.params", FS, 100, 8)
    assert samples == pytest.approx(0.01 * np.arange(100, 108))
    # sampled 2.5 ns after the edge, the kick is in every sample
    write_params(tmp_path / "model.params", sample_s=2.5e-9)
    samples = agreement.model_samples(tmp_path / "run.wave", tmp_path / "model.params", FS, 100, 8)
    assert samples == pytest.approx(0.01 * np.arange(100, 108) + 0.03)


def test_model_samples_refuse_missing_or_garbled_input(tmp_path):
    write_params(tmp_path / "model.params")
    with pytest.raises(MeasureError):
        agreement.model_samples(tmp_path / "run.wave", tmp_path / "model.params", FS, 100, 8)
    write_wave(tmp_path / "run.wave")
    with pytest.raises(MeasureError):
        agreement.model_samples(tmp_path / "run.wave", tmp_path / "model.params", FS, 100, 9)
    with pytest.raises(MeasureError):
        agreement.model_samples(tmp_path / "run.wave", tmp_path / "model.params", FS, 90, 8)
    write_params(tmp_path / "model.params", drop=True)
    with pytest.raises(MeasureError, match="cmp_sample_s"):
        agreement.model_samples(tmp_path / "run.wave", tmp_path / "model.params", FS, 100, 8)
    write_params(tmp_path / "model.params")
    lines = (tmp_path / "run.wave").read_text().splitlines()
    lines[40] = "12540.1 nan-ish 1"
    (tmp_path / "run.wave").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        agreement.model_samples(tmp_path / "run.wave", tmp_path / "model.params", FS, 100, 8)
    lines[40] = "12540.1 0.01"
    (tmp_path / "run.wave").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        agreement.model_samples(tmp_path / "run.wave", tmp_path / "model.params", FS, 100, 8)


def test_transistor_samples_take_the_window_at_the_clock_edges():
    period = 1 / FS
    time = np.arange(0, 12 * period, 0.5e-9)
    clock = np.where(((time - 1e-9) % period) < period / 2, 1.8, 0.0)
    index = np.floor((time - 1.25e-9) / period)
    # 5 mV times the clock index, and a kick 1 ns after each edge
    phase = (time - 1e-9) % period
    kick = np.where((phase > 1.5e-9) & (phase < 60e-9), 0.05, 0.0)
    sense = 0.005 * index + kick
    table = {"time": time, "clkc": clock, "sense": sense}
    params = {"fs": FS, "vdd": 1.8, "tstart": 4 * period, "clocks": 6}
    samples = agreement.transistor_samples(table, params)
    assert samples == pytest.approx(0.005 * np.arange(3, 9), abs=1e-9)
    with pytest.raises(MeasureError):
        agreement.transistor_samples(table, dict(params, clocks=10))


# ------------------------------------------------------------------------------
# Decks and the long record
# ------------------------------------------------------------------------------

def test_with_tone_sets_both_tone_lines():
    lines = [".csparam  level_db  = -6", ".param    tone_hz   = 2.01e6",
             ".csparam  tone_hz   = 2.01e6", "vinp a 0 sin(0 1 {fin})"]
    changed = agreement.with_tone(lines, 2015625.0)
    assert changed[1] == ".param    tone_hz   = 2015625"
    assert changed[2] == ".csparam  tone_hz   = 2015625"
    assert changed[0] == lines[0] and changed[3] == lines[3]
    # the deck's own tone is kept as it is
    assert agreement.with_tone(lines, 2.01e6)[1] == ".param    tone_hz   = 2010000"
    with pytest.raises(MeasureError):
        agreement.with_tone(lines[:2], 2015625.0)


def test_long_table_gives_means_spreads_and_the_run():
    rows = []
    for tone, sqnr in ((2011718.75, 43.0), (2015625.0, 46.0), (2023437.5, 44.5)):
        rows.append({"tone_hz": tone, "sqnr_transistor_db": sqnr, "sqnr_model_db": sqnr + 1,
                     "ones_transistor": 0.5, "ones_model": 0.49, "rms_transistor_mv": 9.0,
                     "rms_model_mv": 9.5})
    text = agreement.long_table(rows, "build/long, commit abc")
    assert "run: build/long, commit abc" in text
    mean = next(line for line in text.splitlines() if line.split()[0] == "mean").split()
    spread = next(line for line in text.splitlines() if line.split()[0] == "spread").split()
    assert float(mean[1]) == pytest.approx(44.5)
    assert float(mean[2]) == pytest.approx(45.5)
    assert float(spread[1]) == pytest.approx(3.0)
    assert float(spread[3]) == pytest.approx(0.0)
    assert agreement.spread([46.0, 43.0]) == agreement.spread([43.0, 46.0]) == 3.0


def test_long_tones_sit_on_bins_with_the_third_harmonic_outside_the_channel():
    for bin_index in agreement.LONG_BINS:
        tone = bin_index * FS / agreement.LONG_CLOCKS
        assert 10e3 < tone - FS / 4 < 25e3
        assert abs(FS - 3 * tone - FS / 4) > 31.25e3
