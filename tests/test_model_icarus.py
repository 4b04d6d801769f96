"""Icarus smoke test of the real-number column model."""

import subprocess
from pathlib import Path

import pytest

from measure import model

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/huacol_model.sv", "model/comparator_model.sv", "rtl/trim_search.sv"]
PARAMETERS = ROOT / "tests" / "cases" / "model_parameters.txt"


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "huacol_model.vvp"
    print(f"compiling the model into {path}")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(path)] + [str(ROOT / source) for source in SOURCES],
                   check=True)
    return path


def convert(image, *arguments, parameters=PARAMETERS):
    done = subprocess.run(["vvp", "-n", str(image), f"+parameters={parameters}", *arguments],
                          capture_output=True, text=True, timeout=60)
    return done


@pytest.mark.parametrize("offset_mv, residual_mv", [(5.4, -0.2), (5.8, 0.2)])
def test_noiseless_row_gives_the_known_code(image, tmp_path, offset_mv, residual_mv):
    # 0.8 x 300 mV + 1.5 mV holds 241.5 mV, and step 62 is the first at (62 + 1/2) x 500 / 128 =
    # 244.1 mV beyond it. Code 25 has a trip of offset + 0.8 x (25 - 32) = -0.2 or +0.2 mV, and
    # the search rounds onto it from either side: without the half step it would keep 24 at an
    # offset of 5.8 mV, and with the half step doubled 26 at 5.4 mV.
    parameters = tmp_path / "parameters.txt"
    parameters.write_text(PARAMETERS.read_text().replace("offset_mv = 6.0\n", f"offset_mv = {offset_mv}\n"))
    done = convert(image, "+swing_mv=300", "+seed=1", "+noiseless", parameters=parameters)
    assert done.returncode == 0, done.stdout + done.stderr
    [row] = model.model_rows(done.stdout)
    assert row["code"] == 62
    assert row["trim_code"] == 25
    assert row["held_mv"] == pytest.approx(241.5)
    assert row["offset_after_trim_mv"] == pytest.approx(residual_mv)


@pytest.mark.parametrize("line", ["step5_mv = 25.6.3x", "cds_gain = 0.8 V/mV"])
def test_garbled_parameter_stops_the_model(image, tmp_path, line):
    name = line.split()[0]
    text = "".join(line + "\n" if entry.startswith(name + " ") else entry + "\n"
                   for entry in PARAMETERS.read_text().splitlines())
    broken = tmp_path / "parameters.txt"
    broken.write_text(text)
    done = convert(image, "+swing_mv=300", "+seed=1", parameters=broken)
    assert done.returncode != 0


def test_noise_draws_follow_the_seed(image):
    first = model.model_rows(convert(image, "+swing_mv=300", "+seed=7", "+rows=4").stdout)
    again = model.model_rows(convert(image, "+swing_mv=300", "+seed=7", "+rows=4").stdout)
    other = model.model_rows(convert(image, "+swing_mv=300", "+seed=8", "+rows=4").stdout)
    assert first == again
    assert [row["held_mv"] for row in first] != [row["held_mv"] for row in other]
    assert len({row["held_mv"] for row in first}) == 4


def test_negative_held_level_reads_code_zero(image):
    [row] = model.model_rows(convert(image, "+swing_mv=-30", "+seed=1", "+noiseless").stdout)
    assert row["code"] == 0


def test_full_scale_overflow_is_a_failed_conversion(image):
    [row] = model.model_rows(convert(image, "+swing_mv=700", "+seed=1", "+noiseless").stdout)
    assert row["code"] == -1


def test_incomplete_parameter_file_stops_the_model(image, tmp_path):
    broken = tmp_path / "parameters.txt"
    broken.write_text(PARAMETERS.read_text().replace("step5_mv = 25.6\n", ""))
    done = convert(image, "+swing_mv=300", "+seed=1", parameters=broken)
    assert done.returncode != 0
    assert "lacks a parameter" in done.stdout + done.stderr


def test_missing_swing_stops_the_model(image):
    assert convert(image, "+seed=1").returncode != 0
