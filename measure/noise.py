"""Read noise from .noise spectra and sampled capacitances."""

import math
import sys
from pathlib import Path

import numpy as np

from measure.waves import MeasureError, log_figure, report, run_folder

BOLTZMANN = 1.380649e-23
POINTS_PER_PERIOD = 20
MAX_POINTS = 4_000_000

LATCH_POINTS = 5
SCALARS = ["kelvin", "sample_interval_ns", "cds_gain", "az_capacitance_ff", "hold_capacitance_ff",
           "ramp_capacitance_ff", "comparator_gm_us", "first_stage_capacitance_ff",
           "output_capacitance_ff", "gm_integral_fc_per_v", "output_weight", "latch_span_ps"]
LATCH_WEIGHTS = [f"latch_weight_mv_per_fc_{index}" for index in range(1, LATCH_POINTS + 1)]
FOLLOWER_SPECTRUM = "follower_spectrum.txt"
COMPARATOR_SPECTRUM = "comparator_spectrum.txt"
LATCH_SPECTRA = [f"latch_spectrum_{index}.txt" for index in range(1, LATCH_POINTS + 1)]
WHITE_BAND = (1e8, 1e9)


def read_spectrum(path, columns=1):
    """Frequency and the given number of noise densities (per root hertz) from a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"the spectrum {path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"the spectrum {path} is not a table of numbers: {error}") from None
    if table.shape[0] < 10 or table.shape[1] != columns + 1:
        raise MeasureError(f"the spectrum {path} has {table.shape[0]} rows of {table.shape[1]} columns, "
                           f"not 10 or more rows of {columns + 1}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"the spectrum {path} has a value that is not finite, as a negative noise power "
                           "from a fully-on thick-oxide switch gives in this kit")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise MeasureError(f"the spectrum {path} has a frequency that does not rise")
    densities = table[:, 1:]
    if np.any(densities < 0):
        raise MeasureError(f"the spectrum {path} has a negative density, as a fully-on thick-oxide switch gives in this kit")
    return (frequency, *densities.T)


def _weighted_power(frequency, density, weight, period):
    """Integral of density^2 times weight, on a grid fine enough for a weight of the given period.

    The .noise grid is logarithmic, so it cannot follow a weight that ripples
    at a fixed frequency. The power is interpolated log-log onto the union of
    that grid and a linear one with POINTS_PER_PERIOD points per ripple.
    """
    step = period / POINTS_PER_PERIOD
    count = int((frequency[-1] - frequency[0]) / step) + 2
    if count > MAX_POINTS:
        raise MeasureError(f"the spectrum would need {count} points to follow a weight of period {period:.3g} Hz")
    grid = np.union1d(frequency, np.linspace(frequency[0], frequency[-1], count))
    power = density ** 2
    floor = np.min(power[power > 0]) * 1e-30 if np.any(power > 0) else 1e-300
    fine = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(power, floor))))
    integrand = fine * weight(grid)
    return float(np.sum((integrand[1:] + integrand[:-1]) * np.diff(grid)) / 2)


def cds_power(frequency, density, delay):
    """Power of a noise density sampled twice, delay seconds apart, and subtracted: weight 4 sin^2(pi f delay)."""
    if delay <= 0:
        raise MeasureError("the time between the two samples must be positive")
    return _weighted_power(frequency, density, lambda grid: 4 * np.sin(np.pi * grid * delay) ** 2, 1 / delay)


def cds_rms(frequency, density, delay):
    """RMS of a noise density after correlated double sampling."""
    return math.sqrt(cds_power(frequency, density, delay))


def integrator_rms(frequency, density, time):
    """RMS of a noise density seen by an integrator of the given time: weight sinc^2(f time)."""
    if time <= 0:
        raise MeasureError("the integration time must be positive")
    power = _weighted_power(frequency, density, lambda grid: np.sinc(grid * time) ** 2, 1 / time)
    return math.sqrt(power)


def white_power(frequency, density, band=WHITE_BAND):
    """Mean power density (per hertz) of a noise density over a band, as the level of its white part."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the spectrum has fewer than two points between {band[0]:.3g} and {band[1]:.3g} Hz")
    return float(np.mean(density[inside] ** 2))


def latch_rms(latch, weights, span):
    """Input-referred RMS of the latch's noise along the decision.

    latch holds one (frequency, current density on one output node) per
    point, and weights the input volts per coulomb on OUTP at each point. Each
    point stands for span seconds. A white current of one-sided density S,
    weighted by w(t), leaves a variance of the integral of S w^2 / 2 dt, and
    OUTN adds as much again.
    """
    if len(latch) != len(weights) or not weights:
        raise MeasureError(f"{len(latch)} latch spectra against {len(weights)} weights")
    if span <= 0:
        raise MeasureError("the span of a latch point must be positive")
    variance = sum(white_power(*spectrum) * weight ** 2 * span / 2 for spectrum, weight in zip(latch, weights))
    return math.sqrt(2 * variance)


