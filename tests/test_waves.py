"""Waveform table reading, sampling and averaging."""

import pytest

from measure.waves import MeasureError, average, read_table, sample


def write(path, text):
    path.write_text(text)
    return str(path)


def test_reads_columns_by_name(tmp_path):
    path = write(tmp_path / "w.txt", "time v(a) v(b)\n0 1 -1\n1e-9 2 -2\n")
    table = read_table(path, ["v(a)", "v(b)"])
    assert table["time"] == [0.0, 1e-9]
    assert table["v(b)"] == [-1.0, -2.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        read_table(str(tmp_path / "absent.txt"))


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "w.txt", "time v(a)\n0 1\n1e-9 2\n")
    with pytest.raises(MeasureError, match="lacks v\\(dout\\)"):
        read_table(path, ["v(dout)"])


def test_garbled_number_fails(tmp_path):
    path = write(tmp_path / "w.txt", "time v(a)\n0 1\n1e-9 abc\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_table(path)


def test_short_row_fails(tmp_path):
    path = write(tmp_path / "w.txt", "time v(a)\n0 1\n1e-9\n")
    with pytest.raises(MeasureError, match="fields"):
        read_table(path)


def test_sample_interpolates_between_points():
    assert sample([0.0, 2.0], [1.0, 3.0], 0.5) == pytest.approx(1.5)


def test_sample_outside_record_fails():
    with pytest.raises(MeasureError, match="outside the record"):
        sample([0.0, 1.0], [0.0, 1.0], 2.0)


def test_average_of_a_ramp_is_its_midpoint():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert average(time, values, 1.0, 3.0) == pytest.approx(2.0)
    assert average(time, values, 0.5, 1.5) == pytest.approx(1.0)
