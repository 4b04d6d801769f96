"""Tests of the noise estimates."""

import math

import numpy as np
import pytest

from measure import noise


def white(tmp_path, level, start=1.0, stop=1e11, points=20001):
    frequency = np.logspace(math.log10(start), math.log10(stop), points)
    path = tmp_path / "spectrum.txt"
    np.savetxt(path, np.column_stack([frequency, np.full_like(frequency, level)]))
    return path


def test_integrator_of_white_noise(tmp_path):
    # A white density S seen over T integrates to S^2 / (2 T).
    frequency, density = noise.read_spectrum(white(tmp_path, 10e-9))
    assert noise.integrator_rms(frequency, density, 1e-9) == pytest.approx(10e-9 * math.sqrt(0.5e9), rel=0.02)


def test_cds_of_white_noise(tmp_path):
    # The weight 4 sin^2 averages to 2, so white noise doubles in power up to the band edge.
    frequency = np.linspace(1.0, 1e9, 400001)
    density = np.full_like(frequency, 1e-9)
    assert noise.cds_rms(frequency, density, 400e-9) == pytest.approx(1e-9 * math.sqrt(2 * 1e9), rel=0.01)


def test_cds_removes_slow_noise():
    frequency = np.linspace(1.0, 1e3, 1001)
    density = np.full_like(frequency, 1e-6)
    assert noise.cds_rms(frequency, density, 400e-9) < 1e-6 * math.sqrt(1e3) * 0.01


def test_ktc_at_one_picofarad():
    assert noise.ktc_rms(1e-12, 300) == pytest.approx(64.36e-6, rel=1e-3)


def test_total_adds_in_power():
    assert noise.total(3.0, 4.0) == pytest.approx(5.0)
    assert noise.total(4.0, 3.0) == pytest.approx(5.0)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("1 2\n3 x\n", "not a table"),
    ("\n".join(f"{10 - i} 1e-9" for i in range(10)), "does not rise"),
    ("\n".join(f"{i + 1} -1e-9" for i in range(10)), "negative density"),
    ("1 1e-9\n2 1e-9\n", "rows"),
])
def test_bad_spectra_fail(tmp_path, text, message):
    path = tmp_path / "spectrum.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(noise.MeasureError, match=message):
        noise.read_spectrum(path)


def test_negative_term_fails():
    with pytest.raises(noise.MeasureError):
        noise.total(1.0, -0.1)
