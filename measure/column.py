"""Code, held level, CDS gain and power of the whole-column bench."""

import os

from measure.waves import MeasureError, average, fail, read_table, report, run_folder, sample

CLOCK = 10e-9
ROW_START = 500e-9
RAMP_CYCLE = 128
RAMP_STEPS = 128
LSB = 0.5 / RAMP_STEPS

TRIM_READ = 490e-9
RESET_READ = ROW_START + 84 * CLOCK - 1e-9
SIGNAL_READ = ROW_START + 124 * CLOCK - 1e-9
LAST_SEARCH_EDGE = 460e-9
FIRST_STEP_EDGE = ROW_START + RAMP_CYCLE * CLOCK
SETTLED_READ = -0.2e-9
# The held pins are read where the comparator compares them, just before the first ramp edge,
# as the offset bench reads its pins before each tested edge. Each dummy evaluation kicks the
# floating held nodes by tens of millivolts, and 3 ns before the edge their difference was still 2.1 mV
# from their settled level at ss_cold with the drawn core (see the note on the held read).
HELD_READ = FIRST_STEP_EDGE + SETTLED_READ
DECISION_READ = 9e-9
POWER_WINDOW = (ROW_START, ROW_START + 256 * CLOCK)

TRIM_BITS = [f"v(trim{bit})" for bit in range(6)]
NEEDED = ["v(vdd18)", "v(vdd33)", "v(col)", "v(dout)", "v(xdut.inp)", "v(xdut.inn)",
          "vvdd18#branch", "vvdd33#branch"] + TRIM_BITS


def first_high_step(decisions, threshold):
    """Index of the first decision above threshold; a conversion without one has failed."""
    for step, level in enumerate(decisions):
        if level > threshold:
            return step
    raise MeasureError(f"failed conversion: no high decision in {len(decisions)} ramp steps")


def code_error(code, held, lsb=LSB):
    """Code minus the held differential (INN - INP) in ramp steps."""
    if lsb <= 0:
        raise MeasureError("ramp step must be positive")
    return code - held / lsb


def cds_gain(held, column_reset, column_signal):
    """Held differential over the column swing between the two samples."""
    swing = column_reset - column_signal
    if abs(swing) < 1e-6:
        raise MeasureError("no column swing between the reset and signal samples")
    return held / swing


def held_common_mode(table, edge):
    """(INP + INN) / 2 in volts, read just before a clock edge."""
    time = table["time"]
    return (sample(time, table["v(xdut.inp)"], edge + SETTLED_READ)
            + sample(time, table["v(xdut.inn)"], edge + SETTLED_READ)) / 2


def binary_code(levels, threshold):
    """Unsigned code from bit levels, least significant first."""
    return sum(1 << bit for bit, level in enumerate(levels) if level > threshold)


def measure(table):
    time = table["time"]
    threshold = sample(time, table["v(vdd18)"], HELD_READ) / 2

    decision_times = [ROW_START + (RAMP_CYCLE + step) * CLOCK + DECISION_READ
                      for step in range(RAMP_STEPS)]
    decisions = [sample(time, table["v(dout)"], when) for when in decision_times]
    code = first_high_step(decisions, threshold)

    held = (sample(time, table["v(xdut.inn)"], HELD_READ)
            - sample(time, table["v(xdut.inp)"], HELD_READ))
    column_reset = sample(time, table["v(col)"], RESET_READ)
    column_signal = sample(time, table["v(col)"], SIGNAL_READ)
    gain = cds_gain(held, column_reset, column_signal)

    power = [-(v33 * i33 + v18 * i18) for v33, i33, v18, i18 in
             zip(table["v(vdd33)"], table["vvdd33#branch"], table["v(vdd18)"], table["vvdd18#branch"])]

    trim = binary_code([sample(time, table[name], TRIM_READ) for name in TRIM_BITS], threshold)

    return {
        "code": code,
        "held_mv": held * 1e3,
        "code_error_lsb": code_error(code, held),
        "cds_gain": gain,
        "column_swing_mv": (column_reset - column_signal) * 1e3,
        "power_uw": average(time, power, *POWER_WINDOW) * 1e6,
        "trim_code": trim,
        "held_cm_search_mv": held_common_mode(table, LAST_SEARCH_EDGE) * 1e3,
        "held_cm_ramp_mv": held_common_mode(table, FIRST_STEP_EDGE) * 1e3,
    }


def main():
    try:
        path = os.path.join(run_folder(), "column.txt")
        print(f"reading {path}", flush=True)
        figures = measure(read_table(path, NEEDED))
    except MeasureError as error:
        fail(error)
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main()
