# ------------------------------------------------------------------------------
# test_plots.py  --  datasheet plots and noise grouping on synthetic runs
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import noise  # noqa: E402
import plots  # noqa: E402
from noise import NoiseError  # noqa: E402
from plots import PlotError  # noqa: E402

PNG_LIMIT = 100_000


def run(tmp_path, bench, corner):
    folder = tmp_path / "runs" / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def png_size(path):
    """Width and height from a PNG's header."""
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


def check_png(path):
    assert Path(path).stat().st_size < PNG_LIMIT
    assert png_size(path) == (640, 400)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def two_pole_loop(gain, first_pole, second_pole, points=400):
    frequency = np.logspace(1, 9, points)
    loop = gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))
    return frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def two_pole_margin(gain, first_pole, second_pole):
    """Unity frequency and phase margin of the same loop, solved exactly."""
    # |T|^2 = 1 is a quadratic in f^2
    a = 1 / (first_pole * second_pole) ** 2
    b = 1 / first_pole ** 2 + 1 / second_pole ** 2
    c = 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase = -math.degrees(math.atan(unity / first_pole) + math.atan(unity / second_pole))
    return unity, 180 + phase


def write_loop(folder, bench, frequency, gain_db, phase_deg):
    rows = [f" {f:.10e}  {g:.10e}  {f:.10e}  {p:.10e} " for f, g, p in zip(frequency, gain_db, phase_deg)]
    (folder / f"{bench}_gain.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("second_pole", [50e6, 5e6])
def test_unity_crossing_known_margin(second_pole):
    frequency, gain_db, phase_deg = two_pole_loop(1000, 1e4, second_pole, points=2000)
    unity, margin, _ = plots.unity_crossing(frequency, gain_db, phase_deg)
    exact_unity, exact_margin = two_pole_margin(1000, 1e4, second_pole)
    assert unity == pytest.approx(exact_unity, rel=0.01)
    assert margin == pytest.approx(exact_margin, abs=0.3)


def test_unity_crossing_tells_wide_from_narrow_margin():
    wide = plots.unity_crossing(*two_pole_loop(1000, 1e4, 50e6))[1]
    narrow = plots.unity_crossing(*two_pole_loop(1000, 1e4, 5e6))[1]
    assert wide > 70
    assert narrow < 45


def test_unity_crossing_ignores_whole_turns_of_phase():
    frequency, gain_db, phase_deg = two_pole_loop(1000, 1e4, 20e6)
    plain = plots.unity_crossing(frequency, gain_db, phase_deg)[1]
    turned = plots.unity_crossing(frequency, gain_db, phase_deg + 360)[1]
    assert turned == pytest.approx(plain, abs=1e-9)


def test_unity_crossing_needs_a_crossing():
    frequency, gain_db, phase_deg = two_pole_loop(0.5, 1e4, 20e6)
    with pytest.raises(PlotError):
        plots.unity_crossing(frequency, gain_db, phase_deg)


def test_loop_plot_from_three_corners(tmp_path):
    seconds = {"tt": 20e6, "ss_cold": 10e6, "ff_hot": 40e6}
    for corner, second_pole in seconds.items():
        write_loop(run(tmp_path, "driver_loop", corner), "driver_loop", *two_pole_loop(1000, 1e4, second_pole))
    png = tmp_path / "doc" / "driver_loop_gain.png"
    margins = plots.plot_driver_loop(tmp_path / "runs", png)
    check_png(png)
    for corner, second_pole in seconds.items():
        assert margins[corner] == pytest.approx(two_pole_margin(1000, 1e4, second_pole)[1], abs=0.5)
    assert margins["ss_cold"] < margins["tt"] < margins["ff_hot"]


def test_loop_plot_fails_on_missing_corner(tmp_path):
    for corner in ("tt", "ss_cold"):
        write_loop(run(tmp_path, "sense_loop", corner), "sense_loop", *two_pole_loop(1000, 1e4, 20e6))
    with pytest.raises(PlotError, match="ff_hot"):
        plots.plot_sense_loop(tmp_path / "runs", tmp_path / "sense.png")
    assert not (tmp_path / "sense.png").exists()


def test_loop_file_garbled(tmp_path):
    folder = run(tmp_path, "driver_loop", "tt")
    write_loop(folder, "driver_loop", *two_pole_loop(1000, 1e4, 20e6))
    path = folder / "driver_loop_gain.txt"
    lines = path.read_text().splitlines()

    path.write_text("\n".join(lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:]))
    with pytest.raises(PlotError, match="not a number"):
        plots.read_loop_gain(path)

    path.write_text("\n".join(lines[:50] + [" ".join(lines[50].split()[:3])] + lines[51:]))
    with pytest.raises(PlotError, match="fields"):
        plots.read_loop_gain(path)

    path.write_text("\n".join(lines[:5]))
    with pytest.raises(PlotError, match="fewer"):
        plots.read_loop_gain(path)

    with pytest.raises(PlotError, match="no such file"):
        plots.read_loop_gain(folder / "absent.txt")


