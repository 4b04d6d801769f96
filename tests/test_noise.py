"""Tests of the noise estimates."""

import math

import numpy as np
import pytest

from measure import noise

KT = noise.BOLTZMANN * 300.0

VALUES = {
    "kelvin": 300.0,
    "sample_interval_ns": 400.0,
    "cds_gain": 0.8,
    "az_capacitance_ff": 1200.0,
    "hold_capacitance_ff": 700.0,
    "ramp_capacitance_ff": 550.0,
    "comparator_gm_us": 500.0,
    "first_stage_capacitance_ff": 100.0,
    "output_capacitance_ff": 20.0,
    "gm_integral_fc_per_v": 500.0,
    "output_weight": 5.0,
    "latch_span_ps": 200.0,
}
WEIGHTS = [4.0, 20.0, 10.0, 2.0, 1.0]


def white(level, start=1.0, stop=1e11, points=20001):
    frequency = np.logspace(math.log10(start), math.log10(stop), points)
    return frequency, np.full_like(frequency, level)


def write_table(path, *columns):
    np.savetxt(path, np.column_stack(columns))
    return path


def test_integrator_of_white_noise():
    # A white density S seen over T integrates to S^2 / (2 T).
    assert noise.integrator_rms(*white(10e-9), 1e-9) == pytest.approx(10e-9 * math.sqrt(0.5e9), rel=0.02)


def test_integrator_passes_a_band_at_its_first_sidelobe():
    # An integrator of 1 ns passes 1.5 GHz with a power gain of (1 / (1.5 pi))^2.
    frequency = np.linspace(1e6, 3e9, 30001)
    density = np.where((frequency >= 1.49e9) & (frequency <= 1.51e9), 1e-9, 1e-15)
    power = noise.integrator_rms(frequency, density, 1e-9) ** 2
    assert power == pytest.approx(1e-18 * 2e7 / (1.5 * math.pi) ** 2, rel=0.02)


def test_cds_of_white_noise():
    # The weight 4 sin^2 averages to 2, so white noise doubles in power up to the band edge.
    frequency = np.linspace(1.0, 1e9, 400001)
    density = np.full_like(frequency, 1e-9)
    assert noise.cds_rms(frequency, density, 400e-9) == pytest.approx(1e-9 * math.sqrt(2 * 1e9), rel=0.01)


def test_cds_weights_a_band_at_half_the_sample_rate_by_four():
    # At f = 1 / (2 dT) the two samples are in antiphase, so the power is four times the band's.
    frequency = np.linspace(1e3, 3e6, 30001)
    density = np.where((frequency >= 1.2e6) & (frequency <= 1.3e6), 1e-9, 1e-15)
    band_power = 1e-18 * 1e5
    assert noise.cds_power(frequency, density, 400e-9) == pytest.approx(4 * band_power, rel=0.01)


def test_cds_removes_slow_noise():
    frequency = np.linspace(1.0, 1e3, 1001)
    density = np.full_like(frequency, 1e-6)
    assert noise.cds_rms(frequency, density, 400e-9) < 1e-6 * math.sqrt(1e3) * 0.01


def latch_spectra(level=2e-12):
    return [white(level, start=1e6, stop=1e11, points=2001) for _ in WEIGHTS]


def latch_known_answer(level=2e-12, span=200e-12):
    # Each point leaves S w^2 span / 2 on OUTP, and OUTN as much again.
    return level * math.sqrt(sum((weight * 1e12) ** 2 * span for weight in WEIGHTS))


def test_latch_of_white_current():
    weights = [weight * 1e12 for weight in WEIGHTS]
    assert noise.latch_rms(latch_spectra(), weights, 200e-12) == pytest.approx(latch_known_answer(), rel=1e-6)


def test_latch_does_not_depend_on_the_order_of_its_points():
    spectra = latch_spectra()
    spectra[1] = white(5e-12, start=1e6, stop=1e11, points=2001)
    weights = [weight * 1e12 for weight in WEIGHTS]
    forward = noise.latch_rms(spectra, weights, 200e-12)
    backward = noise.latch_rms(spectra[::-1], weights[::-1], 200e-12)
    assert forward == pytest.approx(backward, rel=1e-12)


def test_white_power_averages_its_band():
    frequency = np.logspace(6, 11, 2001)
    density = np.where(frequency < 1e8, 1e-9, 2e-12)
    assert noise.white_power(frequency, density) == pytest.approx(4e-24, rel=1e-9)


def test_latch_with_unequal_counts_fails():
    with pytest.raises(noise.MeasureError, match="latch spectra against"):
        noise.latch_rms(latch_spectra(), [1e12] * 4, 200e-12)


def test_latch_spectrum_outside_the_band_fails():
    with pytest.raises(noise.MeasureError, match="fewer than two points"):
        noise.latch_rms([white(2e-12, start=1.0, stop=1e7, points=100)], [1e12], 200e-12)


def test_latch_without_span_fails():
    with pytest.raises(noise.MeasureError, match="span"):
        noise.latch_rms(latch_spectra(), [1e12] * 5, 0.0)


def test_ktc_at_one_picofarad():
    assert noise.ktc_rms(1e-12, 300) == pytest.approx(64.36e-6, rel=1e-3)


def test_total_adds_in_power():
    assert noise.total(3.0, 4.0) == pytest.approx(5.0)
    assert noise.total(4.0, 3.0) == pytest.approx(5.0)


