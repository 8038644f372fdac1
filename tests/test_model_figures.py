# ------------------------------------------------------------------------------
# test_model_figures.py  --  printed model figures by corner
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_figures  # noqa: E402

FIGURES = [("model", "sqnr_db", "dB"), ("model_level", "offset_mean", "share")]
CORNERS = ("tt", "ff_hot")


def make_run(root, texts):
    for (bench, corner), text in texts.items():
        folder = root / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return root


def test_figures_read_by_bench_and_corner(tmp_path):
    run = make_run(tmp_path, {
        ("model", "tt"): "trim_code = 7\nsqnr_db = 45.25\n",
        ("model", "ff_hot"): "sqnr_db = 43.5\nnoise\n",
        ("model_level", "tt"): "offset_mean = 0.004\n",
        ("model_level", "ff_hot"): "offset_mean = -inf\n",
    })
    table = model_figures.collect(run, CORNERS, FIGURES)
    assert table["model.sqnr_db"] == {"tt": 45.25, "ff_hot": 43.5}
    assert table["model_level.offset_mean"]["tt"] == pytest.approx(0.004)
    assert math.isinf(table["model_level.offset_mean"]["ff_hot"])
    out = tmp_path / "figures.csv"
    model_figures.write(table, out, "make model, commit abc", CORNERS, FIGURES)
    lines = out.read_text().splitlines()
    assert lines[0] == "# make model, commit abc"
    assert lines[2] == "model.sqnr_db,dB,45.25,43.50"
    assert lines[3] == "model_level.offset_mean,share,0.004,-inf"


@pytest.mark.parametrize("texts", [
    {("model", "tt"): "sqnr_db = 45\n", ("model_level", "tt"): "offset_mean = 0\n"},
    {("model", "tt"): "sqnr_db = 45\n", ("model", "ff_hot"): "sqnr = 44\n",
     ("model_level", "tt"): "offset_mean = 0\n", ("model_level", "ff_hot"): "offset_mean = 0\n"},
    {("model", "tt"): "sqnr_db = forty\n", ("model", "ff_hot"): "sqnr_db = 44\n",
     ("model_level", "tt"): "offset_mean = 0\n", ("model_level", "ff_hot"): "offset_mean = 0\n"},
    {("model", "tt"): "sqnr_db = 45\nsqnr_db = 46\n", ("model", "ff_hot"): "sqnr_db = 44\n",
     ("model_level", "tt"): "offset_mean = 0\n", ("model_level", "ff_hot"): "offset_mean = 0\n"},
])
def test_missing_or_garbled_figures_fail(tmp_path, texts):
    run = make_run(tmp_path, texts)
    with pytest.raises(model_figures.FiguresError):
        model_figures.collect(run, CORNERS, FIGURES)