# ------------------------------------------------------------------------------
# Model spectrum and SQNR
# ------------------------------------------------------------------------------

def write_spectrum(folder):
    frequency = np.arange(32768) * 8e6 / 65536
    shaped = -130 + 40 * np.log10(1 + np.abs(frequency - 2e6) / 1e4)
    shaped[np.argmin(np.abs(frequency - 2.01e6))] = -6.9
    lines = ["freq_hz,dbfs"] + [f"{f:.3f},{level:.2f}" for f, level in zip(frequency, shaped)]
    (folder / "spectrum.csv").write_text("\n".join(lines) + "\n")


def write_levels(folder, offset=0.0, unstable_from=-2):
    lines = ["level_dbfs,sqnr_db,peak_v,stable"]
    for level in range(-60, 1, 6):
        stable = int(level < unstable_from)
        lines.append(f"{level},{level + 51 + offset:.2f},{0.02 * 10 ** (level / 20):.4f},{stable}")
    (folder / "curve.csv").write_text("\n".join(lines) + "\n")


def test_spectrum_plot(tmp_path):
    write_spectrum(run(tmp_path, "model", "tt"))
    png = tmp_path / "spectrum.png"
    plots.plot_spectrum(tmp_path / "runs", png, bench="model")
    check_png(png)


def test_sqnr_plot_three_corners(tmp_path):
    for offset, corner in enumerate(plots.CORNERS):
        write_levels(run(tmp_path, "model", corner), offset=-offset)
    png = tmp_path / "sqnr.png"
    plots.plot_sqnr(tmp_path / "runs", png, bench="model")
    check_png(png)


