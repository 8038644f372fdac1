#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py  --  channel noise and its shares from a noise run
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


# first instance on a device's path, to the group it counts in
GROUPS = {
    "xdriver":     "driver",
    "xbridge":     "bridge",
    "rm":          "bridge",
    "xsense":      "sense",
    "xdac":        "dac",
    "xbias":       "bias",
    "xcomparator": "comparator",
    "rinp":        "source",
    "rinn":        "source",
}
REPORTED    = ("driver", "bridge", "sense", "dac", "bias", "comparator", "source", "other")
SUM_MARGIN  = 0.02
GAIN_MARGIN = 0.05
FC          = 2e6

DEVICE = re.compile(r"^onoise[._](.+)$")


class NoiseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Names and data of a real binary ngspice rawfile, as ({name: column}, points)."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path}: not a binary rawfile")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) >= 2 and words[0].isdigit():
                names.append(words[1].lower())
                continue
            in_variables = False
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise NoiseError(f"{path}: complex data, expected a noise spectrum")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count") from None
    if len(names) != count or count < 2:
        raise NoiseError(f"{path}: {len(names)} names for {count} variables")
    data = np.frombuffer(blob[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size != count * points:
        raise NoiseError(f"{path}: {data.size} values, expected {count * points}")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        bad = [names[index] for index in np.flatnonzero(~np.all(np.isfinite(data), axis=0))]
        raise NoiseError(f"{path}: non-finite values in {bad[0]} and {len(bad) - 1} more")
    return {name: data[:, index] for index, name in enumerate(names)}, points


def read_params(path, required):
    """Read 'name value' lines that the deck echoed into a file."""
    try:
        return measure.read_params(path, required)
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None


def driver_input_resistors(netlist):
    """Instance names of the poly resistors on the driver's input pins.

    The schematic and the extracted netlist name them differently, so they
    are found by their nodes.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise NoiseError(f"{netlist}: no such file")
    text = netlist.read_text().replace("\n+", " ")
    match = re.search(r"(?ims)^\.subckt\s+khalba_driver\s+(.*?)^\.ends", text)
    if not match:
        raise NoiseError(f"{netlist}: no subcircuit khalba_driver")
    found = []
    for line in match[1].splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("x"):
            continue
        if any("res_high_po" in word.lower() for word in words) and {"inp", "inn"} & {word.lower() for word in words[1:3]}:
            found.append(words[0].lower())
    if not found:
        raise NoiseError(f"{netlist}: no res_high_po on inp or inn in khalba_driver")
    return found


# ------------------------------------------------------------------------------
# Integration and grouping
# ------------------------------------------------------------------------------

def band_rms(frequency, density):
    """rms over the swept band of a noise density in V/sqrt(Hz), trapezoidal in power."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("noise sweep has fewer than 3 points or is not increasing")
    if np.any(power < 0) or np.any(np.asarray(density) < 0):
        raise NoiseError("negative noise density")
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def device_totals(contributions):
    """Keep each device's own total and drop its parts.

    ngspice lists a device's total and then its parts under the same name
    with a suffix (r1_thermal, m.x1.m0.id), so a name that extends another
    listed name by '_' or '.' is a part.
    """
    names = set(contributions)
    kept = {}
    for name in sorted(names):
        if any(name[:index] in names for index, letter in enumerate(name) if index and letter in "._"):
            continue
        kept[name] = contributions[name]
    return kept


def instance_of(device):
    """First instance on a device's path: m.xdriver.x16.m0 is in xdriver, rm is rm."""
    parts = device.split(".")
    return parts[1] if len(parts) > 1 else parts[0]


def group_shares(contributions, total):
    """Each group's share of the total noise power; the devices must add up to it."""
    if total <= 0:
        raise NoiseError("total noise is zero")
    powers = {}
    for device, rms in device_totals(contributions).items():
        group = GROUPS.get(instance_of(device), "other")
        powers[group] = powers.get(group, 0.0) + rms ** 2
    summed = sum(powers.values())
    if abs(summed / total ** 2 - 1) > SUM_MARGIN:
        raise NoiseError(f"device contributions add to {summed / total ** 2:.3f} of the total power")
    return {group: power / total ** 2 for group, power in powers.items()}


def instance_noise(contributions, path):
    """Total rms noise of every device under an instance path such as xdriver.x44."""
    prefix = path.lower() + "."
    found = [rms for device, rms in device_totals(contributions).items()
             if device.split(".", 1)[-1].startswith(prefix)]
    if not found:
        raise NoiseError(f"no noise contribution from {path}")
    return math.sqrt(sum(rms ** 2 for rms in found))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(folder, netlist):
    folder = Path(folder)
    spectra, _ = read_raw(folder / "noise.raw")
    params = read_params(folder / "noise.params", ("gain_fc", "fullscale_v"))
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in spectra:
            raise NoiseError(f"noise.raw: no {name}")
    frequency = spectra["frequency"]
    output = spectra["onoise_spectrum"]
    if np.any(spectra["inoise_spectrum"] <= 0):
        raise NoiseError("noise.raw: input-referred density is not positive")
    gain = output / spectra["inoise_spectrum"]

    # the gain that ngspice refers by must be the one the deck measured
    gain_fc = params["gain_fc"]
    if abs(np.interp(FC, frequency, gain) / gain_fc - 1) > GAIN_MARGIN:
        raise NoiseError(f"gain at fc is {np.interp(FC, frequency, gain):.4g} in the noise run, "
                         f"{gain_fc:.4g} in the AC run")

    devices = {match[1]: spectra[name] for name in spectra if (match := DEVICE.match(name)) and name != "onoise_spectrum"}
    if not devices:
        raise NoiseError("noise.raw: no device contributions")
    output_rms = band_rms(frequency, output)
    spread_rms = band_rms(frequency, spectra["inoise_spectrum"])
    shares = group_shares({name: band_rms(frequency, density) for name, density in devices.items()}, output_rms)
    spread = group_shares({name: band_rms(frequency, density / gain) for name, density in devices.items()}, spread_rms)

    fullscale_rms = params["fullscale_v"] / math.sqrt(2)
    result = {
        "output_noise_uv":         1e6 * output_rms,
        "input_noise_uv":          1e6 * output_rms / gain_fc,
        "input_noise_dbfs":        20 * math.log10(output_rms / gain_fc / fullscale_rms),
        "input_noise_spread_uv":   1e6 * spread_rms,
        "input_noise_spread_dbfs": 20 * math.log10(spread_rms / fullscale_rms),
    }
    for group in REPORTED:
        result[f"share_{group}"] = shares.get(group, 0.0)
    for group in REPORTED:
        result[f"spread_share_{group}"] = spread.get(group, 0.0)

    resistor = driver_input_resistors(netlist)[0]
    rin_noise = instance_noise({name: band_rms(frequency, density) for name, density in devices.items()},
                               f"xdriver.{resistor}")
    if rin_noise <= 0:
        raise NoiseError(f"the driver's input resistor {resistor} makes no noise")
    result["rin_noise_uv"] = 1e6 * rin_noise
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="channel noise from a KHALBA noise run")
    parser.add_argument("folder", nargs="?", default=None, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--netlist", default=None, help="cells of the run (default: $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not folder or not netlist:
        print("Error: noise: give the run folder and its netlist, or set SIGNOFF_DIR and SIGNOFF_NETLIST")
        return 2
    try:
        found = figures(folder, netlist)
    except NoiseError as error:
        # signoff fails a post that prints an error line, and the exit code
        # fails a run by hand
        print(f"Error: noise: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
