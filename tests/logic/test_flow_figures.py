# ------------------------------------------------------------------------------
# test_flow_figures.py  --  known answers for the flow's figures
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "flow"))

import figures  # noqa: E402
from figures import FigureError  # noqa: E402


def sta_log(corner, setup, hold):
    return (f"Startpoint: comp (input port clocked by clk)\n"
            f"{corner}_setup_ns = {setup}\n"
            f"{corner}_hold_ns = {hold}\n")


# worst of setup and hold
@pytest.mark.parametrize("setup, hold, worst", [
    (61.234, 0.512, 0.512),
    (0.512, 61.234, 0.512),
    (-0.25, 0.75, -0.25),
    (0.75, -0.25, -0.25),
])
def test_corner_slack_takes_the_worst(setup, hold, worst):
    assert figures.corner_slack(sta_log("slow", setup, hold), "slow") == pytest.approx(worst)


def test_corner_slack_reads_its_own_corner():
    text = sta_log("slow", 40.0, 2.0) + sta_log("fast", 60.0, 0.3)
    assert figures.corner_slack(text, "slow") == pytest.approx(2.0)
    assert figures.corner_slack(text, "fast") == pytest.approx(0.3)


@pytest.mark.parametrize("text", [
    "slow_setup_ns = 1.0\n",
    "slow_setup_ns = 1.0\nslow_hold_ns = abc\n",
    "slow_setup_ns = nan\nslow_hold_ns = 1.0\n",
    "slow_setup_ns = 1.0\nslow_hold_ns = 1.0\nslow_hold_ns = 2.0\n",
    "",
])
def test_corner_slack_fails_on_missing_or_garbled(text):
    with pytest.raises(FigureError):
        figures.corner_slack(text, "slow")


# detailed-route violations
def test_route_violations():
    assert figures.route_violations({figures.ROUTE_KEY: 0}) == 0
    assert figures.route_violations({figures.ROUTE_KEY: 17}) == 17


@pytest.mark.parametrize("metrics", [{}, {figures.ROUTE_KEY: "3"}, {figures.ROUTE_KEY: -1},
                                     {figures.ROUTE_KEY: 2.5}, {figures.ROUTE_KEY: None}, []])
def test_route_violations_fail_on_missing_or_garbled(metrics):
    with pytest.raises(FigureError):
        figures.route_violations(metrics)


# whole script
def write_run(folder, fast_hold="0.300", route=None):
    (folder / "slow.log").write_text(sta_log("slow", "45.125", "1.250"))
    (folder / "fast.log").write_text(sta_log("fast", "80.000", fast_hold))
    (folder / "route.json").write_text(json.dumps(route if route is not None else {figures.ROUTE_KEY: 0}))
    return ["--sta", str(folder / "slow.log"), str(folder / "fast.log"),
            "--route", str(folder / "route.json")]


def test_main_prints_three_figures(tmp_path, capsys):
    assert figures.main(write_run(tmp_path)) == 0
    assert capsys.readouterr().out.splitlines() == [
        "slack_slow_ns = 1.250",
        "slack_fast_ns = 0.300",
        "route_violations = 0",
    ]


def test_main_fails_on_a_missing_report(tmp_path, capsys):
    arguments = write_run(tmp_path)
    (tmp_path / "route.json").unlink()
    assert figures.main(arguments) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_on_a_garbled_report(tmp_path, capsys):
    arguments = write_run(tmp_path)
    (tmp_path / "route.json").write_text("{not json")
    assert figures.main(arguments) == 1
    arguments = write_run(tmp_path, fast_hold="-")
    assert figures.main(arguments) == 1
    assert capsys.readouterr().out == ""
