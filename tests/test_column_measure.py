"""Code, code error, CDS gain and power of the column bench."""

import pytest

from measure import column
from measure.column import (LSB, MeasureError, binary_code, cds_gain, code_error,
                            first_high_step, measure)


def test_first_high_step_counts_from_zero():
    assert first_high_step([0.0, 0.1, 1.8, 1.8], 0.9) == 2


def test_first_high_step_takes_a_high_level_already_present():
    assert first_high_step([1.8, 0.0, 1.8], 0.9) == 0


def test_conversion_without_high_decision_fails():
    with pytest.raises(MeasureError, match="failed conversion"):
        first_high_step([0.0] * 128, 0.9)


def test_code_error_sign_and_scale():
    # 64 steps of 0.5 V / 128 is 0.25 V, so a held 0.25 V reads 64 exactly
    assert code_error(64, 0.25) == pytest.approx(0.0)
    assert code_error(65, 0.25) == pytest.approx(1.0)
    assert code_error(64, 0.25 + LSB / 2) == pytest.approx(-0.5)


def test_cds_gain_sign_and_scale():
    assert cds_gain(0.42, 1.8, 1.3) == pytest.approx(0.84)


def test_cds_gain_without_swing_fails():
    with pytest.raises(MeasureError, match="no column swing"):
        cds_gain(0.1, 1.5, 1.5)


def test_binary_code_is_least_significant_first():
    assert binary_code([1.8, 0, 0, 0, 0, 0], 0.9) == 1
    assert binary_code([0, 0, 0, 0, 0, 1.8], 0.9) == 32
    assert binary_code([1.8, 1.8, 1.8, 1.8, 1.8, 0], 0.9) == 31


def synthetic_row(code, held, power):
    """Row waveforms with DOUT rising in the cycle of one ramp step."""
    clock = column.CLOCK
    rise = column.ROW_START + (column.RAMP_CYCLE + code) * clock + 3e-9
    time = [0.0, column.RESET_READ, column.SIGNAL_READ, rise - 1e-12, rise,
            column.POWER_WINDOW[1] + clock]
    count = len(time)
    return {
        "time": time,
        "v(vdd18)": [1.8] * count,
        "v(vdd33)": [3.3] * count,
        "vvdd18#branch": [-power / 2 / 1.8] * count,
        "vvdd33#branch": [-power / 2 / 3.3] * count,
        "v(col)": [1.8, 1.8, 1.8 - held / 0.84, 1.8 - held / 0.84, 1.8 - held / 0.84, 1.8 - held / 0.84],
        "v(dout)": [0.0, 0.0, 0.0, 0.0, 1.8, 1.8],
        "v(xdut.inp)": [0.9 - held] * count,
        "v(xdut.inn)": [0.9] * count,
        **{f"v(trim{bit})": [1.8 if (37 >> bit) & 1 else 0.0] * count for bit in range(6)},
    }


def test_measure_on_a_known_row():
    figures = measure(synthetic_row(code=40, held=40.3 * LSB, power=80e-6))
    assert figures["code"] == 40
    assert figures["held_mv"] == pytest.approx(40.3 * LSB * 1e3)
    assert figures["code_error_lsb"] == pytest.approx(-0.3)
    assert figures["cds_gain"] == pytest.approx(0.84)
    assert figures["column_swing_mv"] == pytest.approx(40.3 * LSB / 0.84 * 1e3)
    assert figures["power_uw"] == pytest.approx(80.0)
    assert figures["trim_code"] == 37


def test_measure_fails_when_dout_never_rises():
    row = synthetic_row(code=40, held=0.15, power=80e-6)
    row["v(dout)"] = [0.0] * len(row["time"])
    with pytest.raises(MeasureError, match="failed conversion"):
        measure(row)


def test_measure_fails_on_a_truncated_record():
    row = synthetic_row(code=40, held=0.15, power=80e-6)
    row = {name: values[:3] for name, values in row.items()}
    with pytest.raises(MeasureError, match="outside the record"):
        measure(row)


def test_held_common_mode_at_search_and_ramp():
    row = synthetic_row(code=40, held=0.02, power=80e-6)
    # INP falls by 10 mV between the search and the ramp, INN stays at 0.9 V
    row["time"] = [0.0, column.LAST_SEARCH_EDGE, column.FIRST_STEP_EDGE - 1e-9] + row["time"][3:]
    row["v(xdut.inp)"] = [0.91, 0.91] + [0.89] * (len(row["time"]) - 2)
    row["v(xdut.inn)"] = [0.90] * len(row["time"])
    row["v(col)"] = [1.8, 1.8, 1.8 - 0.02 / 0.84] + row["v(col)"][3:]
    figures = measure(row)
    assert figures["held_cm_search_mv"] == pytest.approx((0.91 + 0.90) / 2 * 1e3, abs=1e-6)
    assert figures["held_cm_ramp_mv"] == pytest.approx((0.89 + 0.90) / 2 * 1e3, abs=1e-6)


def test_held_level_is_read_where_the_first_ramp_step_compares_it():
    # A dummy evaluation kicks INP up, and it settles back during the reset that follows; the
    # held differential is the settled one, just before the first ramp edge
    row = synthetic_row(code=40, held=40.3 * LSB, power=80e-6)
    settled = 0.9 - 40.3 * LSB
    kicked = settled + 0.0026
    edge = column.FIRST_STEP_EDGE
    row["time"] = row["time"][:3] + [edge - 3e-9, edge - 0.5e-9] + row["time"][3:]
    row["v(xdut.inp)"] = row["v(xdut.inp)"][:3] + [kicked, settled] + row["v(xdut.inp)"][3:]
    for name in row:
        if name not in ("time", "v(xdut.inp)"):
            row[name] = row[name][:3] + [row[name][2]] * 2 + row[name][3:]
    figures = measure(row)
    assert figures["held_mv"] == pytest.approx(40.3 * LSB * 1e3)
    assert figures["code_error_lsb"] == pytest.approx(-0.3)