def ktc_rms(capacitance, kelvin):
    """RMS of the thermal noise sampled on a capacitor."""
    if capacitance <= 0 or kelvin <= 0:
        raise MeasureError("kT/C needs a positive capacitance and temperature")
    return math.sqrt(BOLTZMANN * kelvin / capacitance)


def total(*terms):
    """Root sum of squares of independent terms."""
    if not terms or any(not math.isfinite(term) or term < 0 for term in terms):
        raise MeasureError(f"the noise terms {terms} are not all finite and positive")
    return math.sqrt(sum(term ** 2 for term in terms))


def scalar(log, name):
    """The one positive value that a log prints as 'name = number'."""
    value = log_figure(log, name)
    if value <= 0:
        raise MeasureError(f"{name} = {value} is not a positive number")
    return value


def comparator_terms(values, spectrum, latch, weights):
    """The comparator's noise terms at its input, in volts rms.

    The first stage integrates its input-referred density over the time in
    which gm, as it stood at the start of evaluation, would give the measured
    integral of gm. Reset leaves kT/C on D1, D2, OUTP and OUTN, and a charge on
    OUTP then counts output_weight times a charge on D1. A charge on D1 over
    the integral of gm is a voltage at the input. The latch term weighs the
    latch's noise current at each point along the decision with the weight
    measured at that point (latch_rms).
    """
    kelvin = values["kelvin"]
    gm_integral = values["gm_integral_fc_per_v"] * 1e-15
    weight = values["output_weight"]
    integration_time = gm_integral / (values["comparator_gm_us"] * 1e-6)
    reset_charge = 2 * BOLTZMANN * kelvin * (values["first_stage_capacitance_ff"]
                                             + weight ** 2 * values["output_capacitance_ff"]) * 1e-15
    latch_weights = [value * 1e-3 / 1e-15 for value in weights]
    return {
        "comparator_integration_mv": integrator_rms(*spectrum, integration_time),
        "comparator_reset_mv": math.sqrt(reset_charge) / gm_integral,
        "comparator_latch_mv": latch_rms(latch, latch_weights, values["latch_span_ps"] * 1e-12),
    }, integration_time


def read_noise(values, follower, comparator, latch, weights):
    """Every term referred to the held differential, in volts rms, with their total.

    values holds the SCALARS. follower is (frequency, column density, row-select
    density) and comparator is (frequency, input-referred density). latch holds
    one (frequency, noise current density on one output node) for each point
    along the decision, and weights their LATCH_WEIGHTS in mV per fC.
    """
    kelvin = values["kelvin"]
    gain = values["cds_gain"]
    if not 0 < gain < 1:
        raise MeasureError(f"the CDS gain {gain} lies outside 0 to 1")
    frequency, column, row_select = follower
    delay = values["sample_interval_ns"] * 1e-9

    # The kit reads the channel noise of the fully-on row select low, so its share is counted twice.
    follower_power = cds_power(frequency, column, delay) + cds_power(frequency, row_select, delay)

    parts, integration_time = comparator_terms(values, comparator, latch, weights)
    terms = {
        "follower_mv": gain * math.sqrt(follower_power),
        "az_ktc_mv": math.sqrt(2) * ktc_rms(values["az_capacitance_ff"] * 1e-15, kelvin),
        "hold_ktc_mv": math.sqrt(2) * gain * ktc_rms(values["hold_capacitance_ff"] * 1e-15, kelvin),
        "ramp_ktc_mv": math.sqrt(2) * ktc_rms(values["ramp_capacitance_ff"] * 1e-15, kelvin),
        "comparator_noise_mv": total(*parts.values()),
    }
    terms["read_noise_mv"] = total(*terms.values())
    terms.update(parts)
    return terms, integration_time


def main():
    folder = Path(run_folder())

    # read the deck's figures and spectra
    print(f"reading the noise run in {folder}", flush=True)
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise MeasureError(f"the log {log_path} is missing")
    log = log_path.read_text()
    values = {name: scalar(log, name) for name in SCALARS}
    weights = [scalar(log, name) for name in LATCH_WEIGHTS]
    follower = read_spectrum(folder / FOLLOWER_SPECTRUM, columns=2)
    comparator = read_spectrum(folder / COMPARATOR_SPECTRUM)
    latch = [read_spectrum(folder / name) for name in LATCH_SPECTRA]

    # refer every term to the held differential
    terms, integration_time = read_noise(values, follower, comparator, latch, weights)
    report("integration_ns", integration_time * 1e9)
    for name, value in terms.items():
        report(name, value * 1e3)
    print("note: every figure is a .noise estimate of a sampled circuit, in mV rms at the held differential",
          flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"noise measurement failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