def test_levels_read_by_name_in_any_order(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("stable,peak_v,sqnr_db,level_dbfs\ntrue,0.01,45.5,-6\nFalse,0.02,20,0\n")
    table = plots.read_csv(path, ("level_dbfs", "sqnr_db", "peak_v", "stable"))
    assert list(table["level_dbfs"]) == [-6, 0]
    assert list(table["sqnr_db"]) == [45.5, 20]
    assert list(table["stable"]) == [1, 0]


@pytest.mark.parametrize("text, message", [
    ("level_dbfs,sqnr_db,peak_v\n-6,45,0.01\n0,20,0.02\n", "no column stable"),
    ("level_dbfs,sqnr_db,peak_v,stable\n-6,45,0.01,1\n0,twenty,0.02,0\n", "not a number"),
    ("level_dbfs,sqnr_db,peak_v,stable\n-6,45,0.01,1\n0,20,0.02\n", "fields"),
    ("level_dbfs,sqnr_db,peak_v,stable\n-6,nan,0.01,1\n0,20,0.02,0\n", "non-finite"),
    ("level_dbfs,sqnr_db,peak_v,stable\n-6,45,0.01,1\n", "fewer"),
    ("", "empty"),
])
def test_levels_garbled(tmp_path, text, message):
    path = tmp_path / "curve.csv"
    path.write_text(text)
    with pytest.raises(PlotError, match=message):
        plots.read_csv(path, ("level_dbfs", "sqnr_db", "peak_v", "stable"))


def test_sqnr_plot_rejects_stable_other_than_0_or_1(tmp_path):
    for corner in plots.CORNERS:
        write_levels(run(tmp_path, "model", corner))
    path = run(tmp_path, "model", "ff_hot") / "curve.csv"
    path.write_text(path.read_text().replace(",1\n", ",2\n", 1))
    with pytest.raises(PlotError, match="stable"):
        plots.plot_sqnr(tmp_path / "runs", tmp_path / "sqnr.png", bench="model")


def test_model_plots_fail_on_missing_files(tmp_path):
    run(tmp_path, "model", "tt")
    with pytest.raises(PlotError, match="spectrum.csv"):
        plots.plot_spectrum(tmp_path / "runs", tmp_path / "spectrum.png", bench="model")
    with pytest.raises(PlotError, match="curve.csv"):
        plots.plot_sqnr(tmp_path / "runs", tmp_path / "sqnr.png", bench="model")
    with pytest.raises(PlotError, match="run folder"):
        plots.plot_spectrum(tmp_path / "runs", tmp_path / "spectrum.png", bench="other")


def test_spectrum_beyond_nyquist_fails(tmp_path):
    folder = run(tmp_path, "model", "tt")
    (folder / "spectrum.csv").write_text("freq_hz,dbfs\n0,-100\n2e6,-6\n6e6,-80\n")
    with pytest.raises(PlotError, match="fs/2"):
        plots.plot_spectrum(tmp_path / "runs", tmp_path / "spectrum.png", bench="model")


# ------------------------------------------------------------------------------
# Correlator
# ------------------------------------------------------------------------------

def test_correlator_plot(tmp_path):
    for corner in plots.CORNERS:
        lines = ["cc_error_pct,sum"] + [f"{error},{-2 * error}" for error in range(-8, 9, 2)]
        (run(tmp_path, "correlator", corner) / "correlator.csv").write_text("\n".join(lines) + "\n")
    png = tmp_path / "correlator.png"
    plots.plot_correlator(tmp_path / "runs", png, bench="correlator")
    check_png(png)


def test_correlator_garbled_or_missing(tmp_path):
    for corner in plots.CORNERS:
        (run(tmp_path, "correlator", corner) / "correlator.csv").write_text("cc_error_pct,sum\n-4,8\n4,-8\n")
    (run(tmp_path, "correlator", "tt") / "correlator.csv").write_text("cc_error_pct;sum\n-4;8\n4;-8\n")
    with pytest.raises(PlotError, match="no column"):
        plots.plot_correlator(tmp_path / "runs", tmp_path / "c.png", bench="correlator")
    (run(tmp_path, "correlator", "tt") / "correlator.csv").unlink()
    with pytest.raises(PlotError, match="no such file"):
        plots.plot_correlator(tmp_path / "runs", tmp_path / "c.png", bench="correlator")


def test_command_line_fails_on_missing_runs(tmp_path, capsys):
    assert plots.main(["driver_loop", str(tmp_path / "none"), "--doc", str(tmp_path)]) == 1
    assert "no such run folder" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Noise grouping
# ------------------------------------------------------------------------------

# output noise in V rms over the band: driver 3, bridge 2 (switch 1 and Rm
# sqrt 3), sense 4, DAC 1, source legs sqrt 2; the total power is 32
TOTALS = {
    "m.xdriver.x16.msky130_fd_pr__nfet_01v8_lvt":            math.sqrt(5),
    "m.xdriver.x16.msky130_fd_pr__nfet_01v8_lvt.id":         2.0,
    "m.xdriver.x16.msky130_fd_pr__nfet_01v8_lvt.1overf":     1.0,
    "r.xdriver.x44.x0.rbody":                                2.0,
    "r.xdriver.x44.x0.rbody_thermal":                        2.0,
    "r.xdriver.x44.x0.rbody_1overf":                         0.0,
    "m.xbridge.xcca.xsw0.msky130_fd_pr__nfet_01v8":          1.0,
    "rm":                                                    math.sqrt(3),
    "rm_thermal":                                            math.sqrt(3),
    "m.xsense.xcore.xinput_p.msky130_fd_pr__nfet_01v8_lvt":  4.0,
    "m.xdac.xmirror.msky130_fd_pr__nfet_01v8":               1.0,
    "rinp":                                                  1.0,
    "rinn":                                                  1.0,
}
TOTAL = math.sqrt(32)


def test_device_totals_drop_parts():
    kept = noise.device_totals(TOTALS)
    assert sorted(kept) == sorted([
        "m.xdriver.x16.msky130_fd_pr__nfet_01v8_lvt", "r.xdriver.x44.x0.rbody",
        "m.xbridge.xcca.xsw0.msky130_fd_pr__nfet_01v8", "rm",
        "m.xsense.xcore.xinput_p.msky130_fd_pr__nfet_01v8_lvt",
        "m.xdac.xmirror.msky130_fd_pr__nfet_01v8", "rinp", "rinn"])


def test_group_shares_known_answer():
    shares = noise.group_shares(TOTALS, TOTAL)
    assert shares["driver"] == pytest.approx(9 / 32)
    assert shares["bridge"] == pytest.approx(4 / 32)
    assert shares["sense"] == pytest.approx(16 / 32)
    assert shares["dac"] == pytest.approx(1 / 32)
    assert shares["source"] == pytest.approx(2 / 32)
    assert sum(shares.values()) == pytest.approx(1)


def test_group_shares_follow_the_larger_block_either_way():
    swapped = dict(TOTALS)
    swapped["m.xdriver.x16.msky130_fd_pr__nfet_01v8_lvt"] = 0.0
    swapped["r.xdriver.x44.x0.rbody"] = 0.0
    swapped["m.xsense.xcore.xinput_p.msky130_fd_pr__nfet_01v8_lvt"] = 5.0
    shares = noise.group_shares(swapped, math.sqrt(4 + 25 + 1 + 2))
    assert shares["driver"] == 0
    assert shares["sense"] == pytest.approx(25 / 32)
    original = noise.group_shares(TOTALS, TOTAL)
    assert original["driver"] > 0.25 and original["sense"] < 0.55


def test_group_shares_fail_when_devices_miss_the_total():
    missing = dict(TOTALS)
    del missing["m.xsense.xcore.xinput_p.msky130_fd_pr__nfet_01v8_lvt"]
    with pytest.raises(NoiseError, match="add to"):
        noise.group_shares(missing, TOTAL)
    with pytest.raises(NoiseError, match="add to"):
        noise.group_shares(TOTALS, 4.0)


def test_instance_noise_of_one_resistor():
    assert noise.instance_noise(TOTALS, "xdriver.x44") == pytest.approx(2.0)
    assert noise.instance_noise(TOTALS, "xdriver") == pytest.approx(3.0)
    with pytest.raises(NoiseError):
        noise.instance_noise(TOTALS, "xdriver.x4")


def test_band_rms_known_answer():
    frequency = np.linspace(1.96875e6, 2.03125e6, 501)
    assert noise.band_rms(frequency, np.full(501, 4e-8)) == pytest.approx(4e-8 * math.sqrt(62.5e3))
    rising = np.sqrt((frequency - frequency[0]) / 62.5e3)
    assert noise.band_rms(frequency, rising) == pytest.approx(math.sqrt(62.5e3 / 2), rel=1e-4)
    with pytest.raises(NoiseError):
        noise.band_rms(frequency[::-1], rising)


SCHEMATIC = """\
.subckt khalba_driver vdd vss vbn vbp vcm inp inn sump sumn gatep gaten cmfb cmgate dp dn
xrinp1  inp     rinp    vss sky130_fd_pr__res_high_po_0p69 l=50.9
xrinp2  rinp    sump    vss sky130_fd_pr__res_high_po_0p69 l=50.9
xm1p    xp      gatep   tail    vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
.ends
"""

EXTRACTED = """\
* khalba_driver, extracted by Magic
.subckt khalba_driver vdd vss vbn vbp vcm inp inn sump sumn gatep gaten cmfb cmgate dp dn
X5 net_119_14_70_16 sumn vss sky130_fd_pr__res_high_po_0p69 l=51.96
X16 tail inp xp vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X44 net_124_14_69_1 inp vss sky130_fd_pr__res_high_po_0p69 l=50.9
Cw45 cmsense inp 3.0389e-16
.ends
"""


@pytest.mark.parametrize("text, expected", [(SCHEMATIC, ["xrinp1"]), (EXTRACTED, ["x44"])])
def test_driver_input_resistors_by_node(tmp_path, text, expected):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt khalba_dac vdd vss\nxr0 inp x vss sky130_fd_pr__res_high_po_0p69 l=1\n.ends\n" + text)
    assert noise.driver_input_resistors(path) == expected


def test_driver_input_resistors_missing(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC.replace("inp     rinp", "in_p    rinp"))
    with pytest.raises(NoiseError):
        noise.driver_input_resistors(path)
    with pytest.raises(NoiseError, match="no such file"):
        noise.driver_input_resistors(tmp_path / "absent.spice")


# ------------------------------------------------------------------------------
# Noise run
# ------------------------------------------------------------------------------

POINTS = 501
BAND = np.linspace(1.96875e6, 2.03125e6, POINTS)


def raw_name(device):
    return f"onoise.{device}" if device[0] == "m" else f"onoise_{device}"


def write_raw(path, columns):
    """A real binary rawfile as ngspice writes a noise spectrum."""
    names = list(columns)
    lines = ["Title: synthetic", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {POINTS}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    data = np.column_stack([columns[name] for name in names]).astype("<f8")
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def noise_run(folder, gain, totals=TOTALS, gain_fc=None, fullscale=0.5):
    """Device densities flat over the band, each giving its rms in TOTALS times 1e-6."""
    scale = 1e-6 / math.sqrt(62.5e3)
    columns = {"frequency": BAND}
    power = np.zeros(POINTS)
    for device, rms in totals.items():
        columns[raw_name(device)] = np.full(POINTS, rms * scale)
        if device in noise.device_totals(totals):
            power += (rms * scale) ** 2
    columns["onoise_spectrum"] = np.sqrt(power)
    columns["inoise_spectrum"] = np.sqrt(power) / gain
    write_raw(folder / "noise.raw", columns)
    if gain_fc is None:
        gain_fc = float(np.interp(2e6, BAND, gain))
    (folder / "noise.params").write_text(f"gain_fc {gain_fc}\nfullscale_v {fullscale}\n")
    (folder / "cells.spice").write_text(EXTRACTED)


def run_noise(folder, capsys):
    code = noise.main([str(folder), "--netlist", str(folder / "cells.spice")])
    out = capsys.readouterr().out
    return code, out, dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_noise_figures_flat_gain(tmp_path, capsys):
    noise_run(tmp_path, np.full(POINTS, 10.0))
    code, _, printed = run_noise(tmp_path, capsys)
    assert code == 0
    total = 1e-6 * math.sqrt(32)
    assert float(printed["output_noise_uv"]) == pytest.approx(1e6 * total, rel=1e-4)
    assert float(printed["input_noise_uv"]) == pytest.approx(1e5 * total, rel=1e-4)
    expected_dbfs = 20 * math.log10(total / 10 / (0.5 / math.sqrt(2)))
    assert float(printed["input_noise_dbfs"]) == pytest.approx(expected_dbfs, abs=0.01)
    assert float(printed["input_noise_spread_dbfs"]) == pytest.approx(expected_dbfs, abs=0.01)
    assert float(printed["share_driver"]) == pytest.approx(9 / 32, rel=1e-4)
    assert float(printed["share_bridge"]) == pytest.approx(4 / 32, rel=1e-4)
    assert float(printed["share_sense"]) == pytest.approx(16 / 32, rel=1e-4)
    assert float(printed["share_dac"]) == pytest.approx(1 / 32, rel=1e-4)
    assert float(printed["share_source"]) == pytest.approx(2 / 32, rel=1e-4)
    assert float(printed["share_bias"]) == 0
    assert sum(float(printed[f"share_{group}"]) for group in noise.REPORTED) == pytest.approx(1)
    assert float(printed["spread_share_sense"]) == pytest.approx(16 / 32, rel=1e-4)
    assert float(printed["rin_noise_uv"]) == pytest.approx(2.0, rel=1e-4)


def test_noise_figures_peaked_gain(tmp_path, capsys):
    # the gain falls by 10 at the band edges, so flat output noise referred
    # frequency by frequency grows there
    gain = 10 / np.sqrt(1 + 99 * ((BAND - 2e6) / 31.25e3) ** 2)
    noise_run(tmp_path, gain)
    code, _, printed = run_noise(tmp_path, capsys)
    assert code == 0
    total = 1e-6 * math.sqrt(32)
    spread = math.sqrt(np.sum(np.diff(BAND) * ((1 / gain[1:] ** 2 + 1 / gain[:-1] ** 2) / 2))) * total / math.sqrt(62.5e3)
    assert float(printed["input_noise_uv"]) == pytest.approx(1e5 * total, rel=1e-4)
    assert float(printed["input_noise_spread_uv"]) == pytest.approx(1e6 * spread, rel=1e-4)
    assert float(printed["input_noise_spread_uv"]) > 5 * float(printed["input_noise_uv"])


def test_noise_gain_must_match_the_ac_run(tmp_path, capsys):
    noise_run(tmp_path, np.full(POINTS, 10.0), gain_fc=5.0)
    code, out, _ = run_noise(tmp_path, capsys)
    assert code == 1
    assert "gain at fc" in out


def test_silent_input_resistor_fails(tmp_path, capsys):
    silent = dict(TOTALS)
    silent["r.xdriver.x44.x0.rbody"] = 0.0
    silent["r.xdriver.x44.x0.rbody_thermal"] = 0.0
    noise_run(tmp_path, np.full(POINTS, 10.0), totals=silent)
    code, out, _ = run_noise(tmp_path, capsys)
    assert code == 1
    assert out.startswith("Error: noise:") and "x44" in out


def test_noise_nan_spectrum_fails(tmp_path, capsys):
    noise_run(tmp_path, np.full(POINTS, 10.0))
    raw = tmp_path / "noise.raw"
    blob = bytearray(raw.read_bytes())
    blob[-8:] = np.array([np.nan], dtype="<f8").tobytes()
    raw.write_bytes(bytes(blob))
    code, out, _ = run_noise(tmp_path, capsys)
    assert code == 1
    assert "non-finite" in out


def test_noise_truncated_raw_fails(tmp_path, capsys):
    noise_run(tmp_path, np.full(POINTS, 10.0))
    raw = tmp_path / "noise.raw"
    raw.write_bytes(raw.read_bytes()[:-8])
    code, out, _ = run_noise(tmp_path, capsys)
    assert code == 1
    assert "values, expected" in out


@pytest.mark.parametrize("absent", ["noise.raw", "noise.params"])
def test_noise_missing_files_fail(tmp_path, capsys, absent):
    noise_run(tmp_path, np.full(POINTS, 10.0))
    (tmp_path / absent).unlink()
    code, out, _ = run_noise(tmp_path, capsys)
    assert code == 1
    assert "no such file" in out


def test_noise_garbled_params_fail(tmp_path, capsys):
    noise_run(tmp_path, np.full(POINTS, 10.0))
    (tmp_path / "noise.params").write_text("gain_fc ten\nfullscale_v 0.5\n")
    code, out, _ = run_noise(tmp_path, capsys)
    assert code == 1
    assert "not a number" in out
