# ------------------------------------------------------------------------------
# test_dc_loop_model.py  --  known answers of the DC loop's real-number model
# ------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "model" / "khalba_dc_loop_tb.sv"

START = 0.5e-3
STEP  = -1.1e-3
LOW   = -0.02
HIGH  = 0.03


def levels(tmp_path, start=START, step=STEP, low=LOW, high=HIGH):
    """aux 2 ns before each clock edge of the bench, one value a clock."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog not found")
    sources = [str(ROOT / "model" / name) for name in ("khalba_model_pkg.sv", "khalba_dc_loop_model.sv")]
    binary = tmp_path / "dc_loop.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "dc_loop_tb", *sources,
                            str(BENCH)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    params = tmp_path / "test.params"
    params.write_text(f"dcl_start_v {start!r}\ndcl_step_v {step!r}\n"
                      f"dcl_low_v {low!r}\ndcl_high_v {high!r}\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}"],
                            capture_output=True, text=True, cwd=tmp_path)
    return result, np.array([float(line.split()[2]) for line in result.stdout.splitlines()
                             if line.startswith("aux ")])


def test_steps_against_the_bit_and_holds_in_test_mode(tmp_path):
    result, aux = levels(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    # start in reset, then one step a clock with the bit high
    assert aux[0] == pytest.approx(START, abs=1e-12)
    assert aux[1] == pytest.approx(START, abs=1e-12)
    assert aux[2] == pytest.approx(START + STEP, rel=1e-9)
    assert aux[10] - aux[9] == pytest.approx(STEP, rel=1e-9)
    # held at the low end, then back up with the bit low
    assert aux[39] == pytest.approx(LOW, abs=1e-12)
    assert aux[50] - aux[49] == pytest.approx(-STEP, rel=1e-9)
    # test mode holds, then the count goes on
    assert aux[69] == pytest.approx(aux[61], abs=1e-12)
    assert aux[72] - aux[71] == pytest.approx(-STEP, rel=1e-9)


def test_a_turned_step_runs_to_the_other_end(tmp_path):
    result, aux = levels(tmp_path, step=-STEP)
    assert result.returncode == 0, result.stdout + result.stderr
    assert aux[10] - aux[9] == pytest.approx(-STEP, rel=1e-9)
    assert aux[39] == pytest.approx(HIGH, abs=1e-12)


def test_a_start_outside_the_range_stops_the_model(tmp_path):
    result, _ = levels(tmp_path, start=0.05)
    assert result.returncode != 0 or "FATAL" in result.stdout.upper()


def test_a_missing_parameter_stops_the_model(tmp_path):
    params_missing = tmp_path / "missing"
    params_missing.mkdir()
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog not found")
    sources = [str(ROOT / "model" / name) for name in ("khalba_model_pkg.sv", "khalba_dc_loop_model.sv")]
    binary = params_missing / "dc_loop.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "dc_loop_tb", *sources, str(BENCH)],
                   check=True, capture_output=True)
    params = params_missing / "test.params"
    params.write_text(f"dcl_start_v {START!r}\ndcl_low_v {LOW!r}\ndcl_high_v {HIGH!r}\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}"],
                            capture_output=True, text=True, cwd=params_missing)
    assert result.returncode != 0 or "FATAL" in result.stdout.upper()
