# ------------------------------------------------------------------------------
# test_results_table.py  --  datasheet results table
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import results_table  # noqa: E402
from results_table import TableError  # noqa: E402


def test_worst_sample_follows_the_limit_in_both_orders():
    assert results_table.figure({"min": 2}, [3, 2, 5]) == 2
    assert results_table.figure({"min": 2}, [2, 3, 5]) == 2
    assert results_table.figure({"max": -40}, [-50, -46.6]) == -46.6
    assert results_table.figure({"max": -40}, [-46.6, -50]) == -46.6
    assert results_table.figure({"min": -7, "max": -5}, [-5.9, -6.9]) == -6.9
    assert results_table.figure({"min": -7, "max": -5}, [-5.1, -6.2]) == -5.1


def test_sigma_statistic():
    row = {"max": 2, "statistic": "sigma"}
    assert results_table.figure(row, [1.0, -1.0, 1.0, -1.0]) == pytest.approx(1.1547, rel=1e-4)


def test_values_read_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nfeedthrough,tt sample 1,-50,dB,x\n"
                    "feedthrough,tt sample 2,-49,dB,x\nsqnr,ss_cold,41.1,dB,x\n")
    values = results_table.read_values(path)
    assert values == {"feedthrough": {"tt": [-50.0, -49.0]}, "sqnr": {"ss_cold": [41.1]}}


@pytest.mark.parametrize("text", ["row,where,value\nsqnr,tt,high\n", "name;value\nsqnr;1\n"])
def test_values_garbled_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(TableError):
        results_table.read_values(path)


def test_values_missing_fail(tmp_path):
    with pytest.raises(TableError):
        results_table.read_values(tmp_path / "values.csv")


def test_statistic_written_by_signoff_is_taken_as_it_is(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\noffset_sigma,"tt, sigma of 20 samples",1.77,mV,x\n')
    values = results_table.read_values(path)
    assert results_table.figure({"max": 2, "statistic": "sigma"}, values["offset_sigma"]["tt"]) == 1.77


def test_source_of_model_and_timing_rows():
    assert results_table.source({"figure": "model_level.offset_mean"}) == "model"
    assert results_table.source({"figure": "model_timing.timing_error_ns"}) == "model, transistors"
    assert results_table.source({"figure": "spike_residue.residue_pct"}) == "transistors"
