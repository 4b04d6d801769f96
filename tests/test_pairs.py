"""Tests of the pair classifier and the bisection reader."""

from pathlib import Path

import pytest

from measure import pairs

NETLIST = (Path(__file__).parent / "cases" / "pairs_netlist.spice").read_text()
TOP = [("xcmp", "comparator"), ("xtrim", "trim")]


def test_devices_walk_the_hierarchy():
    found = pairs.devices(NETLIST, TOP)
    paths = [path for path, *_ in found]
    assert len(found) == 13
    assert "@m.xcmp.xm1a.msky130_fd_pr__pfet_01v8_lvt[delvto]" in paths
    assert "@m.xcmp.xbuf.xmn.msky130_fd_pr__nfet_01v8[delvto]" in paths
    assert "@m.xtrim.xc1.msky130_fd_pr__pfet_01v8[delvto]" in paths


@pytest.mark.parametrize("pair, expected", [
    (1, {"xm1a", "xm1b", "xm4"}),
    (2, {"xm2a", "xm2b", "xm3"}),
    (3, {"xm10", "xm11"}),
    (4, {"xm7", "xm8"}),
])
def test_each_pair_keeps_only_its_devices(pair, expected):
    chosen = pairs.varied(pairs.devices(NETLIST, TOP), pair)
    assert {path.split(".")[2] for path, *_ in chosen} == expected


def test_sampled_ramp_gates_are_the_reference_pair():
    text = NETLIST.replace("RAMPP TA", "ramp_p TA").replace("RAMPN TB", "ramp_n TB")
    chosen = pairs.varied(pairs.devices(text, TOP), 2)
    assert {path.split(".")[2] for path, *_ in chosen} == {"xm2a", "xm2b", "xm3"}


def test_every_device_for_pair_five():
    found = pairs.devices(NETLIST, TOP)
    assert pairs.varied(found, 5) == found


def test_unknown_pair_fails():
    with pytest.raises(pairs.MeasureError):
        pairs.varied(pairs.devices(NETLIST, TOP), 6)


def test_missing_subcircuit_fails():
    with pytest.raises(pairs.MeasureError, match="no subcircuit"):
        pairs.devices(NETLIST, [("xcmp", "comparator"), ("xlatch", "sr_latch")])


def test_netlist_without_the_pair_fails():
    text = NETLIST.replace("INP TA", "INX TA").replace("INN TB", "INX TB")
    with pytest.raises(pairs.MeasureError, match="matches 0 devices"):
        pairs.varied(pairs.devices(text, TOP), 1)


def test_trip_gives_offset_with_its_sign():
    log = "trip_low = 3.0e-03\ntrip_high = 3.002e-03\nends_ok = 1\n"
    assert pairs.trip_offset_mv(log) == pytest.approx(-3.001, abs=1e-6)
    log = "trip_low = -1.5e-03\ntrip_high = -1.49e-03\nends_ok = 1\n"
    assert pairs.trip_offset_mv(log) == pytest.approx(1.495, abs=1e-6)


@pytest.mark.parametrize("log, message", [
    ("", "no bisection result"),
    ("trip_low = 1e-3\ntrip_high = 1.001e-3\nends_ok = 0\n", "outside the bisection window"),
    ("trip_low = 1e-3\ntrip_high = 5e-3\nends_ok = 1\n", "did not close"),
    ("trip_low = 1e-3\ntrip_high = 1.8e-3\nends_ok = 1\n", "did not close"),
    ("trip_low = abc\ntrip_high = 1e-3\nends_ok = 1\n", "not a number"),
])
def test_bad_bisection_logs_fail(log, message):
    with pytest.raises(pairs.MeasureError, match=message):
        pairs.trip_offset_mv(log)


EXTRACTED = (Path(__file__).parent / "cases" / "extracted_netlist.spice").read_text()
EXTRACTED_TOP = [("xcmp", "comparator"), ("xtrim", "trim"), ("xlatch", "sr_latch")]


@pytest.mark.parametrize("pair, expected", [
    (1, {"x0", "x1", "x6", "x7"}),
    (2, {"x2", "x3", "x4", "x5"}),
    (3, {"x10", "x11"}),
    (4, {"x8", "x9"}),
])
def test_pairs_of_a_flat_renumbered_cell(pair, expected):
    chosen = pairs.varied(pairs.devices(EXTRACTED, EXTRACTED_TOP), pair)
    assert {path.split(".")[2] for path, *_ in chosen} == expected


def test_every_device_of_the_extracted_cells():
    found = pairs.devices(EXTRACTED, EXTRACTED_TOP)
    # fourteen MOS in the comparator, two in the trim, two in the latch; the capacitors are not MOS
    assert len(found) == 18
    assert "@m.xtrim.x1.msky130_fd_pr__nfet_01v8[delvto]" in [path for path, *_ in found]


def test_pair_on_one_side_only_fails():
    text = EXTRACTED.replace("X6 D1 INN", "X6 D1 INP").replace("X7 source_b INN", "X7 source_b INP")
    with pytest.raises(pairs.MeasureError, match="one side only"):
        pairs.varied(pairs.devices(text, EXTRACTED_TOP), 1)


def test_inline_comment_is_not_a_model():
    text = NETLIST.replace("XM1a D2 INP TA VDD18 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5",
                           "XM1a D2 INP TA VDD18 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 $ area for offset sigma")
    assert len(pairs.devices(text, TOP)) == 13


def test_undefined_cell_below_the_top_fails():
    text = EXTRACTED.replace(".subckt sr_latch", ".subckt sr_latch_old")
    with pytest.raises(pairs.MeasureError, match="sr_latch, which the netlist does not define"):
        pairs.devices(text, [("xdut", "huacol")])
