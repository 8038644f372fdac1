#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# figures.py  --  slack and route figures of the flow run
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS  = ("setup", "hold")
ROUTE_KEY = "detailedroute__route__drc_errors"


class FigureError(Exception):
    pass


def corner_slack(text, corner):
    """Worst of the setup and hold slack that sta.tcl printed for one corner."""
    slacks = []
    for check in CHECKS:
        name = f"{corner}_{check}_ns"
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FigureError(f"{name}: {len(found)} lines, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise FigureError(f"{name}: not a number: {found[0]}") from None
        if not math.isfinite(value):
            raise FigureError(f"{name}: {found[0]}")
        slacks.append(value)
    return min(slacks)


def route_violations(metrics):
    """Violations left by the detailed router, from the flow's route metrics."""
    if ROUTE_KEY not in metrics:
        raise FigureError(f"{ROUTE_KEY} missing from the route metrics")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"{ROUTE_KEY}: not a count: {value!r}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sta", nargs=len(CORNERS), required=True, metavar="LOG",
                        help="sta.tcl logs, slow corner first")
    parser.add_argument("--route", required=True, metavar="JSON",
                        help="metrics of the detailed-route step")
    args = parser.parse_args(argv)

    try:
        lines = []
        for corner, log in zip(CORNERS, args.sta):
            slack = corner_slack(Path(log).read_text(), corner)
            lines.append(f"slack_{corner}_ns = {slack:.3f}")
        metrics = json.loads(Path(args.route).read_text())
        lines.append(f"route_violations = {route_violations(metrics)}")
    except (OSError, ValueError, FigureError) as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
