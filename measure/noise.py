"""Noise estimates from .noise spectra."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_spectrum(path):
    """Frequency and noise density (per root hertz) from a two-column wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"the spectrum {path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"the spectrum {path} is not a table of numbers: {error}") from None
    if table.shape[0] < 10 or table.shape[1] < 2:
        raise MeasureError(f"the spectrum {path} has {table.shape[0]} rows of {table.shape[1]} columns")
    frequency, density = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table[:, :2])) or np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise MeasureError(f"the spectrum {path} has a frequency that does not rise, or a value that is not finite")
    if np.any(density < 0):
        raise MeasureError(f"the spectrum {path} has a negative density, as a fully-on thick-oxide switch gives in this kit")
    return frequency, density


def _integral(frequency, power):
    return float(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2)


def cds_rms(frequency, density, delay):
    """RMS of a noise density sampled twice, delay seconds apart, and subtracted: weight 4 sin^2(pi f delay)."""
    if delay <= 0:
        raise MeasureError("the time between the two samples must be positive")
    weight = 4 * np.sin(np.pi * frequency * delay) ** 2
    return math.sqrt(_integral(frequency, density ** 2 * weight))


def integrator_rms(frequency, density, time):
    """RMS of a noise density seen by an integrator of the given time: weight sinc^2(pi f time)."""
    if time <= 0:
        raise MeasureError("the integration time must be positive")
    weight = np.sinc(frequency * time) ** 2
    return math.sqrt(_integral(frequency, density ** 2 * weight))


def ktc_rms(capacitance, kelvin):
    """RMS of the thermal noise sampled on a capacitor."""
    if capacitance <= 0 or kelvin <= 0:
        raise MeasureError("kT/C needs a positive capacitance and temperature")
    return math.sqrt(1.380649e-23 * kelvin / capacitance)


def total(*terms):
    """Root sum of squares of independent terms."""
    if not terms or any(term < 0 or not math.isfinite(term) for term in terms):
        raise MeasureError(f"the noise terms {terms} are not all finite and positive")
    return math.sqrt(sum(term ** 2 for term in terms))
