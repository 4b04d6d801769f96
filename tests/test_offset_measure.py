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


def synthetic_sweep(trip_rampp, inp=0.905, inn=0.903, prior_high=None):
    """Sweep whose comparator decides high once RAMPP falls below trip_rampp.

    Tested levels fall from 0.905 V in 0.2 mV steps, each after a prior one ramp step above.
    prior_high forces the prior before that tested level to decide high.
    """
    time, rampp, dout = [], [], []
    for cycle in range(2 * offset.SWEEP_LEVELS):
        edge = offset.SWEEP_START + cycle * offset.CLOCK
        index, prior = divmod(cycle, 2)
        prior = not prior
        level = 0.905 - index * 2e-4 + (0.5 / 128 if prior else 0.0)
        high = 1.8 if level < trip_rampp or (prior and index == prior_high) else 0.0
        for moment in (edge - 2e-9, edge + 1e-9, edge + 9.5e-9):
            time.append(moment)
            rampp.append(level)
            dout.append(high if moment > edge else (dout[-1] if dout else 0.0))
    count = len(time)
    return {"time": time, "v(vdd18)": [1.8] * count, "v(dout)": dout, "v(rampp)": rampp,
            "v(rampn)": [0.9] * count, "v(xdut.inp)": [inp] * count, "v(xdut.inn)": [inn] * count}


def test_sweep_offset_on_a_known_trip():
    # trips between the 0.9016 and 0.9014 V levels, so RAMPP - RAMPN = 1.5 mV and INP - INN = 2 mV
    assert sweep_offset(synthetic_sweep(0.9015)) == pytest.approx(0.5e-3, abs=1e-7)


def test_sweep_offset_negative():
    # trips between 0.9036 and 0.9034 V with INP - INN = -1 mV
    assert sweep_offset(synthetic_sweep(0.9035, inp=0.900, inn=0.901)) == pytest.approx(-4.5e-3, abs=1e-7)


def test_sweep_offset_reads_only_tested_levels():
    # trips between 0.8976 and 0.8974 V; a read of the priors would land 3.9 mV away
    assert sweep_offset(synthetic_sweep(0.8975)) == pytest.approx(4.5e-3, abs=1e-7)


def test_sweep_without_trip_fails():
    with pytest.raises(MeasureError, match="no trip in the window"):
        sweep_offset(synthetic_sweep(0.0))


def test_high_prior_before_the_trip_fails():
    with pytest.raises(MeasureError, match="prior before tested level 3 decided high"):
        sweep_offset(synthetic_sweep(0.9015, prior_high=3))


def test_high_prior_after_the_trip_is_allowed():
    assert sweep_offset(synthetic_sweep(0.9015, prior_high=30)) == pytest.approx(0.5e-3, abs=1e-7)


def test_held_common_mode():
    table = synthetic_sweep(0.9015, inp=0.910, inn=0.900)
    assert offset.held_common_mode(table, offset.SWEEP_START + offset.CLOCK) == pytest.approx(0.905)


def search_table(high_edges):
    """SEARCH high from 4 ns before to 4 ns after each listed clock edge, low elsewhere."""
    first = offset.SEARCH_START - 40e-9
    stop = offset.SWEEP_START + 2 * offset.SWEEP_LEVELS * offset.CLOCK
    time = [first + index * 1e-9 for index in range(int((stop - first) / 1e-9) + 20)]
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


def test_search_decisions_counts_an_early_search():
    # SEARCH high at a dummy clock before the search counts as well
    early = [offset.SEARCH_START - offset.CLOCK]
    assert offset.search_decisions(search_table(early + search_edges(6))) == 7


def test_held_movement_is_the_span_of_the_differential():
    table = synthetic_sweep(0.9015)
    table["v(xdut.inp)"] = [0.905 + 1e-6 * index for index in range(len(table["time"]))]
    # INP rises 1 uV per point, three points per cycle, two cycles per tested level
    assert offset.held_movement(table) == pytest.approx(6e-6 * (offset.SWEEP_LEVELS - 1), rel=1e-6)


def ended_after_the_trip(table, trip_level):
    """The record cut 9.5 ns after the tested edge of trip_level, as the bench ends its run."""
    end = offset.tested_edges()[trip_level] + 9.5e-9
    keep = 1 + min(range(len(table["time"])), key=lambda index: abs(table["time"][index] - end))
    return {name: values[:keep] for name, values in table.items()}


def test_record_that_ends_at_the_trip_gives_the_same_offset():
    # trips between tested levels 17 and 18, 0.9016 and 0.9014 V
    table = ended_after_the_trip(synthetic_sweep(0.9015), 18)
    assert offset.levels_in_record(table) == 19
    assert sweep_offset(table) == pytest.approx(0.5e-3, abs=1e-7)


def test_record_that_ends_before_the_trip_fails():
    table = ended_after_the_trip(synthetic_sweep(0.9015), 17)
    with pytest.raises(MeasureError, match="18 steps all decide low"):
        sweep_offset(table)


def test_held_movement_stops_at_the_end_of_the_record():
    table = synthetic_sweep(0.9015)
    table["v(xdut.inp)"] = [0.905 + 1e-6 * index for index in range(len(table["time"]))]
    # INP rises 1 uV per point, six points per tested level, over the 19 levels up to the trip
    assert offset.held_movement(ended_after_the_trip(table, 18)) == pytest.approx(6e-6 * 18, rel=1e-6)


def test_record_without_a_tested_level_fails():
    table = {name: values[:2] for name, values in synthetic_sweep(0.9015).items()}
    with pytest.raises(MeasureError, match="before the first tested level"):
        offset.held_movement(table)


def test_search_decisions_in_a_record_that_ends_at_the_trip():
    table = search_table(search_edges(6))
    keep = sum(moment <= offset.tested_edges()[3] + 9.5e-9 for moment in table["time"])
    assert offset.search_decisions({name: values[:keep] for name, values in table.items()}) == 6
