# ------------------------------------------------------------------------------
# test_model_sv.py  --  known answers of the SystemVerilog model in Icarus
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_params  # noqa: E402

BENCHES = ROOT / "tests" / "model" / "khalba_model_blocks_tb.sv"

# a tt-like parameter set with round values
PARAMS = {
    "vdd": 1.8, "code": 7, "rm_ohm": 5e3, "lm_h": 0.358, "cm_f": 17.7e-15, "c0_f": 2e-12,
    "leg_ohm": 5e4, "dac_a": 5e-6,
    "drv_gain_ohm": 1e5, "drv_a_s": 6e-9, "drv_b_s2": 1.4e-17, "drv_c_s": 4.4e-9,
    "drv_slew_vps": 0.0, "drv_cm_kick_v": 0.0, "drv_cm_tau_s": 9e-9,
    "brg_c_diff_f": 10e-15, "brg_c_cm_f": 50e-15, "brg_cm_slope": 0.9,
    "sns_gain_ohm": 2e5, "sns_a_s": 2.7e-8, "sns_b_s2": 4.3e-16, "sns_c_s": 5.9e-9,
    "sns_gain_test_ohm": 8e5, "sns_a_test_s": 9.3e-8, "sns_b_test_s2": 1.65e-15,
    "sns_c_test_s": 5.9e-9, "sns_rin_ohm": 1e3, "sns_clip_v": 1.7,
    "cmp_sign": 1, "cmp_offset_v": 0.0, "cmp_aux_gain": -0.09, "cmp_delay_s": 2.3e-9,
    "cmp_sample_s": 0.54e-9, "cmp_kick_above_v": 12e-3, "cmp_kick_below_v": 4e-3,
    "cmp_kick_at_s": 1.95e-9, "cmp_kick_tau_s": 0.6e-9,
    "rt_polarity": 1, "rt_dac_delay_s": 4.7e-9, "rt_dac_edge_s": 0.4e-9,
    "rt_test_polarity": 1, "rt_test_delay_s": 4.8e-9,
}


def write_params(path, changes=None):
    """Every model name, the DC loop's included, from PARAMS and changes."""
    values = dict(PARAMS, **(changes or {}))
    lines = ["# test parameters"] + [f"{name} {value!r}" for name, value in values.items()]
    lines += ["dcl_start_v 0.0", "dcl_step_v 1e-4", "dcl_low_v -0.1", "dcl_high_v 0.1"]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def model_sources():
    sources = [ROOT / "model" / "khalba_model_pkg.sv"]
    sources += sorted(path for path in (ROOT / "model").glob("*.sv")
                      if not path.name.endswith(("_pkg.sv", "_tb.sv")))
    return [str(path) for path in sources]


