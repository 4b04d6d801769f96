"""Tests of the column model's parameters, readers and figures."""

from pathlib import Path

import pytest

from measure import model
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"
LSB = model.LSB_MV


def test_log_figure_reads_the_echoed_value():
    log = "trip: bisecting\noffset_mv = -1.25\nstep0_mv = 0.81\n"
    assert model.log_figure(log, "offset_mv") == -1.25
    assert model.log_figures(log, ["step0_mv"]) == {"step0_mv": 0.81}


@pytest.mark.parametrize("log", ["step0_mv = 0.8\n", "offset_mv = 1\noffset_mv = 2\n", "offset_mv = nan\n",
                                 "offset_mv = 1.2.3\n"])
def test_log_figure_fails_on_a_missing_repeated_or_garbled_value(log):
    with pytest.raises(MeasureError):
        model.log_figure(log, "offset_mv")


def test_parameters_round_trip(tmp_path):
    values = model.read_parameters(CASES / "model_parameters.txt")
    assert values["cds_gain"] == 0.8 and values["step5_mv"] == 25.6
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, values, "written by a test")
    assert model.read_parameters(path) == values
    assert path.read_text().startswith("# written by a test\n")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("step5_mv = 25.6\n", ""),
    lambda text: text + "step5_mv = 25.6\n",
    lambda text: text + "gain_db = 3\n",
    lambda text: text.replace("noise_mv = 0.5", "noise_mv 0.5"),
    lambda text: text.replace("cds_gain = 0.8", "cds_gain = 0.8x"),
])
def test_parameters_fail_when_incomplete_or_garbled(tmp_path, change):
    path = tmp_path / "parameters.txt"
    path.write_text(change((CASES / "model_parameters.txt").read_text()))
    with pytest.raises(MeasureError):
        model.read_parameters(path)


def test_write_parameters_needs_every_value(tmp_path):
    values = model.read_parameters(CASES / "model_parameters.txt")
    del values["half_step_mv"]
    with pytest.raises(MeasureError):
        model.write_parameters(tmp_path / "parameters.txt", values, "incomplete")


ROWS = """code = 62
held_mv = 241.5
trim_code = 25
offset_after_trim_mv = 0.4
model: failed conversion, no high decision in 128 ramp steps
code = -1
held_mv = 600.0
trim_code = 24
offset_after_trim_mv = -0.4
"""


def test_model_rows_read_each_row():
    rows = model.model_rows(ROWS)
    assert [row["code"] for row in rows] == [62, -1]
    assert rows[0]["held_mv"] == 241.5 and rows[1]["trim_code"] == 24


@pytest.mark.parametrize("output", ["", ROWS + "code = 3\n", ROWS.replace("held_mv = 600.0", "held 600"),
                                    ROWS + "VVP ERROR: something\n", ROWS.replace("trim_code = 25", "code = 25")])
def test_model_rows_fail_on_garbled_output(output):
    with pytest.raises(MeasureError):
        model.model_rows(output)


def test_code_difference_picks_the_largest_in_both_orders():
    first = {0.1: 13, 0.5: 62, 0.9: 113}
    second = {0.1: 14, 0.5: 62, 0.9: 115}
    assert model.code_difference_max(first, second) == 2
    assert model.code_difference_max(second, first) == 2


@pytest.mark.parametrize("first, second", [
    ({0.1: 13, 0.5: -1}, {0.1: 13, 0.5: 62}),
    ({0.1: 13, 0.5: 62}, {0.1: 13, 0.5: 128}),
    ({0.1: 13}, {0.1: 13, 0.5: 62}),
    ({}, {}),
])
def test_code_difference_fails_on_a_failed_or_missing_conversion(first, second):
    with pytest.raises(MeasureError):
        model.code_difference_max(first, second)


def test_deck_takes_header_netlist_and_parameters():
    template = "Title of the bench\n.include $ROOT/spice/huacol.spice\n.model x d_cosim sim_args=[\"$ROOT/build/rtl/trim_search.vvp\"]\n"
    deck = model.make_deck(template, "/project", "/run/header.spice", "/run/cells.spice", {"level": 0.5},
                           search_image=True)
    lines = deck.splitlines()
    assert lines[:4] == ["Title of the bench", ".include /run/header.spice", ".include /run/cells.spice",
                         ".param level=0.5"]
    assert ".include /project/spice/huacol.spice" in lines
    assert "./trim_search.vvp" in deck and "$ROOT" not in deck


def test_deck_without_the_search_image_fails():
    with pytest.raises(MeasureError):
        model.make_deck("Title\n.include $ROOT/x\n", "/project", "h", "n", search_image=True)


def staircase(offset_lsb, wide_code=None, extra_lsb=0.0, scale=1.0, below=1e-4, above=1e-4):
    """Sweep points around each transition of a staircase, one code optionally wider."""
    points = []
    edge = (0.5 + offset_lsb) * LSB
    for code in range(1, model.RAMP_STEPS):
        if wide_code is not None and code == wide_code + 1:
            edge += extra_lsb * LSB * scale
        points += [(edge - below, code - 1), (edge + above, code)]
        edge += LSB * scale
    return points


@pytest.mark.parametrize("scale, error_pct", [(1.02, 2.0), (0.97, -3.0)])
def test_gain_error_has_its_sign_and_size(scale, error_pct):
    result = model.linearity(model.transitions(staircase(0.0, scale=scale)))
    assert result["gain_error_pct"] == pytest.approx(error_pct, abs=1e-3)
    assert max(abs(value) for value in result["dnl"].values()) < 1e-6


def test_transition_is_the_middle_of_an_uneven_bracket():
    edges = model.transitions(staircase(0.0, below=0.3, above=0.1))
    assert edges[1] == pytest.approx(0.5 * LSB - 0.1, abs=1e-9)


def test_ideal_staircase_has_no_dnl_or_inl():
    result = model.linearity(model.transitions(staircase(0.25)))
    assert max(abs(value) for value in result["dnl"].values()) < 1e-6
    assert max(abs(value) for value in result["inl"].values()) < 1e-6
    assert result["offset_lsb"] == pytest.approx(0.25, abs=1e-4)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-4)


def test_wide_code_shows_in_dnl_with_its_sign():
    result = model.linearity(model.transitions(staircase(0.0, wide_code=64, extra_lsb=0.5)))
    width = 1 + 0.5 / 126
    assert result["dnl"][64] == pytest.approx(1.5 / width - 1, abs=1e-4)
    assert result["dnl"][63] == pytest.approx(1 / width - 1, abs=1e-4)
    assert result["inl"][65] == pytest.approx(0.5 - 64 * 0.5 / 126, abs=1e-4)
    assert result["inl"][64] == pytest.approx(-63 * 0.5 / 126, abs=1e-4)


def test_missing_or_falling_transitions_fail():
    points = staircase(0.0)
    with pytest.raises(MeasureError):
        model.linearity(model.transitions(points[:-2]))
    with pytest.raises(MeasureError):
        model.transitions(points + [(points[-1][0] + 1, 3)])
    with pytest.raises(MeasureError):
        model.transitions([(0.0, 0), (1.0, 2)])
