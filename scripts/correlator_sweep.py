#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# correlator_sweep.py  --  correlator sum against Cc error, model
# ------------------------------------------------------------------------------

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ENTRY = re.compile(r"^entry 1: loop sum (-?\d+), above ([01]), valid ([01])", re.M)


def sources():
    """The logic bench, the model without its tone testbench, and the RTL."""
    model = sorted((ROOT / "model").glob("*.sv"))
    package = [path for path in model if path.name.endswith("_pkg.sv")]
    blocks = [path for path in model if not path.name.endswith(("_pkg.sv", "_tb.sv"))]
    return ([ROOT / "tests" / "logic" / "khalba_testmode_tb.sv"] + package + blocks
            + [ROOT / "rtl" / "khalba_testmode.sv"])


def loop_sum(log):
    """The correlator's sum, above and valid of the first test-mode entry."""
    found = ENTRY.search(log)
    if not found:
        raise ValueError("no 'entry 1: loop sum' line")
    return int(found.group(1)), int(found.group(2)), int(found.group(3))


def main(argv=None):
    parser = argparse.ArgumentParser(description="correlator sum against Cc error")
    parser.add_argument("folder", help="output folder for correlator.csv")
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "model_tt.params"))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "correlator.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "khalba_testmode_tb"]
                           + [str(path) for path in sources()], capture_output=True, text=True)
    if build.returncode != 0:
        print(build.stderr, file=sys.stderr)
        return 1
    rows = []
    for percent in range(-8, 9, 2):
        result = subprocess.run(["vvp", "-n", str(binary), f"+params={arguments.params}",
                                 f"+cc_error={percent / 100}"], capture_output=True, text=True)
        try:
            total, above, valid = loop_sum(result.stdout)
        except ValueError as error:
            print(f"correlator_sweep: {percent}%: {error}", file=sys.stderr)
            return 1
        rows.append((percent, total, above, valid))
        print(f"cc_error {percent:+d}%: sum {total:+d}, above {above}, valid {valid}")
    with open(folder / "correlator.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cc_error_pct", "sum", "above", "valid"])
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
