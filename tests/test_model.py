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
    path.write_text("# written by make model_case\nleg_ohm 50000\ndac_a 5e-06\n\nsns_gain_ohm -2.1e5\n")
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
# In-band noise and stability
# ------------------------------------------------------------------------------

def tone_and_noise(level_dbfs, sigma, count=16384, seed=7):
    fin = model.bin_frequency(2.01e6, count)
    tone = 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * fin / model.FS * np.arange(count))
    return tone + np.random.default_rng(seed).normal(0, sigma, count), fin


def test_inband_noise_of_white_noise_is_its_share_of_the_band():
    bits, fin = tone_and_noise(-6, 0.01, count=65536)
    expected = 10 * math.log10(0.01 ** 2 * 2 * 62.5e3 / 8e6 / 0.5)
    assert model.inband_noise_dbfs(bits, fin) == pytest.approx(expected, abs=0.3)


def test_inband_noise_ignores_the_tone_and_the_record_length():
    loud, fin = tone_and_noise(-3, 0.01, count=16384)
    quiet, _ = tone_and_noise(-20, 0.01, count=16384)
    short, short_fin = tone_and_noise(-6, 0.01, count=4096)
    reference = model.inband_noise_dbfs(loud, fin)
    assert model.inband_noise_dbfs(quiet, fin) == pytest.approx(reference, abs=0.5)
    assert model.inband_noise_dbfs(short, short_fin) == pytest.approx(reference, abs=2.5)


def test_inband_noise_leaves_out_an_excluded_tone():
    count = 16384
    bits, fin = tone_and_noise(-6, 1e-4, count=count)
    third = model.folded_third(fin)
    bits = bits + 0.01 * np.sin(2 * np.pi * third / model.FS * np.arange(count))
    assert model.inband_noise_dbfs(bits, fin) > model.inband_noise_dbfs(bits, fin, [third]) + 20


def test_folded_third_of_the_row_tone_is_30_khz_below_fc():
    assert model.folded_third(2.01e6) == pytest.approx(1.97e6)


@pytest.mark.parametrize("count, fin", [(32, 2.01e6), (4096, 2.0101e6), (4096, 2.5e6)])
def test_inband_noise_short_off_bin_or_out_of_band_fails(count, fin):
    with pytest.raises(MeasureError):
        model.inband_noise_dbfs(np.ones(count), fin)


def test_quiet_stable_level_passes():
    reference_bits, fin = tone_and_noise(-6, 0.01)
    quiet_bits, _ = tone_and_noise(-12, 0.01)
    reference = model.inband_noise_dbfs(reference_bits, fin)
    assert model.is_stable(0.15, model.inband_noise_dbfs(quiet_bits, fin), reference)


def test_stable_needs_both_swing_and_noise():
    assert model.is_stable(0.59, -40.0, -49.0)
    assert not model.is_stable(0.61, -50.0, -49.0)
    assert not model.is_stable(0.1, -38.9, -49.0)


def test_highest_stable_level_in_both_orders():
    assert model.highest_stable([-12.0, -11.5, -11.0], [True, True, False]) == -11.5
    assert model.highest_stable([-11.0, -11.5, -12.0], [False, True, True]) == -11.5
    assert model.highest_stable([-12.0, -11.5, -11.0], [True, False, True]) == -12.0
    assert model.highest_stable([-12.0, -11.5], [False, True]) is None
    assert model.highest_stable([-12.0, -11.5], [True, True]) == -11.5
    with pytest.raises(MeasureError):
        model.highest_stable([-1.0], [True, False])


