# ------------------------------------------------------------------------------
# test_model_timing.py  --  known answers of the model's timing check
# ------------------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_params  # noqa: E402
import model_timing as timing  # noqa: E402
from model_params import ParamsError  # noqa: E402
from test_model_sv import PARAMS, write_params  # noqa: E402


def lobe(time, start, width, size):
    """size (t/w) exp(1 - t/w) from start: peak size at start + width."""
    since = np.clip((time - start) / width, 0, None)
    return size * since * np.exp(1 - since)


def triple_pole_step(time, start, tau, swing):
    """-swing/2 to +swing/2 through three equal poles from start."""
    since = np.clip((time - start) / tau, 0, None)
    return swing * (0.5 - np.exp(-since) * (1 + since + since ** 2 / 2))


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------

def test_driver_zero_is_the_triple_pole_median():
    time = np.arange(0, 200e-9, 0.05e-9)
    vd = triple_pole_step(time, 55e-9, 3e-9, 1.0)
    assert timing.driver_zero(time, vd, 50e-9) == pytest.approx(5e-9 + 2.674 * 3e-9, abs=0.02e-9)
    assert timing.driver_zero(time, -vd, 50e-9) == pytest.approx(5e-9 + 2.674 * 3e-9, abs=0.02e-9)


def test_sense_half_reads_half_the_peak_either_sign():
    time = np.arange(0, 200e-9, 0.05e-9)
    # t/w exp(1 - t/w) = 1/2 at t = 0.2319 w
    for size in (5e-3, -5e-3):
        sense = 0.01 + lobe(time, 60e-9, 20e-9, size)
        delay, peak = timing.sense_half(time, sense, 50e-9)
        assert delay == pytest.approx(10e-9 + 0.2319 * 20e-9, abs=0.03e-9)
        assert peak == pytest.approx(size, rel=1e-3)


def test_sense_half_fails_on_a_flat_output():
    time = np.arange(0, 200e-9, 0.05e-9)
    with pytest.raises(ParamsError):
        timing.sense_half(time, np.full_like(time, 0.02), 50e-9)


def test_residual_of_a_constant_error_in_both_orders():
    since = np.arange(-20e-9, 105e-9, 0.1e-9)
    reference = [(since, np.zeros_like(since))]
    model = [(since, np.full_like(since, 0.02))]
    assert timing.residual_pct(reference, model, 1.0) == pytest.approx(2.0, rel=1e-9)
    assert timing.residual_pct(model, reference, 0.5) == pytest.approx(4.0, rel=1e-9)
    with pytest.raises(ParamsError):
        timing.residual_pct(reference, [(since[since < 50e-9], since[since < 50e-9])], 1.0)
    with pytest.raises(ParamsError):
        timing.residual_pct(reference, model, 0.0)


def rows(shift):
    """Two edges of a triple-pole driver step and a sense lobe, later by shift."""
    time = np.arange(0, 900e-9, 0.05e-9)
    vd = np.full_like(time, -0.5)
    sense = np.zeros_like(time)
    for edge, sign in ((400e-9, 1), (650e-9, -1)):
        part = triple_pole_step(time, edge + 5e-9 + shift, 3e-9, 1.0) + 0.5
        vd = vd + sign * np.where(time >= edge, part, 0) * (1 if sign > 0 else 1)
        sense = sense + lobe(time, edge + 8e-9 + shift, 20e-9, -sign * 5e-3)
    return timing.measure(time, vd, sense, [400e-9, 650e-9])


def test_compare_reads_the_timing_error_of_a_late_model():
    figures = timing.compare(rows(0.0), rows(1.5e-9))
    assert figures["timing_error_ns"] == pytest.approx(1.5, abs=0.02)
    assert figures["driver_error_ns"] == pytest.approx(1.5, abs=0.02)
    assert figures["sense_error_ns"] == pytest.approx(1.5, abs=0.02)
    figures = timing.compare(rows(1.5e-9), rows(0.0))
    assert figures["timing_error_ns"] == pytest.approx(1.5, abs=0.02)
    assert figures["driver_error_ns"] == pytest.approx(-1.5, abs=0.02)
    assert figures["drv_fit_rms_pct"] > 2


def test_compare_of_equal_runs_is_zero_and_fails_on_missing_edges():
    figures = timing.compare(rows(0.0), rows(0.0))
    assert figures["timing_error_ns"] == pytest.approx(0.0, abs=1e-6)
    assert figures["drv_fit_rms_pct"] == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(ParamsError):
        timing.compare(rows(0.0), rows(0.0)[:1])
    with pytest.raises(ParamsError):
        timing.compare([], [])


def test_step_edges_take_the_clock_after_each_change():
    time = np.arange(0, 800e-9, 0.1e-9)
    clock = np.where(((time - 20.5e-9) % 125e-9) < 62.5e-9, 1.8, 0.0)
    edges = timing.step_edges(time, clock, (330e-9, 580e-9), 1.8)
    assert edges == [pytest.approx(395.5e-9, abs=0.1e-9), pytest.approx(645.5e-9, abs=0.1e-9)]
    with pytest.raises(ParamsError):
        timing.step_edges(time, clock, (330e-9, 790e-9), 1.8)


# ------------------------------------------------------------------------------
# The model itself, clean and with a one-step pipeline
# ------------------------------------------------------------------------------