def test_comparator_terms():
    parts, integration_time = noise.comparator_terms(VALUES, white(10e-9), latch_spectra(), WEIGHTS)
    assert integration_time == pytest.approx(1e-9)
    assert parts["comparator_integration_mv"] == pytest.approx(10e-9 * math.sqrt(0.5e9), rel=0.02)
    reset = math.sqrt(2 * KT * (100e-15 + 25 * 20e-15)) / 500e-15
    assert parts["comparator_reset_mv"] == pytest.approx(reset, rel=1e-6)
    assert parts["comparator_latch_mv"] == pytest.approx(latch_known_answer(), rel=1e-6)


def test_read_noise_refers_every_term_to_the_held_differential():
    # A white column density up to F = 100 MHz, with dT F a whole number, has a CDS power of 2 F S^2.
    frequency = np.linspace(1.0, 1e8, 200001)
    column = np.full_like(frequency, 100e-9)
    row_select = np.full_like(frequency, 20e-9)
    terms, _ = noise.read_noise(VALUES, (frequency, column, row_select), white(10e-9), latch_spectra(), WEIGHTS)
    follower = 0.8 * math.sqrt(2 * 1e8 * (100e-9 ** 2 + 20e-9 ** 2))
    assert terms["follower_mv"] == pytest.approx(follower, rel=0.01)
    assert terms["az_ktc_mv"] == pytest.approx(math.sqrt(2 * KT / 1200e-15), rel=1e-6)
    assert terms["hold_ktc_mv"] == pytest.approx(0.8 * math.sqrt(2 * KT / 700e-15), rel=1e-6)
    assert terms["ramp_ktc_mv"] == pytest.approx(math.sqrt(2 * KT / 550e-15), rel=1e-6)
    comparator = math.sqrt(sum(terms[name] ** 2 for name in
                               ("comparator_integration_mv", "comparator_reset_mv", "comparator_latch_mv")))
    assert terms["comparator_noise_mv"] == pytest.approx(comparator, rel=1e-9)
    read = math.sqrt(sum(terms[name] ** 2 for name in
                         ("follower_mv", "az_ktc_mv", "hold_ktc_mv", "ramp_ktc_mv", "comparator_noise_mv")))
    assert terms["read_noise_mv"] == pytest.approx(read, rel=1e-9)


def test_cds_gain_outside_its_range_fails():
    values = dict(VALUES, cds_gain=1.2)
    frequency, density = white(1e-9)
    with pytest.raises(noise.MeasureError, match="CDS gain"):
        noise.read_noise(values, (frequency, density, density), white(1e-9), latch_spectra(), WEIGHTS)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("1 2\n3 x\n", "not a table"),
    ("\n".join(f"{10 - i} 1e-9" for i in range(10)), "does not rise"),
    ("\n".join(f"{i + 1} -1e-9" for i in range(10)), "negative density"),
    ("\n".join(f"{i + 1} nan" for i in range(10)), "not finite"),
    ("1 1e-9\n2 1e-9\n", "rows"),
    ("\n".join(f"{i + 1} 1e-9 1e-9" for i in range(10)), "columns"),
])
def test_bad_spectra_fail(tmp_path, text, message):
    path = tmp_path / "spectrum.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(noise.MeasureError, match=message):
        noise.read_spectrum(path)


@pytest.mark.parametrize("log, message", [
    ("cds_gain = 0.8\n", "0 times"),
    ("kelvin = 300\nkelvin = 301\n", "2 times"),
    ("kelvin = hot\n", "not a number"),
    ("kelvin = -1\n", "not a positive number"),
])
def test_bad_log_values_fail(log, message):
    with pytest.raises(noise.MeasureError, match=message):
        noise.scalar(log, "kelvin")


def test_negative_term_fails():
    with pytest.raises(noise.MeasureError):
        noise.total(1.0, -0.1)


def test_run_without_its_folder_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(noise.MeasureError, match="SIGNOFF_DIR"):
        noise.main()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(noise.MeasureError, match="run.log"):
        noise.main()


def write_run(folder, skip=None):
    log = "".join(f"{name} = {value:.10e}\n" for name, value in VALUES.items())
    log += "".join(f"{name} = {value:.10e}\n" for name, value in zip(noise.LATCH_WEIGHTS, WEIGHTS) if name != skip)
    (folder / "run.log").write_text(log)
    frequency, density = white(10e-9, stop=1e10, points=2001)
    write_table(folder / noise.FOLLOWER_SPECTRUM, frequency, density, density)
    write_table(folder / noise.COMPARATOR_SPECTRUM, frequency, density)
    for name in noise.LATCH_SPECTRA:
        if name != skip:
            write_table(folder / name, frequency, density * 1e-4)


def test_run_prints_every_figure(monkeypatch, tmp_path, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    noise.main()
    printed = capsys.readouterr().out
    for name in ("read_noise_mv", "comparator_noise_mv", "follower_mv", "az_ktc_mv", "hold_ktc_mv", "ramp_ktc_mv",
                 "comparator_integration_mv", "comparator_reset_mv", "comparator_latch_mv", "integration_ns"):
        assert f"\n{name} = " in printed
    assert ".noise estimate" in printed


def test_run_with_a_missing_spectrum_fails(monkeypatch, tmp_path):
    write_run(tmp_path)
    (tmp_path / noise.FOLLOWER_SPECTRUM).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(noise.MeasureError, match="follower_spectrum.txt is missing"):
        noise.main()


@pytest.mark.parametrize("skip, message", [
    ("latch_spectrum_3.txt", "latch_spectrum_3.txt is missing"),
    ("latch_weight_mv_per_fc_2", "latch_weight_mv_per_fc_2 0 times"),
])
def test_run_without_a_latch_point_fails(monkeypatch, tmp_path, skip, message):
    write_run(tmp_path, skip=skip)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(noise.MeasureError, match=message):
        noise.main()