class FakeModel:
    """Synthetic runs: a tone with noise that rises 20 dB above a level.

    At the fluke level a short run reads the high noise and a long one not.
    """

    def __init__(self, edge_dbfs, offset_edge_dbfs=None, fluke_dbfs=None):
        self.edge = edge_dbfs
        self.offset_edge = edge_dbfs if offset_edge_dbfs is None else offset_edge_dbfs
        self.fluke = fluke_dbfs
        self.cases = []

    def many(self, cases):
        results = []
        for case in cases:
            self.cases.append(case)
            edge = self.offset_edge if case.offset else self.edge
            sigma = 0.1 if case.level > edge else 0.01
            if case.level == self.fluke and case.clocks == model.SHORT_CLOCKS:
                sigma = 0.1
            count = case.clocks
            tone = 10 ** (case.level / 20) * np.sin(2 * np.pi * case.fin / model.FS * np.arange(count))
            results.append((tone + np.random.default_rng(3).normal(0, sigma, count), 0.05))
        return results


def test_sweep_runs_upward_from_minus_12_and_judges_each_level():
    fake = FakeModel(-2.0)
    fin = model.bin_frequency(2.01e6, model.SHORT_CLOCKS)
    reference, _ = tone_and_noise(-6, 0.01, count=model.SHORT_CLOCKS)
    rows = model.sweep(fake, model.inband_noise_dbfs(reference, fin), fin)
    assert [row[0] for row in rows] == model.LEVELS_DBFS
    assert [row[3] for row in rows] == [level <= -2.0 for level in model.LEVELS_DBFS]


def test_sweep_takes_a_short_fluke_back_on_a_long_run():
    fake = FakeModel(-2.0, fluke_dbfs=-10.0)
    fin = model.bin_frequency(2.01e6, model.SHORT_CLOCKS)
    reference, _ = tone_and_noise(-6, 0.01, count=model.SHORT_CLOCKS)
    rows = model.sweep(fake, model.inband_noise_dbfs(reference, fin), fin)
    assert [row[3] for row in rows] == [level <= -2.0 for level in model.LEVELS_DBFS]
    long_levels = [case.level for case in fake.cases if case.clocks == model.CHECK_CLOCKS]
    assert long_levels == [-10.0, -1.5]


def test_stable_range_reads_the_edge_and_is_capped_by_offset_runs():
    fin = model.bin_frequency(2.01e6, model.SHORT_CLOCKS)
    reference_bits, _ = tone_and_noise(-6, 0.01, count=model.SHORT_CLOCKS)
    reference = model.inband_noise_dbfs(reference_bits, fin)
    figures, table = model.stable_range(FakeModel(-1.5), fin, reference)
    assert figures == {"stable_dbfs": -1.5, "stable_cc6_dbfs": -1.5}
    assert len(table) == 3 * len(model.LEVELS_DBFS)
    figures, _ = model.stable_range(FakeModel(-1.5, offset_edge_dbfs=-8.0), fin, reference)
    assert figures == {"stable_dbfs": -3.5, "stable_cc6_dbfs": -6.5}


def test_case_plusargs():
    case = model.Case(-6, 2e6, 100, 2048, offset=-6e-3, cc_error=0.06, shift_ns=1.0)
    assert case.plusargs() == ["+offset=-0.006", "+cc_error=0.06", "+dac_shift_ns=1"]
    assert model.Case(-6, 2e6, 100, 2048).plusargs() == []
    assert model.Case(-6, 2e6, 100, 2048, cc_error=0.0).plusargs() == ["+cc_error=0"]


def test_largest_mean_in_both_orders():
    positive = np.array([1.0, 1.0, 1.0, -1.0])
    balanced = np.array([1.0, -1.0, 1.0, -1.0])
    assert model.largest_mean([positive, balanced]) == pytest.approx(0.5)
    assert model.largest_mean([balanced, -positive]) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        model.largest_mean([])
    with pytest.raises(MeasureError):
        model.largest_mean([np.array([])])


def test_worst_and_worse_tone_in_both_orders():
    assert model.worse_tone([-40.5, -43.0]) == -43.0
    assert model.worse_tone([-43.0, -40.5]) == -43.0
    assert model.worst([45.1, 44.2, 46.0]) == 44.2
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