CHAIN = """            dac.step(first_ns, last_ns, i_dac, dac_slope);
            i_sum = vin / (2.0 * leg) + i_dac;
            driver.step(i_sum, dac_slope, vdp, vdn);
            mems.step(vdp, im);
            bridge.step(vdp, vdn, im, i_sense);
            sense_amp.step(test_en, i_sense, amplifier);
"""

# each block reads its source's value of one step earlier, as the model did
# when every block updated on the same tick
PIPELINE = """            dac.step(first_ns, last_ns, i_dac, dac_slope);
            held_sum = sum_line[k];
            sum_line[k] = vin / (2.0 * leg) + i_dac;
            driver.step(held_sum, dac_slope, vdp, vdn);
            held_vdp = vdp_line[k];
            held_vdn = vdn_line[k];
            vdp_line[k] = vdp;
            vdn_line[k] = vdn;
            mems.step(held_vdp, im);
            held_im = im_line[k];
            im_line[k] = im;
            bridge.step(held_vdp, held_vdn, held_im, i_sense);
            held_sense = sense_line[k];
            sense_line[k] = i_sense;
            sense_amp.step(test_en, held_sense, amplifier);
"""

DECLARE = """        real first_ns;
"""

DECLARED = """        real first_ns;
        real held_sum, held_vdp, held_vdn, held_im, held_sense;
        real sum_line [SUBSTEPS];
        real vdp_line [SUBSTEPS];
        real vdn_line [SUBSTEPS];
        real im_line [SUBSTEPS];
        real sense_line [SUBSTEPS];
"""


def pipelined_copy(folder):
    """The model in folder, with a one-step pipeline between its blocks."""
    folder.mkdir()
    for path in (ROOT / "model").glob("*.sv"):
        shutil.copy(path, folder / path.name)
    top = folder / "khalba_model.sv"
    text = top.read_text()
    for old, new in ((CHAIN, PIPELINE), (DECLARE, DECLARED)):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    top.write_text(text)
    return folder


def model_rows(tmp_path, model_dir, name):
    params = write_params(tmp_path / f"{name}.params", {"rm_ohm": timing.ARM_OPEN_OHM,
                                                        "cmp_kick_above_v": 0.0,
                                                        "cmp_kick_below_v": 0.0,
                                                        "brg_c_diff_f": 100e-15})
    run = tmp_path / name
    run.mkdir()
    return timing.model_measure(timing.model_run(run, params, model_dir))


def reference_driver_delay():
    """Clock to driver zero of the model's equations on a 10 ps grid."""
    unit = PARAMS["dac_a"]
    ramp = PARAMS["rt_dac_edge_s"] / 0.8
    start = PARAMS["rt_dac_delay_s"] - ramp / 2
    time = np.arange(-100e-9, 100e-9, 10e-12)
    current = -unit + 2 * unit * np.clip((time - start) / ramp, 0, 1)
    grid, vd = model_params.driver_response(PARAMS["drv_gain_ohm"], PARAMS["drv_a_s"], PARAMS["drv_b_s2"],
                                            PARAMS["drv_c_s"], 0.0, time, current, 10e-12)
    return model_params.first_crossing(grid, vd, 0.0, +1, 0.0, 60e-9, "reference")


def test_model_timing_known_answer_and_a_pipeline_fails(tmp_path):
    clean = model_rows(tmp_path, ROOT / "model", "clean")
    expected = reference_driver_delay()
    for row in clean:
        assert row["driver"] == pytest.approx(expected, abs=0.15e-9)

    late = model_rows(tmp_path, pipelined_copy(tmp_path / "pipelined"), "late")
    figures = timing.compare(clean, late)
    # one step at the summing node, two more through the bridge and the sense stage
    assert figures["driver_error_ns"] == pytest.approx(1.0, abs=0.1)
    assert figures["sense_error_ns"] == pytest.approx(3.0, abs=0.2)
    assert figures["timing_error_ns"] > 1
    assert figures["drv_fit_rms_pct"] > 2


def test_dac_shift_moves_the_driver_output(tmp_path):
    params = write_params(tmp_path / "shift.params", {"rm_ohm": timing.ARM_OPEN_OHM})
    shifts = (-1.0, 0.0, 0.25, 0.5, 1.0)
    delays = []
    for shift in shifts:
        run = tmp_path / f"shift{shift}"
        run.mkdir()
        table = timing.model_run(run, params, ROOT / "model", [f"+dac_shift_ns={shift}"])
        delays.append(timing.model_measure(table)[0]["driver"])
    # the edge lands between grid points as well as on them
    for shift, delay in zip(shifts, delays):
        assert delay - delays[1] == pytest.approx(shift * 1e-9, abs=0.02e-9)


def test_raised_c0_gives_the_model_its_cc_error():
    params = {"c0_f": 2e-12, "brg_c_diff_f": -3e-15}
    # residual -3 fF + 200 fF = 197 fF = -X C0
    assert timing.raised_c0_error(params, 2.2e-12) == pytest.approx(-0.0985, rel=1e-9)
    params = {"c0_f": 2e-12, "brg_c_diff_f": 40e-15}
    assert timing.raised_c0_error(params, 2e-12) == pytest.approx(-0.02, rel=1e-9)


def test_model_run_fails_on_a_parameter_file_short_of_a_name(tmp_path):
    params = tmp_path / "short.params"
    params.write_text("# no driver\nvdd 1.8\n")
    with pytest.raises(ParamsError):
        timing.model_run(tmp_path, params)
