"""Figures of the trim search flow run."""

import re
import sys
from pathlib import Path

ROUTE_LOG = "logs/sky130hd/trim_search/base/5_2_route.log"
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK = re.compile(r"^worst_(setup|hold)_ns = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)


def route_violations(text):
    """Violations left after the router's last iteration."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise ValueError("no detailed-route violation count in the route log")
    return int(counts[-1])


def worst_slack(text):
    """Worst of the setup and the hold slack printed by slack.tcl, in ns."""
    # A misnamed port or a missing view only warns in OpenSTA, and leaves its paths untimed
    warnings = re.findall(r"^\[(?:WARNING STA|ERROR)[^\]]*\].*$", text, re.MULTILINE)
    if warnings:
        raise ValueError(f"the timing run warned: {warnings[0]}")
    slacks = dict()
    for check, value in SLACK.findall(text):
        if check in slacks:
            raise ValueError(f"two {check} slacks in one log")
        slacks[check] = float(value)
        # OpenSTA reports a huge slack where no path is constrained
        if abs(slacks[check]) > 1000.0:
            raise ValueError(f"no constrained {check} path")
    if set(slacks) != {"setup", "hold"}:
        raise ValueError("the log lacks a setup or a hold slack")
    return min(slacks.values())


def main(run):
    run = Path(run)
    figures = {"route_violations": route_violations((run / ROUTE_LOG).read_text())}
    for corner in ("slow", "fast"):
        figures[f"slack_{corner}_ns"] = worst_slack((run / f"slack_{corner}.log").read_text())
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: figures.py RUN_FOLDER")
    try:
        main(sys.argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"flow figures: {error}")