def simulate(tmp_path, top, changes=None, plusargs=()):
    """Lines that one bench printed, as {first word: [values, ...]}."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog not found")
    binary = tmp_path / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", top, *model_sources(),
                            str(BENCHES)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    params = write_params(tmp_path / "test.params", changes)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", *plusargs],
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0 and "FATAL" not in result.stdout.upper(), result.stdout
    lines = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].isidentifier():
            lines.setdefault(fields[0], []).append([float(field) for field in fields[1:]])
    return lines


# ------------------------------------------------------------------------------
# Resonator
# ------------------------------------------------------------------------------

def test_resonance_and_q_from_rm_plus_rs(tmp_path):
    rows = np.array(simulate(tmp_path, "mems_tb")["im"])
    time, current = rows[:, 0] * 1e-9, rows[:, 1]
    rises = np.flatnonzero((current[:-1] < 0) & (current[1:] >= 0))
    instants = time[rises] - current[rises] * 1e-9 / (current[rises + 1] - current[rises])
    frequency = (len(instants) - 1) / (instants[-1] - instants[0])
    assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(0.358 * 17.7e-15)), rel=2e-5)
    assert frequency == pytest.approx(1.9994e6, abs=100)

    # the envelope falls as exp(-t (Rm + Rs) / 2 Lm), so Q = w Lm / (Rm + Rs)
    peaks = [np.max(current[(time >= start) & (time < start + 0.5e-6)]) for start in (1e-6, 19e-6)]
    decay = math.log(peaks[0] / peaks[1]) / 18e-6
    q = 2 * math.pi * frequency / (2 * decay)
    assert q == pytest.approx(2 * math.pi * 1.9994e6 * 0.358 / 6e3, rel=0.01)
    assert q == pytest.approx(749.6, rel=0.01)


# ------------------------------------------------------------------------------
# Bridge, driver and sense stage: the factors of one half
# ------------------------------------------------------------------------------

def test_bridge_currents_are_half_the_pin_difference(tmp_path):
    lines = simulate(tmp_path, "bridge_tb")
    # dC (dp - dn)'/2 = 10 fF x 0.5 V/us = 5 nA into sp less sn, half at the input
    assert lines["differential"][0][0] == pytest.approx(2.5e-9, rel=1e-9)
    # dCcm ((dp + dn)/2)' = 50 fF x 1 V/us
    assert lines["common"][0][0] == pytest.approx(25e-9, rel=1e-9)
    assert lines["arm"][0][0] == pytest.approx(0.5e-6, rel=1e-9)


def test_cc_error_moves_both_bridge_terms(tmp_path):
    lines = simulate(tmp_path, "bridge_tb", plusargs=["+cc_error=0.06"])
    # Cc 6% above C0: dC = -120 fF, dCcm = 50 fF + 0.9 (-120 - 10) fF = -67 fF
    assert lines["differential"][0][0] == pytest.approx(0.5 * -120e-15 * 0.5e6, rel=1e-9)
    assert lines["common"][0][0] == pytest.approx(0.5 * -67e-15 * 1e6, rel=1e-9)
    lines = simulate(tmp_path, "bridge_tb", plusargs=["+cc_error=-0.06"])
    assert lines["common"][0][0] == pytest.approx(0.5 * (50e-15 + 0.9 * 110e-15) * 1e6, rel=1e-9)


def test_driver_and_sense_gains_are_differential(tmp_path):
    lines = simulate(tmp_path, "gain_tb")
    vdp, vdn = lines["driver"][0]
    assert vdp - vdn == pytest.approx(1e5 * 1e-6, rel=1e-4)
    assert vdp + vdn == pytest.approx(0.0, abs=1e-9)
    assert lines["sense"][0][0] == pytest.approx(2e5 * 1e-6, rel=1e-4)
    assert lines["sense_test"][0][0] == pytest.approx(8e5 * 1e-6, rel=1e-4)


# ------------------------------------------------------------------------------
# DAC edge and comparator kick
# ------------------------------------------------------------------------------

def test_dac_mean_current_places_the_edge_inside_the_step(tmp_path):
    lines = simulate(tmp_path, "dac_tb")
    unit = PARAMS["dac_a"]
    assert lines["before"][0][0] == pytest.approx(-unit, rel=1e-9)
    # edge at 10.1 ns, 0.5 ns ramp: -0.1 u, then -0.9 u + 2 u (0.9 - 0.25) over 11 ns
    assert lines["edge"][0][0] == pytest.approx(0.3 * unit, rel=1e-6)
    assert lines["after"][0][0] == pytest.approx(unit, rel=1e-9)


def test_kick_of_each_sign_follows_the_input(tmp_path):
    lines = simulate(tmp_path, "comparator_tb")
    (above_bit, above_kick), (below_bit, below_kick) = lines["decision"]
    assert (above_bit, below_bit) == (1, 0)
    assert above_kick == pytest.approx(12e-3, rel=1e-6)
    assert below_kick == pytest.approx(4e-3, rel=1e-6)
    lines = simulate(tmp_path, "comparator_tb", {"cmp_kick_above_v": 8e-3, "cmp_kick_below_v": -8e-3})
    assert [kick for _, kick in lines["decision"]] == [pytest.approx(8e-3), pytest.approx(-8e-3)]


def test_parameter_reader_skips_the_comment_line(tmp_path):
    simulate(tmp_path, "dac_tb")
    assert (tmp_path / "test.params").read_text().startswith("# ")


def test_missing_parameter_stops_the_model(tmp_path):
    binary = tmp_path / "dac.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "dac_tb", *model_sources(),
                            str(BENCHES)], capture_output=True, text=True)
    assert build.returncode == 0
    params = tmp_path / "short.params"
    params.write_text("# no DAC\nvdd 1.8\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}"], capture_output=True,
                            text=True, cwd=tmp_path)
    assert "dac_a missing" in result.stdout + result.stderr
    assert "edge" not in result.stdout


def test_input_reaches_the_summing_node_through_one_leg(tmp_path):
    # decisions held low by a 1 V offset: vd = G (vin / (2 leg) - I_D)
    lines = simulate(tmp_path, "top_tb", plusargs=["+offset=1.0"])
    vdp, vdn, bit = lines["outputs"][0]
    assert bit == 0
    assert vdp - vdn == pytest.approx(1e5 * (0.1 / 1e5 - 5e-6), rel=1e-3)
    assert vdp + vdn == pytest.approx(0.0, abs=1e-9)
