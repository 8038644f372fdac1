# ------------------------------------------------------------------------------
# test_model.py  --  model measurements and agreement figure
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import agreement  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402


# ------------------------------------------------------------------------------
# Parameters and stimulus
# ------------------------------------------------------------------------------

def test_fullscale_is_dac_current_through_both_legs():
    params = {"leg_ohm": 50e3, "dac_a": -5e-6}
    assert model.fullscale_v(params) == pytest.approx(0.5)


def test_bin_frequency_lands_on_a_bin():
    fin = model.bin_frequency(2.01e6, 65536)
    assert fin * 65536 / model.FS == pytest.approx(round(fin * 65536 / model.FS))
    assert abs(fin - 2.01e6) <= model.FS / 65536 / 2


def test_params_read(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("leg_ohm 50000\ndac_a 5e-06\n\nsns_gain_ohm -2.1e5\n")
    params = model.read_params(path)
    assert params["sns_gain_ohm"] == -2.1e5


@pytest.mark.parametrize("text", ["leg_ohm 50000\ndac_a five\n", "leg_ohm 50000\ndac_a\n",
                                  "leg_ohm 50000\n", "leg_ohm 50000\ndac_a nan\n"])
def test_params_garbled_or_missing_fail(tmp_path, text):
    path = tmp_path / "model.params"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model.read_params(path)


def test_params_absent_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_params(tmp_path / "none.params")


# ------------------------------------------------------------------------------
# Bitstream and spectrum
# ------------------------------------------------------------------------------

def test_bits_read(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0110\n")
    assert list(model.read_bits(path)) == [-1, 1, 1, -1]


@pytest.mark.parametrize("text", ["", "01x1\n", "0 1\n"])
def test_bits_garbled_fail(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model.read_bits(path)


def test_spectrum_reads_full_scale_tone_at_zero_dbfs():
    count = 4096
    fin = model.bin_frequency(2.01e6, count)
    wave = np.sin(2 * np.pi * fin / model.FS * np.arange(count))
    frequency, level = model.spectrum_dbfs(wave)
    peak = np.argmax(level)
    assert frequency[peak] == pytest.approx(fin)
    assert level[peak] == pytest.approx(0, abs=0.05)
    frequency, level = model.spectrum_dbfs(0.5 * wave)
    assert level.max() == pytest.approx(-6.02, abs=0.05)


def test_peak_parsed_and_missing_fails():
    assert model.parse_peak("x 1\npeak_v 3.5e-02\n") == pytest.approx(0.035)
    with pytest.raises(MeasureError):
        model.parse_peak("peak 0.03\n")


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

def test_stable_needs_both_swing_and_sqnr():
    assert model.is_stable(0.59, 36.0, 45.0)
    assert not model.is_stable(0.61, 44.0, 45.0)
    assert not model.is_stable(0.1, 34.9, 45.0)


def test_largest_stable_level_in_both_orders():
    assert model.largest_stable([-1.0, -2.0, -3.0], [False, True, True]) == -2.0
    assert model.largest_stable([-3.0, -2.0, -1.0], [True, True, False]) == -2.0
    assert model.largest_stable([-1.0, -2.0], [False, False]) is None
    with pytest.raises(MeasureError):
        model.largest_stable([-1.0], [True, False])


def test_sweep_stops_at_first_stable_level_from_the_top():
    calls = []

    def run_at(level):
        calls.append(level)
        count = 16384
        fin = model.bin_frequency(2.01e6, count)
        signal = 10 ** (level / 20) * np.sin(2 * np.pi * fin / model.FS * np.arange(count))
        noise = np.random.default_rng(7).normal(0, 1e-3, count)
        peak = 0.7 if level > -2 else 0.05
        return signal + noise, peak

    fin = model.bin_frequency(2.01e6, 16384)
    rows = model.sweep(run_at, 40.0, fin)
    assert calls == [0.0, -0.5, -1.0, -1.5, -2.0]
    assert [row[3] for row in rows] == [False, False, False, False, True]


def test_worse_tone_in_both_orders():
    assert model.worse_tone([-40.5, -43.0]) == -43.0
    assert model.worse_tone([-43.0, -40.5]) == -43.0
    assert model.worse_tone([-40.0, -math.inf]) == -math.inf
    with pytest.raises(MeasureError):
        model.worse_tone([])


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_peak_error_sign_and_size():
    assert agreement.peak_error_db(0.02, 0.01) == pytest.approx(6.02, abs=0.01)
    assert agreement.peak_error_db(0.01, 0.02) == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(MeasureError):
        agreement.peak_error_db(0.0, 0.01)


def test_echoed_value_and_missing_fails():
    log = "trim_code = 7\nfullscale_v = 0.5012\n"
    assert agreement.echoed(log, "trim_code") == 7
    assert agreement.echoed(log, "fullscale_v") == pytest.approx(0.5012)
    with pytest.raises(MeasureError):
        agreement.echoed(log, "dac_ua")
