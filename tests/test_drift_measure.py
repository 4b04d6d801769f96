"""Drift arithmetic and the temperature decks."""

import pytest

from pathlib import Path

from measure.drift import (MeasureError, analysis_temperature, device_delvto, drift,
                           held_code_lines, make_deck, probe_devices)

EXTRACTED = (Path(__file__).parent / "cases" / "extracted_netlist.spice").read_text()
PROBES = ["@m.xdut.xcomp.x0.msky130_fd_pr__pfet_01v8_lvt[delvto]"]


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
    assert device_delvto(log, "@m.x1.mdev[delvto]") == pytest.approx(-0.0376357)
    with pytest.raises(MeasureError, match="no value"):
        device_delvto(log, "@m.x2.mdev[delvto]")


def test_garbled_delvto_fails():
    with pytest.raises(MeasureError, match="not a number"):
        device_delvto("@m.x1.mdev[delvto] = nan(x)\n", "@m.x1.mdev[delvto]")


def test_probes_are_found_by_their_gates_in_a_flat_cell():
    probes = probe_devices(EXTRACTED)
    assert probes == ["@m.xdut.xcomp.x0.msky130_fd_pr__pfet_01v8_lvt[delvto]",
                      "@m.xdut.xcomp.x1.msky130_fd_pr__pfet_01v8_lvt[delvto]",
                      "@m.xdut.xcomp.x6.msky130_fd_pr__pfet_01v8_lvt[delvto]",
                      "@m.xdut.xcomp.x7.msky130_fd_pr__pfet_01v8_lvt[delvto]"]


def test_probes_of_the_schematic_keep_their_names():
    root = Path(__file__).parent.parent
    text = (root / "spice" / "comparator.spice").read_text() + (root / "spice" / "huacol.spice").read_text()
    text += "".join(f".subckt {cell} A\n.ends\n" for cell in ("column_sink", "cds", "trim", "sr_latch"))
    assert "@m.xdut.xcomp.xinp1.msky130_fd_pr__pfet_01v8_lvt[delvto]" in probe_devices(text)


def test_netlist_without_an_input_gate_fails():
    with pytest.raises(MeasureError, match="gate on INN"):
        probe_devices(EXTRACTED.replace(" INN ", " INX "))


def test_netlist_without_the_comparator_fails():
    with pytest.raises(MeasureError, match="comparator, which the netlist does not define"):
        probe_devices(EXTRACTED.replace(".subckt comparator", ".subckt comparator_old"))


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
    search = make_deck(TEMPLATE, "/root", "h.spice", "n.spice", 27.0, PROBES)
    held = make_deck(TEMPLATE, "/root", "h.spice", "n.spice", 85.0, PROBES, code=5)
    assert ".temp 27\n" in search and ".temp 85\n" in held
    assert "/root/spice/huacol.spice" in held
    assert "adigital" in search and "adigital" not in held
    analog = [line for line in search.splitlines() if line.startswith("x")]
    assert analog == [line for line in held.splitlines() if line.startswith("x")]
    assert "print @m.xdut.xcomp.x0.msky130_fd_pr__pfet_01v8_lvt[delvto]" in held


def test_deck_without_search_logic_fails():
    with pytest.raises(MeasureError, match="no single trim search"):
        make_deck(TEMPLATE.replace("adigital", "anything"), "/r", "h", "n", 85.0, PROBES, code=5)


def test_search_image_is_named_in_lower_case():
    search = make_deck(TEMPLATE, "/Root/Upper", "h.spice", "n.spice", 27.0, PROBES)
    assert 'sim_args=["./trim_search.vvp"]' in search
    assert "/Root/Upper/build" not in search


def test_template_without_the_search_image_fails():
    with pytest.raises(MeasureError, match="trim_search.vvp"):
        make_deck(TEMPLATE.replace("$ROOT/build/rtl/trim_search.vvp", "elsewhere.vvp"), "/r", "h", "n", 27.0, PROBES)


def test_deck_without_probes_fails():
    with pytest.raises(MeasureError, match="no device to probe"):
        make_deck(TEMPLATE, "/r", "h", "n", 27.0, [])


def test_bench_fragment_is_written_in_place(tmp_path):
    (tmp_path / "benches").mkdir()
    fragment = TEMPLATE.split("\n", 2)[2].split(".control")[0]
    (tmp_path / "benches" / "part.spice").write_text(fragment)
    template = "Huacol trimmed comparator offset\n.include $ROOT/benches/part.spice\n.control\ntran 20p 1n 0 1n\n.endc\n"
    held = make_deck(template, str(tmp_path), "h.spice", "n.spice", 85.0, PROBES, code=5)
    assert "ahold0 d_trim0 hold_high" in held and "ahold1 d_trim1 hold_low" in held
    assert "benches/part.spice" not in held


def test_missing_fragment_fails(tmp_path):
    template = "title\n.include $ROOT/benches/none.spice\n.control\ntran 20p 1n 0 1n\n.endc\n"
    with pytest.raises(MeasureError, match="does not exist"):
        make_deck(template, str(tmp_path), "h", "n", 27.0, PROBES)


def test_the_offset_bench_makes_both_decks():
    root = Path(__file__).parent.parent
    template = (root / "benches" / "offset.spice").read_text()
    search = make_deck(template, str(root), "h.spice", "n.spice", 27.0, PROBES)
    held = make_deck(template, str(root), "h.spice", "n.spice", -20.0, PROBES, code=40)
    assert 'sim_args=["./trim_search.vvp"]' in search
    assert "adigital" not in held and "ahold3 d_trim3 hold_high" in held
