"""Trip point of a clocked ramp sweep and the offset that it gives."""

import os

from measure.waves import MeasureError, fail, read_table, report, run_folder, sample

CLOCK = 10e-9
SWEEP_START = 500e-9
SWEEP_LEVELS = 51
DUMMY_CLOCKS = 3
TRIM_READ = 490e-9
SEARCH_START = 400e-9
SEARCH_CLOCKS = 7
SEARCH_DECISIONS = 6
LAST_SEARCH_EDGE = SEARCH_START + (SEARCH_CLOCKS - 1) * CLOCK
SETTLED_READ = -0.2e-9
DECISION_READ = 9e-9

TRIM_BITS = [f"v(trim{bit})" for bit in range(6)]
NEEDED = ["v(vdd18)", "v(dout)", "v(rampp)", "v(rampn)", "v(xdut.inp)", "v(xdut.inn)"] + TRIM_BITS


def trip_step(decisions, threshold):
    """First step that decides high, after at least one low step."""
    if not decisions:
        raise MeasureError("no decisions in the sweep")
    if decisions[0] > threshold:
        raise MeasureError("no trip in the window: the first step already decides high")
    for step, level in enumerate(decisions):
        if level > threshold:
            return step
    raise MeasureError(f"no trip in the window: {len(decisions)} steps all decide low")


def offset_at_trip(inp, inn, rampp, rampn):
    """(INP - INN) - (RAMPP - RAMPN) in volts, from pin levels at the trip."""
    return (inp - inn) - (rampp - rampn)


def binary_code(levels, threshold):
    return sum(1 << bit for bit, level in enumerate(levels) if level > threshold)


def levels_in_record(table, sweep_start=SWEEP_START, clock=CLOCK):
    """Number of tested levels whose decision lies inside the record; the run ends at the trip."""
    last = table["time"][-1]
    count = sum(edge + DECISION_READ <= last for edge in tested_edges(sweep_start, SWEEP_LEVELS, clock))
    if count == 0:
        raise MeasureError("the record ends before the first tested level's decision")
    return count


def tested_edges(sweep_start=SWEEP_START, levels=SWEEP_LEVELS, clock=CLOCK):
    """Clock edges of the levels under test; each follows its prior by one clock."""
    return [sweep_start + (2 * index + 1) * clock for index in range(levels)]


def prior_edges(sweep_start=SWEEP_START, levels=SWEEP_LEVELS, clock=CLOCK):
    return [sweep_start + 2 * index * clock for index in range(levels)]


def sweep_offset(table, sweep_start=SWEEP_START, levels=SWEEP_LEVELS, clock=CLOCK):
    """Offset in volts at the trip of a falling sweep of tested levels, each after its prior.

    The pins are read just before each tested edge, and the trip lies halfway between the
    last tested level that decided low and the first that decided high. Every prior up to
    the trip must decide low, as the steps before a trip do in a conversion.
    """
    time = table["time"]
    threshold = sample(time, table["v(vdd18)"], sweep_start) / 2
    levels = min(levels, levels_in_record(table, sweep_start, clock))
    edges = tested_edges(sweep_start, levels, clock)
    decisions = [sample(time, table["v(dout)"], edge + DECISION_READ) for edge in edges]
    step = trip_step(decisions, threshold)

    # Check the priors up to the trip
    priors = prior_edges(sweep_start, levels, clock)
    for index in range(step + 1):
        if sample(time, table["v(dout)"], priors[index] + DECISION_READ) > threshold:
            raise MeasureError(f"the prior before tested level {index} decided high, "
                               "so the trip was not taken after low decisions")

    def pin(name):
        return sum(sample(time, table[name], edges[index] + SETTLED_READ)
                   for index in (step - 1, step)) / 2

    return offset_at_trip(pin("v(xdut.inp)"), pin("v(xdut.inn)"), pin("v(rampp)"), pin("v(rampn)"))


def held_movement(table, sweep_start=SWEEP_START, levels=SWEEP_LEVELS, clock=CLOCK):
    """Span in volts of INP - INN read just before each tested edge of the sweep up to the trip."""
    time = table["time"]
    levels = min(levels, levels_in_record(table, sweep_start, clock))
    held = [sample(time, table["v(xdut.inp)"], edge + SETTLED_READ)
            - sample(time, table["v(xdut.inn)"], edge + SETTLED_READ)
            for edge in tested_edges(sweep_start, levels, clock)]
    return max(held) - min(held)


def held_common_mode(table, edge):
    """(INP + INN) / 2 in volts, read just before a clock edge."""
    time = table["time"]
    return (sample(time, table["v(xdut.inp)"], edge + SETTLED_READ)
            + sample(time, table["v(xdut.inn)"], edge + SETTLED_READ)) / 2


def clock_edges(sweep_start=SWEEP_START, levels=SWEEP_LEVELS, clock=CLOCK):
    """Every rising clock edge: dummies, search, dummies and sweep."""
    first = SEARCH_START - DUMMY_CLOCKS * clock
    edges = [first + index * clock for index in range(DUMMY_CLOCKS + SEARCH_CLOCKS)]
    first = sweep_start - DUMMY_CLOCKS * clock
    edges += [first + index * clock for index in range(DUMMY_CLOCKS + 2 * levels)]
    return edges


def edges_in_record(table, sweep_start=SWEEP_START, levels=SWEEP_LEVELS, clock=CLOCK):
    """The clock edges that the record reaches."""
    return [edge for edge in clock_edges(sweep_start, levels, clock) if edge <= table["time"][-1]]


def search_decisions(table, sweep_start=SWEEP_START, levels=SWEEP_LEVELS, clock=CLOCK):
    """Number of clock edges at which SEARCH is high."""
    time = table["time"]
    threshold = sample(time, table["v(vdd18)"], SEARCH_START) / 2
    return sum(sample(time, table["v(search)"], edge) > threshold
               for edge in edges_in_record(table, sweep_start, levels, clock))


def trim_code(table, when=TRIM_READ):
    time = table["time"]
    threshold = sample(time, table["v(vdd18)"], when) / 2
    return binary_code([sample(time, table[name], when) for name in TRIM_BITS], threshold)


def main():
    try:
        path = os.path.join(run_folder(), "offset.txt")
        print(f"reading {path}", flush=True)
        table = read_table(path, NEEDED + ["v(search)"])
        decisions = search_decisions(table)
        if decisions != SEARCH_DECISIONS:
            raise MeasureError(f"SEARCH is high at {decisions} clock edges, not {SEARCH_DECISIONS}")
        offset = sweep_offset(table)
        code = trim_code(table)
        movement = held_movement(table)
        common_search = held_common_mode(table, LAST_SEARCH_EDGE)
        common_sweep = held_common_mode(table, SWEEP_START)
    except MeasureError as error:
        fail(error)
    report("offset_mv", offset * 1e3)
    report("offset_abs_mv", abs(offset) * 1e3)
    report("code", code)
    report("held_move_mv", movement * 1e3)
    report("held_cm_search_mv", common_search * 1e3)
    report("held_cm_sweep_mv", common_sweep * 1e3)


if __name__ == "__main__":
    main()
