"""Tests of the trim-search bench and flow figures."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_bench = load("logic_bench", "benches/logic_bench.py")
figures = load("flow_figures", "flow/figures.py")

BENCH_OUTPUT = """sar_bench: 400 searches, steps 0.8 mV x 2^k with 3% spread
FAIL at 190.0 ns: search 0 held SEARCH high for 5 decisions
sar_bench: 50 searches, 19 beyond the span, 12 failures
failures = 12
model/sar_bench.sv:195: $finish called at 49120000 (1ps)
"""


# Bench figure
def test_bench_figure_is_read_from_its_own_line():
    assert logic_bench.figure(BENCH_OUTPUT, "failures") == 12


def test_bench_figure_missing_fails():
    with pytest.raises(ValueError):
        logic_bench.figure(BENCH_OUTPUT, "unknown_outputs")


def test_bench_figure_garbled_or_repeated_fails():
    with pytest.raises(ValueError):
        logic_bench.figure("failures = x\n", "failures")
    with pytest.raises(ValueError):
        logic_bench.figure("failures = 0\nfailures = 3\n", "failures")


# Route violations
def test_route_violations_take_the_last_iteration():
    text = (CASES / "route_log_excerpt.log").read_text()
    assert figures.route_violations(text) == 0


def test_route_violations_left_over_are_counted():
    text = (CASES / "route_log_excerpt.log").read_text()
    text += "[INFO DRT-0199]   Number of violations = 4.\n"
    assert figures.route_violations(text) == 4


def test_route_log_without_a_count_fails():
    with pytest.raises(ValueError):
        figures.route_violations("[INFO DRT-0199]   Number of violations = seven.\n")
    with pytest.raises(ValueError):
        figures.route_violations("")


# Slack
def test_slack_excerpt_gives_the_setup_slack():
    text = (CASES / "slack_slow_excerpt.log").read_text()
    assert figures.worst_slack(text) == pytest.approx(0.0369)


@pytest.mark.parametrize("setup, hold, worst", [("0.5", "-0.2", -0.2), ("-0.3", "0.1", -0.3)])
def test_slack_is_the_worst_of_both_checks(setup, hold, worst):
    text = f"worst_setup_ns = {setup}\nworst_hold_ns = {hold}\n"
    assert figures.worst_slack(text) == pytest.approx(worst)


@pytest.mark.parametrize("text", [
    "worst_setup_ns = 0.5\n",
    "worst_setup_ns = 0.5\nworst_hold_ns = nan\n",
    "worst_setup_ns = 0.5\nworst_hold_ns = 0.2\nworst_hold_ns = 0.1\n",
    "worst_setup_ns = 100000000000000000000.0000\nworst_hold_ns = 0.2\n",
])
def test_slack_missing_garbled_or_unconstrained_fails(text):
    with pytest.raises(ValueError):
        figures.worst_slack(text)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(OSError):
        figures.main(tmp_path)


def test_slack_log_with_a_timing_warning_fails():
    text = ("[WARNING STA-0366] port 'd_out' not found.\n" + (CASES / "slack_slow_excerpt.log").read_text())
    with pytest.raises(ValueError):
        figures.worst_slack(text)
