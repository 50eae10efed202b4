"""Flow bench: runs flow/run.sh in the signoff run folder and prints the routed SAR's figures."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
ROUTE_LOG = Path("logs/ihp-sg13g2/sar/base/5_2_route.log")

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)

# Far beyond any real slack: OpenSTA reports about 1e30 where no path is constrained
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def number(text, what):
    if not NUMBER.fullmatch(text):
        raise FlowError(f"{what} is not a number: {text!r}")
    return float(text)


def figure(report, name):
    """The value of the one line 'name = number' in a report."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", report, re.MULTILINE)
    if not values:
        raise FlowError(f"no {name} in the report")
    if len(values) > 1:
        raise FlowError(f"{name} appears {len(values)} times in the report")
    return number(values[0], name)


def corner_slack(report, corner):
    """Worst of setup and hold slack in one corner's timing report, in ns."""
    found = re.findall(r"^corner\s*=\s*(\S+)\s*$", report, re.MULTILINE)
    if found != [corner]:
        raise FlowError(f"the report is for corner {found or 'none'}, not {corner}")

    setup = figure(report, "setup_slack_ns")
    hold = figure(report, "hold_slack_ns")
    for name, slack in (("setup", setup), ("hold", hold)):
        if abs(slack) >= NO_PATH_NS:
            raise FlowError(f"{corner} {name} slack of {slack:g} ns: no constrained path")
    return min(setup, hold)


def route_violations(log):
    """Violations left after the detailed router's last iteration."""
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    last = counts[-1]
    if not last.isdigit():
        raise FlowError(f"violation count is not an integer: {last!r}")
    return int(last)


def design_size(report):
    cells = figure(report, "cells")
    if not cells.is_integer() or cells <= 0:
        raise FlowError(f"cell count is not a positive integer: {cells:g}")
    area = figure(report, "core_area_um2")
    if area <= 0:
        raise FlowError(f"core area is not positive: {area:g}")
    return int(cells), area


def measure(work):
    work = Path(work)
    figures = {}
    for corner in CORNERS:
        report = read_report(work / f"timing_{corner}.rpt")
        figures[f"slack_{corner}_ns"] = corner_slack(report, corner)
        if corner == "slow":
            figures["cells"], figures["core_area_um2"] = design_size(report)
    figures["violations"] = route_violations(read_report(work / ROUTE_LOG))
    return figures


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # The flow's own output goes to stderr, so that only the figures reach stdout
    done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), work], stdout=sys.stderr, cwd=ROOT)
    if done.returncode != 0:
        print(f"error: flow/run.sh exited with {done.returncode}", file=sys.stderr)
        return 1

    try:
        figures = measure(work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    print(f"cells = {figures['cells']}")
    print(f"core_area_um2 = {figures['core_area_um2']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
