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


def test_noiseless_row_gives_the_known_code(image):
    # 0.8 x 300 mV + 1.5 mV holds 241.5 mV. The search settles on code 25, whose trip of
    # 6 + 0.8 x (25 - 32) = 0.4 mV sits one half step above zero, and step 62 is the first at
    # (62 + 1/2) x 500 / 128 = 244.1 mV above 241.9 mV.
    done = convert(image, "+swing_mv=300", "+seed=1", "+noiseless")
    assert done.returncode == 0, done.stdout + done.stderr
    [row] = model.model_rows(done.stdout)
    assert row["code"] == 62
    assert row["trim_code"] == 25
    assert row["held_mv"] == pytest.approx(241.5)
    assert row["offset_after_trim_mv"] == pytest.approx(0.4)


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
