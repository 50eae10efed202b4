import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

SLOW = """\
corner = slow
setup_slack_ns = 49.0327
hold_slack_ns = 0.3903
cells = 197
core_area_um2 = 9906.62
Startpoint: rst_n (input port clocked by clk)
"""

FAST = """\
corner = fast
setup_slack_ns = 49.4752
hold_slack_ns = 0.1345
cells = 197
core_area_um2 = 9906.62
"""

ROUTE = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 42.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 25.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
Total wire length = 4522 um.
"""


def write_run(folder, slow=SLOW, fast=FAST, route=ROUTE):
    if slow is not None:
        (folder / "timing_slow.rpt").write_text(slow)
    if fast is not None:
        (folder / "timing_fast.rpt").write_text(fast)
    if route is not None:
        log = folder / flow.ROUTE_LOG
        log.parent.mkdir(parents=True)
        log.write_text(route)


# Known reports

def test_known_run(tmp_path):
    write_run(tmp_path)
    figures = flow.measure(tmp_path)
    assert figures == {
        "slack_slow_ns": pytest.approx(0.3903),
        "slack_fast_ns": pytest.approx(0.1345),
        "violations": 3,
        "cells": 197,
        "core_area_um2": pytest.approx(9906.62),
    }


def test_last_iteration_counts():
    assert flow.route_violations(ROUTE) == 3
    assert flow.route_violations(ROUTE + "[INFO DRT-0199]   Number of violations = 0.\n") == 0


# Worst of setup and hold

@pytest.mark.parametrize("setup, hold, worst", [
    ("2.5", "0.75", 0.75),
    ("0.75", "2.5", 0.75),
    ("-1.25", "0.5", -1.25),
    ("0.5", "-1.25", -1.25),
])
def test_worst_of_setup_and_hold(setup, hold, worst):
    report = f"corner = fast\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"
    assert flow.corner_slack(report, "fast") == pytest.approx(worst)


# Missing or garbled input

def test_missing_report(tmp_path):
    write_run(tmp_path, fast=None)
    with pytest.raises(flow.FlowError, match="timing_fast.rpt"):
        flow.measure(tmp_path)


def test_missing_route_log(tmp_path):
    write_run(tmp_path, route=None)
    with pytest.raises(flow.FlowError, match="5_2_route.log"):
        flow.measure(tmp_path)


def test_missing_hold_section():
    report = SLOW.replace("hold_slack_ns = 0.3903\n", "")
    with pytest.raises(flow.FlowError, match="hold_slack_ns"):
        flow.corner_slack(report, "slow")


def test_missing_violation_count():
    with pytest.raises(flow.FlowError, match="violation count"):
        flow.route_violations("Total wire length = 4522 um.\n")


def test_wrong_corner():
    with pytest.raises(flow.FlowError, match="corner"):
        flow.corner_slack(SLOW, "fast")


@pytest.mark.parametrize("value", ["0.3x9", "", "nan", "-inf", "1.2.3"])
def test_garbled_slack(value):
    report = SLOW.replace("0.3903", value)
    with pytest.raises(flow.FlowError, match="hold_slack_ns"):
        flow.corner_slack(report, "slow")


def test_garbled_violation_count():
    with pytest.raises(flow.FlowError, match="not an integer"):
        flow.route_violations("[INFO DRT-0199]   Number of violations = 1O.\n")


def test_unconstrained_slack():
    report = SLOW.replace("49.0327", "1000000000000000019884624838656.0000")
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.corner_slack(report, "slow")


def test_repeated_figure():
    with pytest.raises(flow.FlowError, match="2 times"):
        flow.corner_slack(SLOW + "hold_slack_ns = 5.0\n", "slow")


def test_garbled_cell_count():
    with pytest.raises(flow.FlowError, match="cell count"):
        flow.design_size(SLOW.replace("cells = 197", "cells = 19.7"))


# The bench itself

def test_bench_needs_its_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() == 1
    assert capsys.readouterr().err.startswith("error:")
