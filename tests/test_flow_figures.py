"""Flow figures of the trim logic"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402


def case(name):
    return str(CASES / name)


def run(*args):
    return subprocess.run(
        [sys.executable, str(ROOT / "flow" / "flow_figures.py"), *args],
        capture_output=True,
        text=True,
    )


def test_known_answer():
    result = flow_figures.figures([case("slow.txt"), case("fast.txt")], case("route_clean.json"))
    assert result["setup_slack_ns"] == pytest.approx(58.7009)
    assert result["hold_slack_ns"] == pytest.approx(0.1008)
    assert result["route_violations"] == 0


@pytest.mark.parametrize("order", [("slow_setup_miss.txt", "fast_hold_miss.txt"), ("fast_hold_miss.txt", "slow_setup_miss.txt")])
def test_worst_of_each_slack_in_either_order(order):
    result = flow_figures.figures([case(name) for name in order], case("route_clean.json"))
    assert result["setup_slack_ns"] == pytest.approx(-1.25)
    assert result["hold_slack_ns"] == pytest.approx(-0.05)


@pytest.mark.parametrize("order", [("slow.txt", "fast.txt"), ("fast.txt", "slow.txt")])
def test_hold_worst_at_fast_in_either_order(order):
    result = flow_figures.figures([case(name) for name in order], case("route_clean.json"))
    assert result["hold_slack_ns"] == pytest.approx(0.1008)
    assert result["setup_slack_ns"] == pytest.approx(58.7009)


def test_route_counts_add_and_repeated_metric_keeps_larger():
    result = flow_figures.figures([case("slow.txt"), case("fast.txt")], case("route_violations.json"))
    assert result["route_violations"] == 5


def test_printed_figures():
    completed = run("--timing", case("slow.txt"), case("fast.txt"), "--route", case("route_clean.json"))
    assert completed.returncode == 0
    lines = completed.stdout.splitlines()
    assert "setup_slack_ns = 58.7009" in lines
    assert "hold_slack_ns = 0.1008" in lines
    assert "route_violations = 0" in lines


@pytest.mark.parametrize(
    "timing, route",
    [
        (["slow.txt", "missing.txt"], "route_clean.json"),
        (["slow.txt", "fast.txt"], "missing.json"),
        (["slow.txt", "no_hold.txt"], "route_clean.json"),
        (["extra_field.txt", "fast.txt"], "route_clean.json"),
        (["not_number.txt", "fast.txt"], "route_clean.json"),
        (["unconstrained.txt", "fast.txt"], "route_clean.json"),
        (["slow.txt", "twice.txt"], "route_clean.json"),
        (["slow.txt"], "route_clean.json"),
        (["slow.txt", "slow.txt"], "route_clean.json"),
        (["slow.txt", "fast.txt"], "route_no_drc.json"),
        (["slow.txt", "fast.txt"], "route_cut.json"),
        (["slow.txt", "fast.txt"], "slow.txt"),
    ],
)
def test_missing_or_garbled_report_fails(timing, route):
    completed = run("--timing", *[case(name) for name in timing], "--route", case(route))
    assert completed.returncode != 0
    assert " = " not in completed.stdout
