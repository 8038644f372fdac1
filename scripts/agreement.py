#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# agreement.py  --  model against transistors on the peak sense output
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
from measure import MeasureError, modulator  # noqa: E402


ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Undefined parameter")


def echoed(log, name):
    """The value of a 'name = value' line that the deck echoed."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise MeasureError(f"the modulator run printed no {name}")
    return float(found[-1])


def transistor_run(folder):
    """The make typ modulator deck at this corner, with the cells signoff lists."""
    body = (ROOT / "benches" / "modulator.sp").read_text().splitlines()[1:]
    deck = ["KHALBA modulator, agreement with the model",
            f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    deck += [line.replace("$ROOT", str(ROOT)) for line in body]
    (folder / "modulator.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", "modulator.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "modulator.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or bad:
        raise MeasureError("modulator run failed: " + (bad[0] if bad else f"exit {result.returncode}"))
    return log


def peak_error_db(model_peak, transistor_peak):
    """20 log10 of the model's peak over the transistors'."""
    if not (model_peak > 0 and transistor_peak > 0):
        raise MeasureError("a peak sense output is not positive")
    return 20 * math.log10(model_peak / transistor_peak)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    try:
        log = transistor_run(folder)
        code = int(round(echoed(log, "trim_code")))
        fullscale = echoed(log, "fullscale_v")
        params, _, figures = modulator(folder)
        transistor_peak = figures["sense_peak_v"]

        # the same tone, trim code and window on the model
        params_path = folder / "model.params"
        model.block_runs(params_path, code)
        binary = model.build(folder)
        clocks = int(round(params["clocks"]))
        skip = int(round(params["tstart"] * params["fs"]))
        _, model_peak = model.run(binary, params_path, folder, -6, params["fin"], skip, clocks,
                                  fullscale)
        error = peak_error_db(model_peak, transistor_peak)
    except (MeasureError, KeyError) as problem:
        print(f"agreement: {problem}", file=sys.stderr)
        return 1
    print(f"transistor_peak_v = {transistor_peak:.6g}")
    print(f"model_peak_v = {model_peak:.6g}")
    print(f"peak_error_db = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
