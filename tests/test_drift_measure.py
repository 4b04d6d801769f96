"""Drift arithmetic and the temperature decks."""

import pytest

from measure.drift import (MeasureError, analysis_temperature, device_delvto, drift,
                           held_code_lines, make_deck)


def test_drift_picks_the_larger_change_in_either_order():
    assert drift({27.0: 0.1e-3, -20.0: 0.4e-3, 85.0: -1.1e-3}) == pytest.approx(1.2e-3)
    assert drift({27.0: 0.1e-3, -20.0: -1.1e-3, 85.0: 0.4e-3}) == pytest.approx(1.2e-3)


def test_drift_needs_the_reference():
    with pytest.raises(MeasureError, match="reference temperature"):
        drift({-20.0: 0.0, 85.0: 1e-3})


def test_drift_needs_another_temperature():
    with pytest.raises(MeasureError, match="away from the reference"):
        drift({27.0: 0.0})


def test_analysis_temperature_is_read_once():
    log = "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
    assert analysis_temperature(log) == 85.0


def test_two_temperatures_in_one_log_fail():
    log = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n")
    with pytest.raises(MeasureError, match="one analysis temperature"):
        analysis_temperature(log)


def test_delvto_is_read_and_a_missing_one_fails():
    log = "@m.x1.mdev[delvto] = -3.76357e-02\n"
    assert device_delvto(log, "m.x1.mdev") == pytest.approx(-0.0376357)
    with pytest.raises(MeasureError, match="no delvto"):
        device_delvto(log, "m.x2.mdev")


def test_held_code_drives_each_bit():
    lines = held_code_lines(0b100101)
    assert "ahold5 d_trim5 hold_high" in lines
    assert "ahold4 d_trim4 hold_low" in lines
    assert "ahold0 d_trim0 hold_high" in lines
    assert "ahold_search d_search hold_low" in lines
    with pytest.raises(MeasureError, match="outside 0 to 63"):
        held_code_lines(64)


TEMPLATE = """Huacol trimmed comparator offset
.include $ROOT/spice/huacol.spice
xdut a b huacol
adigital [d_clk d_reset_n d_start d_dout]
+ [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_search d_done] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_search.vvp"]
xbuf5 a_trim5 0 0 vlogic vlogic trim5 sky130_fd_sc_hd__buf_2
.control
tran 20p 1520n 0 1n
.endc
.end
"""


def test_decks_differ_only_in_digital_lines():
    search = make_deck(TEMPLATE, "/root", "h.spice", "n.spice", 27.0)
    held = make_deck(TEMPLATE, "/root", "h.spice", "n.spice", 85.0, code=5)
    assert ".temp 27\n" in search and ".temp 85\n" in held
    assert "/root/spice/huacol.spice" in held
    assert "adigital" in search and "adigital" not in held
    analog = [line for line in search.splitlines() if line.startswith("x")]
    assert analog == [line for line in held.splitlines() if line.startswith("x")]
    assert "print @m.xdut.xcomp.xinp1" in held


def test_deck_without_search_logic_fails():
    with pytest.raises(MeasureError, match="no single trim search"):
        make_deck(TEMPLATE.replace("adigital", "anything"), "/r", "h", "n", 85.0, code=5)


def test_search_image_is_named_in_lower_case():
    search = make_deck(TEMPLATE, "/Root/Upper", "h.spice", "n.spice", 27.0)
    assert 'sim_args=["./trim_search.vvp"]' in search
    assert "/Root/Upper/build" not in search


def test_template_without_the_search_image_fails():
    with pytest.raises(MeasureError, match="trim_search.vvp"):
        make_deck(TEMPLATE.replace("$ROOT/build/rtl/trim_search.vvp", "elsewhere.vvp"), "/r", "h", "n", 27.0)
