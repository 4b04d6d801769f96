"""Trip point of a clocked ramp sweep and the offset that it gives."""

import os

from measure.waves import MeasureError, fail, read_table, report, run_folder, sample

CLOCK = 10e-9
SWEEP_START = 500e-9
SWEEP_STEPS = 101
TRIM_READ = 490e-9
SEARCH_START = 400e-9
SEARCH_CLOCKS = 7
SEARCH_DECISIONS = 6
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


def sweep_offset(table, sweep_start=SWEEP_START, steps=SWEEP_STEPS, clock=CLOCK):
    """Offset in volts at the trip of a falling RAMPP sweep, one step per clock.

    The pins are read just before each clock edge, and the trip lies halfway
    between the last step that decided low and the first that decided high.
    """
    time = table["time"]
    threshold = sample(time, table["v(vdd18)"], sweep_start) / 2
    edges = [sweep_start + step * clock for step in range(steps)]
    decisions = [sample(time, table["v(dout)"], edge + DECISION_READ) for edge in edges]
    step = trip_step(decisions, threshold)

    def pin(name):
        return sum(sample(time, table[name], edges[index] + SETTLED_READ)
                   for index in (step - 1, step)) / 2

    return offset_at_trip(pin("v(xdut.inp)"), pin("v(xdut.inn)"), pin("v(rampp)"), pin("v(rampn)"))


def held_movement(table, sweep_start=SWEEP_START, steps=SWEEP_STEPS, clock=CLOCK):
    """Span in volts of INP - INN read just before each clock edge of the sweep."""
    time = table["time"]
    held = [sample(time, table["v(xdut.inp)"], sweep_start + step * clock + SETTLED_READ)
            - sample(time, table["v(xdut.inn)"], sweep_start + step * clock + SETTLED_READ)
            for step in range(steps)]
    return max(held) - min(held)


def search_decisions(table, sweep_start=SWEEP_START, steps=SWEEP_STEPS, clock=CLOCK):
    """Number of clock edges, search and sweep together, at which SEARCH is high."""
    time = table["time"]
    threshold = sample(time, table["v(vdd18)"], SEARCH_START) / 2
    edges = [SEARCH_START + index * clock for index in range(SEARCH_CLOCKS)]
    edges += [sweep_start + step * clock for step in range(steps)]
    return sum(sample(time, table["v(search)"], edge) > threshold for edge in edges)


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
            raise MeasureError(f"SEARCH is high at {decisions} clock edges of the search, not {SEARCH_DECISIONS}")
        offset = sweep_offset(table)
        code = trim_code(table)
        movement = held_movement(table)
    except MeasureError as error:
        fail(error)
    report("offset_mv", offset * 1e3)
    report("offset_abs_mv", abs(offset) * 1e3)
    report("code", code)
    report("held_move_mv", movement * 1e3)


if __name__ == "__main__":
    main()
