"""Tests of the ngspice log reader."""

import pytest

from measure import ngspice


def test_clean_log_has_no_problems():
    log = "Circuit: pair offset bench\nDoing analysis at TEMP = 27.000000\ndout_mid = 1.79e+00\n"
    assert ngspice.problems(log) == []


@pytest.mark.parametrize("line", [
    "Error: no such vector v(dout)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "meas tran dout_mid find v(dout) at=24n failed!",
    "Error on line 12 : xcmp ...",
    "Unable to open input file",
])
def test_error_lines_are_found(line):
    assert ngspice.problems(f"Circuit: x\n{line}\n") != []


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(tmp_path / "absent.sp", timeout=60)
