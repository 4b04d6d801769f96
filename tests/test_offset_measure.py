"""Trip point and offset of the clocked sweep."""

import pytest

from measure import offset
from measure.offset import MeasureError, offset_at_trip, sweep_offset, trip_step


def test_trip_step_is_the_first_high_decision():
    assert trip_step([0.0, 0.0, 1.8, 1.8], 0.9) == 2


def test_trip_step_ignores_order_of_later_levels():
    assert trip_step([0.0, 1.8, 0.0, 1.8], 0.9) == 1


def test_high_first_step_means_no_trip_in_the_window():
    with pytest.raises(MeasureError, match="no trip in the window"):
        trip_step([1.8, 1.8], 0.9)


def test_all_low_means_no_trip_in_the_window():
    with pytest.raises(MeasureError, match="no trip in the window"):
        trip_step([0.0] * 101, 0.9)


def test_offset_sign():
    # INP held 2 mV above INN trips with the ramp pair at 0.5 mV: offset is +1.5 mV
    assert offset_at_trip(0.902, 0.900, 0.9005, 0.900) == pytest.approx(1.5e-3)
    assert offset_at_trip(0.900, 0.902, 0.9005, 0.900) == pytest.approx(-2.5e-3)


def synthetic_sweep(trip_rampp, inp=0.905, inn=0.903):
    """Sweep whose comparator decides high once RAMPP falls below trip_rampp."""
    time, rampp, dout = [], [], []
    for step in range(offset.SWEEP_STEPS):
        edge = offset.SWEEP_START + step * offset.CLOCK
        level = 0.905 - step * 1e-4
        high = 1.8 if level < trip_rampp else 0.0
        for moment in (edge - 2e-9, edge + 1e-9, edge + 9.5e-9):
            time.append(moment)
            rampp.append(level)
            dout.append(high if moment > edge else (dout[-1] if dout else 0.0))
    count = len(time)
    return {"time": time, "v(vdd18)": [1.8] * count, "v(dout)": dout, "v(rampp)": rampp,
            "v(rampn)": [0.9] * count, "v(xdut.inp)": [inp] * count, "v(xdut.inn)": [inn] * count}


def test_sweep_offset_on_a_known_trip():
    # trips between the 0.9015 and 0.9014 V steps, so RAMPP - RAMPN = 1.45 mV and INP - INN = 2 mV
    assert sweep_offset(synthetic_sweep(0.9015)) == pytest.approx(0.55e-3, abs=1e-7)


def test_sweep_offset_negative():
    assert sweep_offset(synthetic_sweep(0.9035, inp=0.900, inn=0.901)) == pytest.approx(-4.45e-3, abs=1e-7)


def test_sweep_without_trip_fails():
    with pytest.raises(MeasureError, match="no trip in the window"):
        sweep_offset(synthetic_sweep(0.0))



def search_table(high_edges):
    """SEARCH high from 4 ns before to 4 ns after each listed clock edge, low elsewhere."""
    stop = offset.SWEEP_START + offset.SWEEP_STEPS * offset.CLOCK
    time = [offset.SEARCH_START - 10e-9 + index * 1e-9 for index in range(int((stop - offset.SEARCH_START) / 1e-9) + 20)]
    search = [1.8 if any(abs(moment - edge) < 4e-9 for edge in high_edges) else 0.0 for moment in time]
    return {"time": time, "v(vdd18)": [1.8] * len(time), "v(search)": search}


def search_edges(count):
    return [offset.SEARCH_START + index * offset.CLOCK for index in range(1, 1 + count)]


def test_search_decisions_counts_six():
    assert offset.search_decisions(search_table(search_edges(6))) == 6


def test_search_decisions_counts_a_late_search():
    # SEARCH still high at the first sweep edge counts as a seventh decision
    assert offset.search_decisions(search_table(search_edges(6) + [offset.SWEEP_START])) == 7


def test_search_decisions_counts_a_short_search():
    assert offset.search_decisions(search_table(search_edges(5))) == 5


def test_held_movement_is_the_span_of_the_differential():
    table = synthetic_sweep(0.9015)
    table["v(xdut.inp)"] = [0.905 + 1e-6 * index for index in range(len(table["time"]))]
    # INP rises 1 uV per point, three points per step, over 101 steps
    assert offset.held_movement(table) == pytest.approx(3e-6 * (offset.SWEEP_STEPS - 1), rel=1e-6)


def test_held_movement_of_a_short_record_fails():
    table = {name: values[:30] for name, values in synthetic_sweep(0.9015).items()}
    with pytest.raises(MeasureError, match="outside the record"):
        offset.held_movement(table)
