"""Tests of the fine-ramp deck rewrite."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("fine_trip", Path(__file__).parents[1] / "benches" / "fine_trip.py")
fine_trip = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fine_trip)

DECK = """title
brampp rampp_source 0 v = {vcm} - {lsb}*ramp_steps(ramp_phase(time))
.control
tran 20p 3070n
.endc
.end
"""


def test_staircase_starts_six_millivolts_below_the_held_level():
    deck = fine_trip.fine_deck(DECK, 245.0)
    assert "*0.239 -" in deck
    assert "- 0.0001*ramp_steps" in deck
    assert "{lsb}" not in deck


def test_control_block_is_replaced():
    deck = fine_trip.fine_deck(DECK, 50.0)
    assert deck.count(".control") == 1
    assert "trip_error_mv" in deck
    assert deck.rstrip().endswith(".end")


def test_deck_without_a_ramp_fails():
    with pytest.raises(SystemExit, match="brampp"):
        fine_trip.fine_deck(DECK.replace("brampp", "vrampp"), 50.0)


def test_deck_without_control_fails():
    with pytest.raises(SystemExit, match="control"):
        fine_trip.fine_deck(DECK.replace(".control", "").replace(".endc", ""), 50.0)
